needa_bias: DC currents and VTUNE law
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Ven  en_s  0 {vdd}
Venb enb_s 0 0
Ren  en_s  en  100
Renb enb_s en_b 100
Vtun vt_s 0 {vdd/2}
Rtun vt_s vtune 10k
* consumers: sourced lines into nfet 4/0.5 diodes, sunk lines from pfet 8/0.5 diodes, each
* through a 0 V ammeter
* run_b with en_b: the block alone, en standing for PD
Xb vtune en en_b en_b ib_lna ib_sf ib_ai1 it_ai1 ib_buf ib_out ib_ai2 it_ai2 ib_det ib_cmp hold vdd 0
+ needa_bias
* sourced lines -> NMOS diodes
Vm_sf  ib_sf  d_sf  0
XD_sf  d_sf  d_sf  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_buf ib_buf d_buf 0
XD_buf d_buf d_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_out ib_out d_out 0
XD_out d_out d_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_det ib_det d_det 0
XD_det d_det d_det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_t1  it_ai1 d_t1 0
XD_t1  d_t1  d_t1  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_t2  it_ai2 d_t2 0
XD_t2  d_t2  d_t2  0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sunk lines <- PMOS diodes on their own supply vddc
Vm_lna d_lna ib_lna 0
XD_lna d_lna d_lna vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vm_a1  d_a1  ib_ai1 0
XD_a1  d_a1  d_a1  vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vm_a2  d_a2  ib_ai2 0
XD_a2  d_a2  d_a2  vddc vddc sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
set num_threads=1
op
let vd = v(vdd)
let vt = vd/2
set vdv = $&vd
set vtv = $&vt
* mid-scale
alter vtun dc = $vtv
op
let isf = i(vm_sf)*1e6
let ibuf = i(vm_buf)*1e6
let iout = i(vm_out)*1e6
let idet = i(vm_det)*1e6
let ilna = i(vm_lna)*1e6
let ia1 = i(vm_a1)*1e6
let ia2 = i(vm_a2)*1e6
let it1m = i(vm_t1)*1e6
let it2m = i(vm_t2)*1e6
let idd_bias = -i(vdd)*1e6
let idd_tot = (-i(vdd) - i(vddc))*1e6
let vsf = v(ib_sf)
let vlna = v(ib_lna)
let ivt = -i(vtun)*1e9
echo "ib_sf_ua = $&isf"
echo "ib_buf_ua = $&ibuf"
echo "ib_out_ua = $&iout"
echo "ib_det_ua = $&idet"
echo "ib_lna_ua = $&ilna"
echo "ib_ai1_ua = $&ia1"
echo "ib_ai2_ua = $&ia2"
echo "it_ai1_mid_ua = $&it1m"
echo "it_ai2_mid_ua = $&it2m"
echo "idd_bias_ua = $&idd_bias"
echo "idd_with_sunk_ua = $&idd_tot"
echo "v_ib_sf = $&vsf"
echo "v_ib_lna = $&vlna"
echo "vtune_in_na = $&ivt"
set it1mv = $&it1m
alter vtun dc = 0
op
let it1lo = i(vm_t1)*1e6
set it1lov = $&it1lo
alter vtun dc = $vdv
op
let it1hi = i(vm_t1)*1e6
let rlo = $it1lov/$it1mv
let rhi = it1hi/$it1mv
echo "it_ai1_lo_ua = $it1lov"
echo "it_ai1_hi_ua = $&it1hi"
echo "it_ratio_lo = $&rlo"
echo "it_ratio_hi = $&rhi"
* linearity: sweep VTUNE, deviation from the straight line through the end points, in % of mid
dc vtun 0 $vdv 0.02
let it = i(vm_t1)
let n = length(it)
let a = it[0]
let b = it[n-1]
let x = v(vt_s)
let line = a + (b - a)*x/x[n-1]
let dev = abs(it - line)
let errpct = 100*vecmax(dev)/($it1mv*1e-6)
echo "it_lin_err_pct = $&errpct"
* monotonic: least and greatest rise between adjacent 20 mV steps, as a slope in uA/V
let nm1 = n - 1
let nm2 = n - 2
set nm1v = $&nm1
set nm2v = $&nm2
let up = it[1,$nm1v] - it[0,$nm2v]
let mindit = vecmin(up)/0.02*1e6
let maxdit = vecmax(up)/0.02*1e6
echo "it_slope_min_ua_per_v = $&mindit"
echo "it_slope_max_ua_per_v = $&maxdit"
.endc
.end
