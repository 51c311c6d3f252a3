needa_lna: gain from a 50-ohm source to n1, and the input match
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vg0 en_g0 0 {vdd}
Vg0b en_g0_b 0 0
Vg1 en_g1 0 {vdd}
Vg1b en_g1_b 0 0
* bias lines at needa_bias's nominal currents: 40 uA for M3's mirror, 50 uA for the others
Ibl ib_lna 0 40u
Ibs vdd ib_sf 50u
Iba1 ib_ai1 0 50u
Ita1 vdd it_ai1 50u
Ibb vdd ib_buf 50u
Ibo vdd ib_out 50u
Iba2 ib_ai2 0 50u
Ita2 vdd it_ai2 50u
* 50-ohm source at 0 V DC, as the tester's port
Vsrc src 0 dc 0 ac 1
Rsrc src rf_in 50
Xdut rf_in n1 en en_b ib_lna ib_sf ib_ai1 it_ai1 vdd 0 needa_lna
* load: the core at code 3, Cout into 50 ohm with the 5 kohm DC return, as in the top
Xcore n1 n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai2 it_ai2 vdd 0 needa_core
XCouta n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutb n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutc n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutd n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoute n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutf n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutg n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCouth n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCouti n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCoutj n3 rf_out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRout rf_out 0 0 sky130_fd_pr__res_high_po_0p35 l=4.06
Rload rf_out 0 50
.control
set num_threads=1
op
echo "v_n1 = $&v(n1)"
ac lin 21 2.40e9 2.4835e9
* gain from the pin to n1
let av = db(v(n1)/v(rf_in))
meas ac av_db find av at=2.45e9
let avmin = vecmin(av)
echo "av_min_db = $&avmin"
* S11 from the pin's voltage: 2 v(rf_in) - 1 with a 1 V source behind 50 ohm
let s11 = db(2 * v(rf_in) - 1)
let s11max = vecmax(s11)
echo "s11_max_db = $&s11max"
.endc
.end
