* needa_mux -- matched capacitive taps of RF_IN (a) and RF_OUT (b) onto the detector input y
*
* Designed tap ratio k = C_b1/C_a1 = 1/4 = 0.25 (-12.04 dB), a pure ratio of unit MIM capacitors.
* Unit: cap_mim_m3_1 2.5 x 2.5 um, about 14 fF, sized so the off-state pin load stays under
* 15 fF at cap high. Every capacitor is built of repeated units, so area and perimeter
* scale together and the ratio holds at every cap corner.
*   path a: C_a1 = 4 units (a -> ya), no shunt unit                   k_a = 4/(4 + C_y)
*   path b: C_b1 = 1 unit  (b -> yb), C_b2 = 3 units (yb -> vss)     k_b = 1/(4 + C_y)
* Both dividers total 4 units, and both paths see the same switch and detector load C_y, so the
* parasitics at y divide both paths alike and cancel in k (R2). Path a has no shunt unit, so the
* detector's pre-amplifier gets the most of RF_IN's tone (k_a about 0.6 with its load).
* Off-state load on each pin: C_a1 (or C_b1) in series with the tap's own parasitics, plus
* switch junctions.
* ya and yb return to vss through R_Ya, R_Yb (res_high_po, about 43 kohm each), so the taps sit at
* 0 V whatever a pin's DC (R6); high-pass at 1/(2 pi 43k 70f) about 53 MHz.
* Switches: two series nfets per path (gates det_en and sel_out_b for a, det_en and sel_out
* for b), 1/0.15 each (about 1.2 kohm for the pair against 0.9 kohm of tap impedance at
* 2.45 GHz, equal on both paths). The taps sit at 0 V, so nfets alone pass them with
* Vgs = VDD. Channel charge about 0.4 fC per device edge onto 70 fF decays through R_Y in
* about 4 ns (R2).
*
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt needa_mux a b y sel_out sel_out_b det_en det_en_b vdd vss

* ---- path a: C_a1 = 4 units -----------------------------------------------------------------
XCA1a ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1b ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1c ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1d ya a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* ---- path b: C_b1 = 1 unit, C_b2 = 3 units -----------------------------------------------------
XCB1  yb b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2a yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2b yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB2c yb vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ---- DC returns: about 43 kohm each (0p35, 40 um) ------------------------------------------------
XRYA  ya vss vss sky130_fd_pr__res_high_po_0p35 l=40
XRYB  yb vss vss sky130_fd_pr__res_high_po_0p35 l=40

* ---- pass switches ------------------------------------------------------------------------------
XMA1  ya det_en    ma vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2  ma sel_out_b y  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  yb det_en    mb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  mb sel_out   y  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_mux
