needa_core: gain from n1 to RF_OUT
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vg0 en_g0 0 {vdd}
Vg0b en_g0_b 0 0
Vg1 en_g1 0 {vdd}
Vg1b en_g1_b 0 0
* bias lines at needa_bias's nominal 50 uA, code 3
Ibb vdd ib_buf 50u
Ibo vdd ib_out 50u
Iba ib_ai 0 50u
Ita vdd it_ai 50u
* input as needa_lna's n1 feeds it: 1.22 V DC through 100 ohm
Vsrc src 0 dc 1.22 ac 1
Rsrc src in 100
Xdut in n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai it_ai vdd 0 needa_core
* Cout into 50 ohm with the 5 kohm DC return, as in the top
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
echo "v_n3 = $&v(n3)"
ac lin 21 2.40e9 2.4835e9
let av = db(v(rf_out)/v(in))
meas ac av_db find av at=2.45e9
let avmin = vecmin(av)
echo "av_min_db = $&avmin"
.endc
.end
