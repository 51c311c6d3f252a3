* Test detector

* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (W the total width).

.subckt needa_det in out ro det_en det_en_b ib vdd vss

* local enable den
* den follows det_en up at once and falls about 150 ns after it, so the tester's 50 ns TEST-low pulse
* leaves the detector biased. Turned off and on, the read-out took 0.5 to 0.7 us to settle at ss_cold.
* MP_R charges r while det_en is high. R_DL (400 kohm) and C_DL (0.5 pF) discharge it in about 200 ns,
* so a 50 ns pulse leaves r above 1.2 V at every corner
XMPR  r det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL  r vss vss sky130_fd_pr__res_high_po_0p35 l=400
XCDL  r vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMI1P den_b r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N den_b r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P den den_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N den den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
* ib into M_R (vb, about 0.7 V); MB copies about 10 uA into MPB (vbp); MPR2 feeds M_R2 (vb2)
* MN_EN 8/0.15: passes 50 uA with little V_ds, so needa_bias's PMOS source keeps its headroom at ss_cold
XMNEN ib den vb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC1 vb den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR   vb vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB   vbp vb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPR2 vb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR2  vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* RF pre-amplifier
* The tap is a weak source: M_A loads it lightly and drives the large detector pair from 2 kohm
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

* detector and replica
* 20/0.5, pair sigma about 1.9 mV: a smaller pair's offset was ten times the input reading.
* M_D's mean current rises by I''(V) A^2 / 4 for a tone of peak A. Equal cascodes, about 10 uA each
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

* resistor supply, reference, cascode bias
* vref = VDD/3 from R_A (400 kohm) and R_B (200 kohm). The RF-off reading is then VDD/2 against the
* chip's own rails, so a supply step through equal contacts in vdd and vss leaves ATEST where it was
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

* op-amp
* It holds o1 at vref, so v(ro) = vref (1 + R_F/R_S) + R_F (I_D - I_X). Tail about 9 uA, o1 (-), vref (+)
XMPT  ts vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMA1  xa o1 ts ts sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2  x  vref ts ts sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN3  xa xa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4  x  xa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN6  ro x  vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MPL 25 x MPB, about 230 uA: slews the tester's 10 pF at 12 V/us at ss_cold, so the first reading
* settles within 0.5 us of TEST
XMPL  ro vbp vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=500.58 ps=500.58
* Miller: C_M about 0.5 pF (16 x 16 um MIM) with R_Z about 5 kohm (0p35, 4.3 um)
XCM   xz ro sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRZ   x xz vss sky130_fd_pr__res_high_po_0p35 l=4.3

* transimpedance
* R_F about 360 kohm sets the slope, whatever the RF-off level. C_F 83 fF, tau about 30 ns
XRF   ro o1 vss sky130_fd_pr__res_high_po_0p35 l=360
XCF   ro o1 sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
* R_S: about 720 kohm (0p35, 720 um) from o1: lifts the RF-off reading to 1.5 vref = VDD/2, mid-range
XRS   o1 vss vss sky130_fd_pr__res_high_po_0p35 l=720
* R_O: about 3 kohm (0p35, 2.1 um) to the pin
XRO   ro out vss sky130_fd_pr__res_high_po_0p35 l=2.1

* clamps with den low
XMNC2 vb2 den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC3 vcas den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC4 x den_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 pd den vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 vbp den vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_det
