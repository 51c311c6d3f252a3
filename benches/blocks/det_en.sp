needa_det: enable and settling
Vdd vdd 0 {vdd}
* ib from a PMOS mirror output as in needa_bias, so with det_en low the line rises toward vdd
Iref pg 0 10u
XPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO ib pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* det_en rises at 2 us, falls at 3 us and rises at 3.05 us, the tester's TEST-low pulse
Vde  de_s 0 PWL(0 0 2u 0 2.0002u {vdd} 3u {vdd} 3.0002u 0 3.05u 0 3.0502u {vdd})
Vdeb deb_s 0 PWL(0 {vdd} 2u {vdd} 2.0002u 0 3u 0 3.0002u {vdd} 3.05u {vdd} 3.0502u 0)
Rde  de_s det_en 100
Rdeb deb_s det_en_b 100
* no tone: the RF-off reading's settling to 0.5 and 0.1 mV after each rise
Vin in_s 0 0
Rin in_s y 1k
Xd y out ro det_en det_en_b ib vdd 0 needa_det
Rm out 0 1meg
Cm out 0 10p
.control
set num_threads=1
tran 0.2n 4u
* det_en low: mean supply current (det and its bias line), and out
meas tran ioff avg i(vdd) from=1.8u to=2u
meas tran vout_off find v(out) at=1.99u
meas tran ion avg i(vdd) from=3.8u to=4u
let idd_off = abs(ioff)*1e6 - 10
let idd_on = abs(ion)*1e6 - 10
echo "idd_det_off_ua = $&idd_off"
echo "idd_det_on_ua = $&idd_on"
echo "v_out_off = $&vout_off"
meas tran rfin avg v(out) from=2.9u to=3u
meas tran rfin2 avg v(out) from=3.9u to=4u
* last time before 3 us (after 4 us) that out is off its final value by more than the bound
let w1 = (time gt 2.0001e-6) * (time lt 3e-6)
let w2 = (time gt 3.0501e-6)
let l05 = vecmax(w1 * (abs(v(out) - rfin) gt 0.5e-3) * time)
let l01 = vecmax(w1 * (abs(v(out) - rfin) gt 0.1e-3) * time)
let l201 = vecmax(w2 * (abs(v(out) - rfin2) gt 0.1e-3) * time)
let tns = (l05 - 2.0001e-6)*1e9
let t01 = (l01 - 2.0001e-6)*1e9
* 0 when it never leaves the bound after the second rise
let t201 = ((l201 - 3.0501e-6) gt 0) * (l201 - 3.0501e-6) * 1e9
echo "t_read_settle_ns = $&tns"
echo "t_settle_01_ns = $&t01"
echo "t_settle2_01_ns = $&t201"
.endc
.end
