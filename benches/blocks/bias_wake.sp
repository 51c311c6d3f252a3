needa_bias: wake-up of the lines
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
* en rises at 100 ns through 100 ohm, 200 ps edges; each line's time to within 2%
Ven  en_s  0 PWL(0 0 100n 0 100.2n {vdd})
Venb enb_s 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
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
tran 0.2n 1.5u
meas tran f_sf avg i(vm_sf) from=1.4u to=1.5u
let e_sf = abs(i(vm_sf) - f_sf) - 0.02*abs(f_sf)
meas tran s_sf when e_sf=0 cross=LAST
let t_sf = (s_sf - 100.1e-9)*1e9
echo "t_ib_sf_ns = $&t_sf"
meas tran f_buf avg i(vm_buf) from=1.4u to=1.5u
let e_buf = abs(i(vm_buf) - f_buf) - 0.02*abs(f_buf)
meas tran s_buf when e_buf=0 cross=LAST
let t_buf = (s_buf - 100.1e-9)*1e9
echo "t_ib_buf_ns = $&t_buf"
meas tran f_out avg i(vm_out) from=1.4u to=1.5u
let e_out = abs(i(vm_out) - f_out) - 0.02*abs(f_out)
meas tran s_out when e_out=0 cross=LAST
let t_out = (s_out - 100.1e-9)*1e9
echo "t_ib_out_ns = $&t_out"
meas tran f_det avg i(vm_det) from=1.4u to=1.5u
let e_det = abs(i(vm_det) - f_det) - 0.02*abs(f_det)
meas tran s_det when e_det=0 cross=LAST
let t_det = (s_det - 100.1e-9)*1e9
echo "t_ib_det_ns = $&t_det"
meas tran f_t1 avg i(vm_t1) from=1.4u to=1.5u
let e_t1 = abs(i(vm_t1) - f_t1) - 0.02*abs(f_t1)
meas tran s_t1 when e_t1=0 cross=LAST
let t_t1 = (s_t1 - 100.1e-9)*1e9
echo "t_it_ai1_ns = $&t_t1"
meas tran f_t2 avg i(vm_t2) from=1.4u to=1.5u
let e_t2 = abs(i(vm_t2) - f_t2) - 0.02*abs(f_t2)
meas tran s_t2 when e_t2=0 cross=LAST
let t_t2 = (s_t2 - 100.1e-9)*1e9
echo "t_it_ai2_ns = $&t_t2"
meas tran f_lna avg i(vm_lna) from=1.4u to=1.5u
let e_lna = abs(i(vm_lna) - f_lna) - 0.02*abs(f_lna)
meas tran s_lna when e_lna=0 cross=LAST
let t_lna = (s_lna - 100.1e-9)*1e9
echo "t_ib_lna_ns = $&t_lna"
meas tran f_a1 avg i(vm_a1) from=1.4u to=1.5u
let e_a1 = abs(i(vm_a1) - f_a1) - 0.02*abs(f_a1)
meas tran s_a1 when e_a1=0 cross=LAST
let t_a1 = (s_a1 - 100.1e-9)*1e9
echo "t_ib_ai1_ns = $&t_a1"
meas tran f_a2 avg i(vm_a2) from=1.4u to=1.5u
let e_a2 = abs(i(vm_a2) - f_a2) - 0.02*abs(f_a2)
meas tran s_a2 when e_a2=0 cross=LAST
let t_a2 = (s_a2 - 100.1e-9)*1e9
echo "t_ib_ai2_ns = $&t_a2"
let tmax = max(t_sf, max(t_buf, max(t_out, max(t_det, max(t_t1, max(t_t2, max(t_lna, max(t_a1, t_a2))))))))
echo "t_wake_ns = $&tmax"
.endc
.end
