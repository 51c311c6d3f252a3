* Constant-gm bias and VTUNE V-to-I

* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um.
.subckt needa_bias vtune en en_b run_b ib_lna ib_sf ib_ai1 it_ai1 ib_buf ib_out ib_ai2 it_ai2 ib_det ib_cmp
+ hold vdd vss

* beta multiplier core
* MN1: 2/1, Vov about 0.2 V at 10 uA, strong inversion for gm = 1/R_B
XMN1  vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN2: K = 4 copies of MN1, repeated for matching; common source node nr over R_B
XMN2a vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d vgp vgn nr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B: about 10 kohm (2 x 1p41 strips in series) sets I_ref and gm = 1/R_B
XRB1  nr  nrm vss sky130_fd_pr__res_high_po_1p41 l=18.4
XRB2  nrm vss vss sky130_fd_pr__res_high_po_1p41 l=18.4
* MP1 diode / MP2 mirror 1:1, 4/1: Vsg about 1.26 V at 10 uA (pfet Vt about 1.0 V)
XMP1  vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, on only with en
* MP_U1: 0.42/8 weak pull-up, under 1 uA, only with en high (gate en_b)
XMPU1 st en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MN_U2: copy of MN1, sinks up to 10 uA once the core runs -> st at vss
XMNU2 st vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MN_ST: pulls vgp toward vss while st is high, so MP2 drives MN1 and vgn rises. It does not tie vgp
* to vgn, because at ss_cold Vtn + |Vtp| is about VDD and such a short has no start state
XMNST vgp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MN_U3: holds st low in power-down
XMNU3 st en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps of the core gates
XMPCG vgp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCG vgn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sourced lines, into an NMOS diode in the consumer
* PMOS 20/1 = 5 x MP2 -> 50 uA, Vsd at least 0.8 V into a 0.9 V diode
XMPO1 ib_sf  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO2 ib_buf vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO4 ib_det vgp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ib_cmp: 4/1 = 1 x MP2 -> 10 uA, for the comparator's pre-amplifier
XMPO5 ib_cmp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clamps to vss in power-down
XMNL1 ib_sf  en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL2 ib_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL4 ib_det en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL7 ib_cmp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL5 it_ai1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL6 it_ai2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sunk lines, from a PMOS diode in the consumer
* NMOS 10/1 = 5 x MN1 -> 50 uA, Vdsat about 0.2 V against a line at 0.35 V or more
XMNO1 ib_lna vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNO2 ib_ai1 vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNO3 ib_ai2 vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clamps to vdd in power-down
XMPL1 ib_lna en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL2 ib_ai1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPL3 ib_ai2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VTUNE V-to-I
* No one device reads VTUNE over 0 V to VDD (pfet V_t about 1.0 V): M_p reads the lower part and M_n
* the upper part, each with a source resistor, and their soft edges meet near 0.6 to 0.8 V.
* I_S = I_K - I_F + I_n - I_p at node s (MP_S, 10 uA at mid-scale)
* M_p: I_p = (VDD - VTUNE - Vsg)/R_p
XRP   vdd sp vss sky130_fd_pr__res_high_po_0p35 l=126
XMP_P s vtune sp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M_n: I_n = (VTUNE - Vgs)/R_n
XRN   sn vss vss sky130_fd_pr__res_high_po_0p35 l=126
XMN_N d vtune sn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fold: MP_F sources I_F = 15 uA, above the largest I_n at ff, 1.89 V. MP_C passes I_F - I_n down
* to x and holds M_n's drain d at 1.1 to 1.3 V, above its source
XMP_F d vgp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP_C x vss d vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* x mirrored 1:1 to y and from y into s, the sign that adds I_n
XMN_X  x x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_X2 y x vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP_Y  y y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_Y2 s y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN_K: constant sink I_K, about 23 uA, sets it at mid-scale
XMN_K  s vgn vss vss sky130_fd_pr__nfet_01v8 w=4.6 l=1 nf=2 ad=1.33 as=1.33 pd=9.78 ps=9.78
* MP_S: diode at s, 10 uA at mid-scale. it lines 20/1 = 5 x MP_S -> 50 uA
XMP_S  s s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT1 it_ai1 s vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPT2 it_ai2 s vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* power-down clamps of the V-to-I
XMPCS s en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCY y en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCX x en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output ramp
* ib_out is steered in from a dump as the ramp node passes 0.6 VDD, so the output stage's current
* rises and falls over about 50 ns with no step at n3. The ramp rises while PD is low and falls
* while it is high; hold keeps en and the gain groups on until it is down
* C_R: 1 pF, 10 uA each way, 10 V/us
XCR   ramp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* up: MP2's copy through a switch on run_b, and a quarter of the dump current below the steering window,
* so that the ramp reaches the window about 40 ns after the bias starts and then slows to 10 V/us
XMPRU ru vgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPRU's gate from a local diode fed by MN1's copy, not from vgp: as the ramp nears VDD, MPRU enters
* triode, and its gate charge then moved vgp by about 0.1 mV, which the core took 40 ns to restore
XMNRL vgr vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPRL vgr vgr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPRF ru dd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPRS ramp run_b ru vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* down: MN1's copy through a switch on run_b
XMNRS ramp run_b rd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNRD rd vgn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held at vss in power-down
XMNRC ramp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* V_ref: 0.6 VDD from five equal 40 kohm strips, 9 uA, cut in power-down
XRV1  vdd va1 vss sky130_fd_pr__res_high_po_0p35 l=43.4
XRV2  va1 va vss sky130_fd_pr__res_high_po_0p35 l=43.4
XRV3  va va3 vss sky130_fd_pr__res_high_po_0p35 l=43.4
XRV4  va3 va4 vss sky130_fd_pr__res_high_po_0p35 l=43.4
XRV5  va4 vb vss sky130_fd_pr__res_high_po_0p35 l=43.4
XMNVS vb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steering pair: 6/1, all 50 uA on one side 0.25 V from balance. Bodies on the tail, since body
* effect would take the tail out of saturation at ss_cold
XMRA  rp ramp tl tl sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMRB  dd va tl tl sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* dump diode, 20/1 as MPRD
XMPDD dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: 10/1 = 5 x MN1 -> 50 uA
XMRT  tl vgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS 1:1 mirror into ib_out, 20/1 as the other sourced lines
XMPRD rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPO3 ib_out rp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* hold: ramp above about 0.6 V. A narrow long PMOS sets the first inverter's threshold low, below
* the ramp's level at which ib_out is zero
XMPH1 hold_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNH1 hold_b ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH2 hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ib_out clamped to vss until the ramp is up
XMNL3 ib_out hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_bias
