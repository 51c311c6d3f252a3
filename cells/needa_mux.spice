* Test taps of RF_IN and RF_OUT

* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt needa_mux a b y sel_a sel_out det_en det_en_b vdd vss

* path a: C_a1 = 4 units, no shunt unit, so the detector gets the most of RF_IN's tone
* Unit 2.5 x 2.5 um, about 14 fF: the off-state load on each pin stays under 15 fF at cap high.
* Every capacitor is whole units, so the ratio holds at every cap corner
XCA1a ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1b ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1c ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1d ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* path b: C_b1 = 1 unit over C_b2 = 3 units
* Both dividers total 4 units and see the same switches and detector, so the parasitics at y
* cancel in the tap ratio k = C_b1/C_a1 = 0.25
XCB1  yb b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2a yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2b yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2c yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* DC returns, about 43 kohm each
* They hold the taps at 0 V whatever a pin's DC; high-pass about 53 MHz
XRYA  ya vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRYB  yb vss vss sky130_fd_pr__res_high_po_0p35 l=40

* pass switches
* nfets alone pass the taps at 0 V with Vgs = VDD. 1/0.15 each, equal on both paths; their channel
* charge, about 0.4 fC an edge, decays through R_Y in about 4 ns. Path a closes with det_en and sel_a,
* path b with det_en and sel_out; with both low (the comparator's auto-zero) y sees neither tap.
* No clamps on ma and mb: they cost the test-mode estimate 0.05 dB at tt
XMA1  ya det_en ma vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2  ma sel_a  y  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  yb det_en mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  mb sel_out y  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DC return of y, about 43 kohm like R_Y. With both paths open (the auto-zero) y had no DC path: the
* detector's turn-on coupled it up, and closing path b stepped it back, which moved the read-out by
* 15 mV at the level search's first strobe (tt). Both paths see it, so the tap ratio holds
XRY   y vss vss sky130_fd_pr__res_high_po_0p35 l=40

.ends needa_mux
