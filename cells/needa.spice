* NEEDA top

* The benches include this file, since it is not a listed cell. needa_ctrl and needa_ctrl_amp come
* from `make ctrl`.
.subckt needa rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss
Xctrl pd test g1 g0 hold alc clk dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a
+ sel_out run_b cmp_en cmp_en_b az flr strobe vdd vss needa_ctrl
Xana rf_in rf_out vtune atest lvl hold dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a
+ sel_out run_b cmp_en cmp_en_b az flr strobe vdd vss needa_analog
.ends needa

* The same top with the logic specialised to ALC low (needa_ctrl_amp), for benches that hold ALC and
* CLK low throughout: the search's flops make a whole-circuit transient several times dearer
.subckt needa_amp rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss
Xctrl pd test g1 g0 hold alc clk dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a
+ sel_out run_b cmp_en cmp_en_b az flr strobe vdd vss needa_ctrl_amp
Xana rf_in rf_out vtune atest lvl hold dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a
+ sel_out run_b cmp_en cmp_en_b az flr strobe vdd vss needa_analog
.ends needa_amp

* Everything but the logic
.subckt needa_analog rf_in rf_out vtune atest lvl hold dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en
+ det_en_b sel_a sel_out run_b cmp_en cmp_en_b az flr strobe vdd vss
Xbias vtune en en_b run_b ib_lna ib_sf ib_ai1 it_ai1 ib_buf ib_out ib_ai2 it_ai2 ib_det ib_cmp hold vdd vss
+ needa_bias
Xlna rf_in n1 en en_b ib_lna ib_sf ib_ai1 it_ai1 vdd vss needa_lna
* estimated RF_IN pad and route, until the top is drawn: a 50 x 50 um metal5 pad (24 fF) and 100 um
* of 5 um metal5 to Cin (11 fF), from the kit's metal5 area and fringe capacitance to substrate
Cpad rf_in vss 35f
Xcore n1 n3 en en_b en_g0 en_g0_b en_g1 en_g1_b ib_buf ib_out ib_ai2 it_ai2 vdd vss needa_core
* Cout: 9.7 pF, ten 22 x 22 um MIM units, bottom plates on the pin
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
* DC return of the RF_OUT pin: 2.5 kohm, so a DC-blocked load leaves no floating node. With the pin open
* it and Cout settle n3's wake-up step; at 5 kohm (49 ns) n3 still moved 1.3 mV 300 ns after PD fell at
* ss_cold
XRout rf_out vss vss sky130_fd_pr__res_high_po_0p35 l=1.55
Xmux rf_in rf_out y sel_a sel_out det_en det_en_b vdd vss needa_mux
Xdet y atest ro det_en det_en_b ib_det vdd vss needa_det
* level mode: the read-out's rise since the auto-zero against LVL
Xcmp ro lvl dec strobe az flr cmp_en cmp_en_b ib_cmp vdd vss needa_cmp
* estimated wire loads: 300 um a bias line (30 fF), 50 um of n1 (5 fF), 40 um of y (4 fF)
Cwl1 ib_lna vss 30f
Cwl2 ib_sf vss 30f
Cwl3 ib_ai1 vss 30f
Cwl4 it_ai1 vss 30f
Cwl5 ib_buf vss 30f
Cwl6 ib_out vss 30f
Cwl7 ib_ai2 vss 30f
Cwl8 it_ai2 vss 30f
Cwl9 ib_det vss 30f
Cwl10 ib_cmp vss 30f
* estimated: 100 um of ro and of LVL's line to the comparator (10 fF each), 300 um of each
* comparator control from the logic (30 fF)
Cwro ro vss 10f
Cwlv lvl vss 10f
Cwc1 strobe vss 30f
Cwc2 az vss 30f
Cwc3 flr vss 30f
Cwc4 cmp_en vss 30f
Cwc5 cmp_en_b vss 30f
Cwc6 dec vss 30f
Cwc7 sel_a vss 30f
Cwn1 n1 vss 5f
Cwy y vss 4f
.ends needa_analog
