* Level comparator

* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29) um (W the total width).

.subckt needa_cmp inp inn dec strobe az flr en en_b ib vdd vss

* local controls
* az_b and azs: az and its complement through 100 kohm (0p35, 100 um) into about 40 fF (4 x 4 um MIM
* and the gates), edges of about 5 ns, for the auto-zero switches: a 200 ps edge on them kicked the
* read-out by 3 mV through C_1 at tt, and a slow inverter alone kicked by 2 mV through its channel
XIA1P az_bf az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA1N az_bf az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRA1  az_bf az_b vss sky130_fd_pr__res_high_po_0p35 l=100
XCA1  az_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIA2P azf az_bf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2N azf az_bf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRA2  azf azs vss sky130_fd_pr__res_high_po_0p35 l=100
XCA2  azs vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIF1P flr_b flr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIF1N flr_b flr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvl_on = !(az | azs | flr): the plate on inn, once p and n are held
XNL1P nl1 az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL2P nl2 azs nl1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL3P lvl_on flr nl2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL1N lvl_on az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNL2N lvl_on azs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNL3N lvl_on flr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIL1P lvl_on_b lvl_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIL1N lvl_on_b lvl_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* flr_on = !(az | azs | !flr): the plate on the floor
XNF1P nf1 az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF2P nf2 azs nf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF3P flr_on flr_b nf2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNF1N flr_on az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF2N flr_on azs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF3N flr_on flr_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* floor
* About 5 mV: 720 kohm over 2.1 kohm from VDD, 2.5 uA, cut with en low
XMPF  vf0 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF1  vf0 vflr vss sky130_fd_pr__res_high_po_0p35 l=720
XRF2  vflr vss vss sky130_fd_pr__res_high_po_1p41 l=8

* switched-capacitor input
* C_1, C_2: about 200 fF (10 x 10 um MIM), top plates on p and n, bottom plates on the driven side.
* C_1 holds v(inp) at the auto-zero; C_2's plate r goes from vss to inn (or the floor), so after it
* v(p) - v(n) follows the read-out's rise less inn
XC1   p inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2   n r sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* plate r: to vss during az, released only after p and n (azs), then to inn (a CMOS pair, since LVL
* spans the level range) or to the floor
XMRZ  r azs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLN r lvl_on inn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRLP r lvl_on_b inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRF  r flr_on vflr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* auto-zero: each input tied to the output that it inverts, so C_1 and C_2 store the pre-amplifier's
* offset. p and n sit near 1.3 V, where the PMOS halves conduct (about 50 kohm at ss_cold) and the
* NMOS halves inject almost no charge. Equal switches on both sides
XMZPN p azs om vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZPP p az_b om vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZNN n azs op vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZNP n az_b op vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias
* ib (10 uA from needa_bias) into M_B through MN_EN; with en low the line rises and nothing flows
XMNEN ib en bn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB   bn bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC  bn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-amplifier
* tail 2/1, a copy of M_B: 10 uA
XMT   t bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair 8/0.5 in weak inversion: gain about I R / (n U_T), about 10 at tt
XM1   c1 p t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2   c2 n t vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes, gates on vdd: the latch swings om and op by half a volt at each strobe edge, and without
* them the pair's C_gd passed it to p and through C_1 to the read-out (5 mV at tt). c1 and c2 sit
* near 1.0 V at tt
XMC1  om vdd c1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2  op vdd c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_L: about 100 kohm (0p35, 100 um): 5 uA drops 0.5 V, so p and n sit near 1.3 V in auto-zero
XRL1  vdd om vss sky130_fd_pr__res_high_po_0p35 l=100
XRL2  vdd op vss sky130_fd_pr__res_high_po_0p35 l=100
* C_O: about 50 fF (5 x 5 um MIM) on each output. The latch's edges move om and op through its
* input pair; without C_O they overshot VDD by 0.3 V at each reset, and the auto-zero switches' PMOS
* halves then pumped charge onto p and n with the sign of the last decision (2.5 mV of hysteresis)
XCOM  om vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOP  op vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* C_N: about 13 fF (2.5 x 2.5 um MIM) from strobe to each output. At a strobe's end the latch's input
* pair turns off and its channel charge kicked a saturated output 0.67 V above VDD at ff_cold, where
* the auto-zero switches' PMOS halves conducted into p and n (wrong codes at 50 to 140 mV of
* overdrive). strobe's falling edge couples the other way and takes part of it back; 4 x 4 um, more but
* took the residual offset over samples at ss_cold to 1.92 mV, and C_O 150 fF slowed the pre-amplifier
XCNM  om strobe sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCNP  op strobe sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* latch
* StrongARM on strobe. Input pair 8/1 and cross-coupled pairs 4/0.5 for a latch offset of a few mV,
* a tenth of it at the input: with 4/0.5 and 2/0.15 the residual offset reached 2 to 3 mV over
* samples at ss_cold. Decisions take about 1 ns at 1 mV overdrive
XMLT  s strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLI1 x1 op s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLI2 x2 om s vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLN1 outn outp x1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2 outp outn x2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset to vdd with strobe low
XMLR1 outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLR2 outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLR3 x1 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLR4 x2 strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR stage
* outn falls for p > n: set; equal inverters load both latch outputs
XISP  set outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XISN  set outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRP  rst outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRN  rst outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* q = !(rst | qb), qb = !(set | q)
XNQ1P nq qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ2P q rst nq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNQ1N q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNQ2N q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB1P nqb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB2P qb set nqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1N qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNB2N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output buffer into the logic
XIDP  dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDN  dec qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends needa_cmp
