NEEDA loop: loop gains by Tian's probe
.include cells/needa.spice
* the top, block by block, with three loops joined through probes (x the load side, y the driving side)
* the logic specialised to ALC low (ALC, CLK and LVL held low: no search)
Xctrl pd test g1 g0 hold alc clk dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a
+ sel_out run_b cmp_en cmp_en_b az flr strobe vdd 0 needa_ctrl_amp
Xbias vtune en en_b run_b ib_lna ib_sf ib_ai1 it_ai1 ib_buf ib_out ib_ai2 it_ai2 ib_det ib_cmp hold vdd 0
+ needa_bias
* needa_lna as drawn, opened: the followers' gates (M4 on n1x, AI1's M_f on gf1x) on their own ports
Xlna rf_in n1 n1x gf1 gf1x en en_b ib_lna ib_sf ib_ai1 it_ai1 vdd 0 needa_lna_open
* RF_IN's pad and route estimate, as in the top
Cpad rf_in 0 35f
* AI1's own loop: x M_f's gate, y the far end of R_g
Vpai1 gf1x gf1 dc 0 ac 0
Ipai1 0 gf1x dc 0 ac 0
* input loop: x the follower's gate, y n1, which also drives the buffer
Vprobe n1x n1 dc 0 ac 0
Iprobe 0 n1x dc 0 ac 0
* needa_core: buffer, output stage, AI2 (two halves)
Xbuf n1 n2 en en_b ib_buf vdd 0 needa_buf
Xout n2 n3 pk en en_b en_g0 en_g0_b en_g1 en_g1_b ib_out vdd 0 needa_out
Xai2gm pk gf2 x2 en en_b ib_ai2 it_ai2 vdd 0 needa_ai_gm
* AI2's own loop at M_f's gate, like AI1's
Vpai2 gf2x gf2 dc 0 ac 0
Ipai2 0 gf2x dc 0 ac 0
Xai2fol gf2x pk vdd needa_ai_fol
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
* DC return of the RF_OUT pin: 2.5 kohm, as in the top
XRout rf_out 0 0 sky130_fd_pr__res_high_po_0p35 l=1.55
Xmux rf_in rf_out y sel_a sel_out det_en det_en_b vdd 0 needa_mux
Xdet y atest ro det_en det_en_b ib_det vdd 0 needa_det
Xcmp ro lvl dec strobe az flr cmp_en cmp_en_b ib_cmp vdd 0 needa_cmp
* the tester: digital pins through 100 ohm, VTUNE through 10 kohm, 50 ohm on both RF pins
Vdd vdd 0 {vdd}
Vpd pd_s 0 0
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd}
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
Rpd pd_s pd 100
Rtest test_s test 100
Rg1 g1_s g1 100
Rg0 g0_s g0 100
Rvt vtune_s vtune 10k
Ralc alc_s alc 100
Rclk clk_s clk 100
Rlvl lvl_s lvl 10k
Rsrc rf_in 0 50
Rload rf_out 0 50
Rmeter atest 0 1meg
Cmeter atest 0 10p
.control
set num_threads=1
op
set vddval = $&v(vdd)
* VTUNE = VDD, 50-ohm input: the input loop and each AI's own loop
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1e7 3e10
wrdata loop_in50_vt1_v.txt v(n1x) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e7 3e10
wrdata loop_in50_vt1_i.txt v(n1x) i(vprobe)
alter @iprobe[acmag]=0

alter @vpai1[acmag]=1
alter @ipai1[acmag]=0
ac dec 40 1e7 3e10
wrdata ailoop_ai1_vt1_v.txt v(gf1x) i(vpai1)
alter @vpai1[acmag]=0
alter @ipai1[acmag]=1
ac dec 40 1e7 3e10
wrdata ailoop_ai1_vt1_i.txt v(gf1x) i(vpai1)
alter @ipai1[acmag]=0

alter @vpai2[acmag]=1
alter @ipai2[acmag]=0
ac dec 40 1e7 3e10
wrdata ailoop_ai2_vt1_v.txt v(gf2x) i(vpai2)
alter @vpai2[acmag]=0
alter @ipai2[acmag]=1
ac dec 40 1e7 3e10
wrdata ailoop_ai2_vt1_i.txt v(gf2x) i(vpai2)
alter @ipai2[acmag]=0

* VTUNE = 0, 50-ohm input
alter vvt dc=0
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1e7 3e10
wrdata loop_in50_vt0_v.txt v(n1x) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e7 3e10
wrdata loop_in50_vt0_i.txt v(n1x) i(vprobe)
alter @iprobe[acmag]=0

alter @vpai1[acmag]=1
alter @ipai1[acmag]=0
ac dec 40 1e7 3e10
wrdata ailoop_ai1_vt0_v.txt v(gf1x) i(vpai1)
alter @vpai1[acmag]=0
alter @ipai1[acmag]=1
ac dec 40 1e7 3e10
wrdata ailoop_ai1_vt0_i.txt v(gf1x) i(vpai1)
alter @ipai1[acmag]=0

alter @vpai2[acmag]=1
alter @ipai2[acmag]=0
ac dec 40 1e7 3e10
wrdata ailoop_ai2_vt0_v.txt v(gf2x) i(vpai2)
alter @vpai2[acmag]=0
alter @ipai2[acmag]=1
ac dec 40 1e7 3e10
wrdata ailoop_ai2_vt0_i.txt v(gf2x) i(vpai2)
alter @ipai2[acmag]=0

* VTUNE = 0, open input (RF_IN pin left open)
alter rsrc 1e12
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1e7 3e10
wrdata loop_open_vt0_v.txt v(n1x) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e7 3e10
wrdata loop_open_vt0_i.txt v(n1x) i(vprobe)
alter @iprobe[acmag]=0

* VTUNE = VDD, open input
alter vvt dc=$vddval
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 1e7 3e10
wrdata loop_open_vt1_v.txt v(n1x) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1e7 3e10
wrdata loop_open_vt1_i.txt v(n1x) i(vprobe)
alter @iprobe[acmag]=0
.endc
.end
