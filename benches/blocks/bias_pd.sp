needa_bias: power-down current
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
* en falls (en_b rises) at 200 ns with 200 ps edges, from the running state
Ven  en_s  0 PWL(0 {vdd} 200n {vdd} 200.2n 0)
Venb enb_s 0 PWL(0 0 200n 0 200.2n {vdd})
Ren  en_s  en  100
Renb enb_s en_b 100
Vtun vt_s 0 {vdd}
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
tran 0.5n 2u
* bias supply (vdd) and the consumer diodes' supply (vddc) over the last 200 ns
meas tran ibias avg i(vdd) from=1.8u to=2u
meas tran icons avg i(vddc) from=1.8u to=2u
meas tran ivt avg i(vtun) from=1.8u to=2u
meas tran iact avg i(vdd) from=100n to=190n
let idd_pd = -ibias*1e6
let idd_pd_all = -(ibias+icons)*1e6
let ivtn = abs(ivt)*1e9
let iactu = -iact*1e6
echo "idd_run_ua = $&iactu"
echo "idd_pd_ua = $&idd_pd"
echo "idd_pd_with_consumers_ua = $&idd_pd_all"
echo "vtune_pd_na = $&ivtn"
let lsf = v(ib_sf)
let llna = v(ib_lna)
let lt1 = v(it_ai1)
meas tran v_sf_pd find v(ib_sf) at=2u
meas tran v_lna_pd find v(ib_lna) at=2u
meas tran v_t1_pd find v(it_ai1) at=2u
echo "v_ib_sf_pd = $&v_sf_pd"
echo "v_ib_lna_pd = $&v_lna_pd"
echo "v_it_ai1_pd = $&v_t1_pd"
.endc
.end
