* needa_det -- RF pre-amplifier, square-law MOS detector with replica, transimpedance read-out
*
* Why a pre-amplifier: the tap (C_a1 = 56 fF) is a weak source. A detector hung on it directly must
* be small (its C_gg loads the tap), and a small pair mismatches: with 20/0.15 the RF-off offset was
* about ten times the input reading (sigma), so the reading could not be both 20 mV and inside the
* rails over mismatch. M_A (small, 10/0.15) loads the tap lightly and drives the large, well-matched
* detector pair (20/0.5) through C_C2 from a low impedance (R_D, about 2 kohm).
*
* in (y of needa_mux) -> C_C1 -> ga, gate of M_A (about 100 uA, DC from vb through R_G1).
* a1 (M_A's drain, R_D to ve) -> C_C2 -> g, gate of the detector M_D (DC from vb2 through R_G2).
* M_D's mean current rises by (1/4) I''(V) A^2 for a tone of peak A at g.
* Replica: M_X, M_D's copy at vb2 with no tone. M_X's current, through the PMOS diode MP_X, sets MP_D,
* which feeds o1; M_D pulls from o1. Both drains sit under equal cascodes.
* Read-out: the op-amp (PMOS pair MA1/MA2, NMOS mirror, NMOS common source MN6, Miller C_M) holds
* o1 at vref = VDD/3 (near pd, MP_X's gate, so MP_D and MP_X see nearly equal V_sd), and o1 does
* not move with the reading: v(oa) = vref (1 + R_F/R_S) + R_F (I_D - I_X), rising with the tone. Its slope is R_F alone, whatever
* the RF-off level that mismatch sets, as long as oa stays inside the op-amp's range (about 0.15 V
* to VDD - 0.2 V). C_F across R_F is the reading's low-pass (tau = R_F C_F, about 30 ns); R_O
* isolates the tester's 10 pF from the loop.
* Bias: ib (50 uA from needa_bias) into M_R (vb); MB copies about 10 uA into the PMOS diode MPB
* (vbp), which feeds the op-amp and, through MPR2, the detector's diode M_R2 (vb2).
* Enable: den follows det_en up at once and down about 150 ns later (below), so the tester's 50 ns
* TEST-low pulse does not restart the detector.
* den low: the ib line is cut by MN_EN; vb, vb2, vcas and x are clamped to vss, pd and vbp to vdd,
* the resistor supplies ve and vt are off: no current, out undriven (MN6 and MPL off).
*
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (W the total width).

.subckt needa_det in out det_en det_en_b ib vdd vss

* ---- local enable den: on with det_en, off about 150 ns after it -----------------------------------
* The tester's short TEST-low pulse between the input and output readings then leaves the detector
* biased; only the mux moves. (Turned off and on, vref, g and o1 collapsed and the read-out slewed and
* overshot: 0.5 to 0.7 us to settle within 0.1 mV at ss_cold.) MP_R charges r from vdd while det_en is
* high; R_DL (about 400 kohm, 0p35 400 um) and C_DL (about 0.5 pF, 16 x 16 um MIM) discharge it, about
* 200 ns, so a 50 ns pulse leaves r above 1.2 V at every corner; two inverters give den_b and den.
XMPR  r det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL  r vss vss sky130_fd_pr__res_high_po_0p35 l=400
XCDL  r vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMI1P den_b r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N den_b r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P den den_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N den den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias: ib line -> M_R (10/0.15, about 0.7 V); MB -> MPB (vbp); MPR2 -> M_R2 (vb2) ---------------
* MN_EN 8/0.15: passes 50 uA with little V_ds, so needa_bias's PMOS source keeps its headroom at ss_cold
XMNEN ib den vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC1 vb den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR   vb vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB   vbp vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR2 vb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2  vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- RF pre-amplifier ------------------------------------------------------------------------------
* C_C1: about 100 fF (7 x 7 um MIM), bottom plate on in; R_G1 about 45 kohm (0p35, 40 um)
XCC1  ga in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRG1  ga vb vss sky130_fd_pr__res_high_po_0p35 l=40
* M_A: 10/0.15, a copy of M_R, about 85 uA at its higher V_ds: gm about 1.4 mS, C_gg about 7 fF
XMA   a1 ga vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_D: about 2 kohm (1p41, 7.5 um): gain about 1.5 at 2.45 GHz into about 50 fF
XRD   ve a1 vss sky130_fd_pr__res_high_po_1p41 l=7.5
* C_C2: about 200 fF (10 x 10 um MIM), bottom plate on a1; R_G2 about 45 kohm (0p35, 40 um)
XCC2  g a1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRG2  g vb2 vss sky130_fd_pr__res_high_po_0p35 l=40

* ---- detector and replica: 20/0.5 (pair sigma about 1.9 mV), equal cascodes, about 10 uA each ------
XMD   dd g   vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMX   dx vb2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCD  o1 vcas dd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCX  pd vcas dx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP_X diode and MP_D copy: 8/2 (V_ov about 0.3 V, so pd leaves the op-amp's pair headroom)
XMPX  pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD  o1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* C_O: about 12 fF (2.5 x 2.5 um MIM): with o1's own 30 fF, C_O + C_o1 = (R_F/R_S) C_F, so the feedback
* divider R_F, R_S is flat in frequency (a larger C_O rang the loop at 4 MHz)
XCO   o1 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* ---- resistor supply, reference, cascode bias ------------------------------------------------------
* vref = VDD/3 from R_A (about 400 kohm, 0p35 400 um) and R_B (about 200 kohm, 0p35 200 um), fed by
* MPEN2: the RF-off reading is then vref (1 + R_F/R_S) = VDD/2 against the chip's own rails, so a
* supply current step through equal contacts in vdd and vss (vdd falls as much as vss rises) leaves
* ATEST, read against the tester's ground, where it was
XMPEN2 vt den_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA   vt vref vss sky130_fd_pr__res_high_po_0p35 l=400
XRB   vref vss vss sky130_fd_pr__res_high_po_0p35 l=200
* C_R: about 0.1 pF (7 x 7 um MIM) on vref
XCR   vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* ve: on only with den high (carries M_A's 100 uA: 20/0.15)
XMPEN ve den_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vcas: R_VC about 150 kohm into M_VC 1/2 -> about 0.9 V
XRVC  ve vcas vss sky130_fd_pr__res_high_po_0p35 l=140
XMVC  vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- op-amp: o1 (-), vref (+); tail about 9 uA (slew about 20 V/us into C_M), second stage about 230 uA (MPL 25 x MPB: slews the tester's 10 pF at about 12 V/us at ss_cold, so the first reading settles within 0.5 us of TEST) -------------------------------------------
XMPT  ts vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMA1  xa o1 ts ts sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2  x  vref ts ts sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3  xa xa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4  x  xa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6  oa x  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPL  oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58
* Miller: C_M about 0.5 pF (16 x 16 um MIM) with R_Z about 5 kohm (0p35, 4.3 um)
XCM   xz oa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRZ   x xz vss sky130_fd_pr__res_high_po_0p35 l=4.3

* ---- transimpedance: R_F about 360 kohm (0p35, 360 um), C_F about 83 fF (6.4 x 6.4 um) ---------------
XRF   oa o1 vss sky130_fd_pr__res_high_po_0p35 l=360
XCF   oa o1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
* R_S: about 720 kohm (0p35, 720 um) from o1: lifts the RF-off reading to 1.5 vref = VDD/2, mid-range
XRS   o1 vss vss sky130_fd_pr__res_high_po_0p35 l=720
* R_O: about 3 kohm (0p35, 2.1 um) to the pin
XRO   oa out vss sky130_fd_pr__res_high_po_0p35 l=2.1

* ---- den low: clamps --------------------------------------------------------------------------------
XMNC2 vb2 den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC3 vcas den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC4 x den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 pd den vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 vbp den vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_det
