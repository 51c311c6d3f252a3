* needa_det -- square-law MOS power detector with a replica branch, for the ATEST pin
*
* in (y of needa_mux) -> C_C (about 40 fF MIM) -> g, gate of the detector M_D (nfet 20/0.15,
* moderate inversion at about 40 uA). g gets its DC through R_G (about 45 kohm) from vb, the
* gate of the diode M_R that carries the ib line (50 uA from needa_bias): no reading depends on a pin's DC. High-pass at g:
* 1/(2 pi R_G (C_C + C_gg)) about 70 MHz, far below 2.45 GHz.
* M_D's mean drain current rises by (1/4) I''(V) (alpha A)^2 for a tone of peak A at in
* (alpha = C_C/(C_C + C_gg + R_G's body), about 0.7); that is the square law as long as
* alpha A stays small against the gate's curvature scale.
* Replica: M_X is M_D's copy at the same gate DC and with no RF. M_D's current, through the PMOS
* diode MP_X, sets the PMOS source MP_D (9/10 of MP_X) that feeds M_X's cascoded drain o1; the
* rest of M_X's current, less 0.9 of M_D's RF-induced rise, flows through R_L from ve:
* o1 = VDD - R_L (I_X - 0.9 I_D): the reading rises with the tone (a first cut had M_D on o1's
* side, which made the reading fall; the tester's formula works either way, but a rising reading
* is what a tester expects). The DC part of I_D and its drift with temperature and supply are
* cancelled by the replica; what remains is set by the ratio of matched copies.
* R_L (about 133 kohm) in parallel with the output resistances of MP_D and the cascode, with
* C_F (about 0.4 pF) from o1 to vss, is the reading's low-pass (tau about 50 ns).
* Open point: mismatch of M_D against M_X (sigma Vt about 3 mV at 20/0.15, gm about 0.75 mS) moves
* o1's DC: over 6 fixed-seed mismatch samples at tt (testmode bench, `.ci/run` of 2026-12-23) the RF-off
* reading spread from 175 to 740 mV with no sample at a rail, and the test-mode error grew with it, from
* 0.08 dB (175 mV) to 0.74 dB (740 mV); a DC servo or a trim of the replica ratio may be needed.
* Output: NMOS follower M_F (20/0.15, low Vgs for headroom at out) from o1 to out, sunk by
* M_FS (about 17 uA, 1/3 of M_R); it drives the tester's meter (1 Mohm || 10 pF) at out
* about 0.5 V.
* det_en low: the ib line is cut by MN_EN (needa_bias's PMOS source then carries nothing), vb and
* o1 are clamped to vss and pd to vdd, the resistor supply ve is off: no current, and out is
* undriven (M_F and M_FS off: leakage only).
* Cascode gate vcas about 1.0 V from the diode M_VC fed by R_VC from ve (about 5 uA).
*
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.

.subckt needa_det in out det_en det_en_b ib vdd vss

* ---- bias: ib line -> M_R diode (the NMOS diode of the interface) -------------------------------
XMNEN ib det_en vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 vb det_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR   vb vb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- input coupling -----------------------------------------------------------------------------
* C_C: about 40 fF (4.2 x 4.2 um MIM), bottom plate on in
XCC   g in sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* R_G: about 45 kohm (0p35, 40 um), short to keep its body capacitance off g
XRG   g vb vss sky130_fd_pr__res_high_po_0p35 l=40

* ---- detector and replica: equal devices, equal cascodes ---------------------------------------------
* M_D (tone on its gate) in MP_X's diode branch; M_X (no tone) on o1's branch
XMD   dx g  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMX   dd vb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCD  o1 vcas dd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCX  pd vcas dx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MP_X diode 10 x 4/1; MP_D 9 x 4/1 -> 0.9 I_X into o1
XMPX  pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPD  o1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58

* ---- load, low-pass, cascode bias -------------------------------------------------------------------
* ve: resistor supply, on only with det_en high
XMPEN ve det_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_L: about 133 kohm (0p35, 122 um): carries I_X - 0.9 I_D, about 4 uA
XRL   ve o1 vss sky130_fd_pr__res_high_po_0p35 l=122
* C_F: about 0.4 pF (14 x 14 um MIM): tau = R_L C_F about 55 ns
XCF   o1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* vcas: R_VC about 150 kohm into M_VC 0.42/2 -> about 1.0 V
XRVC  ve vcas vss sky130_fd_pr__res_high_po_0p35 l=140
XMVC  vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output follower ----------------------------------------------------------------------------------
XMF   vdd o1 out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFS  out vb vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.91 as=1.91 pd=13.78 ps=13.78

* ---- det_en low: clamps --------------------------------------------------------------------------------
XMNC2 o1 det_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC3 vcas det_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 pd det_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_det
