* needa_lna -- input stage: cascode common source with resistive shunt feedback through a follower,
* shunt-peaked by the active inductor AI1 (topology after Reja, Moez and Filanovsky, sections II-A, II-B)
*
* Written as two halves joined by needa_lna, so the loop bench can open the loop at n1 (Tian probe between
* needa_lna_amp's n1 and needa_lna_fb's input):
*   needa_lna_amp: Cin, M1/M2 cascode, PMOS source M3 on n1, cascode bias, load R_C + C_C on n1 to pa,
*                  and the input-pole capacitor C_g on M1's gate
*   AI1 (needa_ai) on pa, instanced by needa_lna beside the halves (so the loop bench reaches its loop too)
*   needa_lna_fb:  follower M4 from n1, feedback resistor R_F (with C_F) to M1's gate, the level-shift
*                  source MPu on M1's gate and the follower's sink
* Input match: R_in = R_F/(1 + A1*a_sf), A1 = gm1*Z1, a_sf the follower's gain; with R_F = 150 ohm the
* loop needs A1*a_sf of about 2. The input capacitance (M1, MPu, C_g: about 0.85 pF) is the price of
* the loop's phase margin with the input open (R4): with RF_IN open the loop's first pole is at M1's gate,
* 1/(2 pi (R_F + 1/gm4) C_g1), about 1 GHz, so the loop crosses 0 dB before the resonance of AI1 with
* n1's capacitance (near 4 GHz since the AIs carry 0.5 mA) turns its phase (loop bench: 57 deg at tt,
* 47.5 deg at slow, -40 C, 1.89 V; 30 deg in the first cut, doc/failures.md).
* C_F is 30 fF, the most R4 allows: its zero at 30 GHz adds a few degrees at the crossing.
* Headroom (R1): MPu pushes 2.4 mA up from M1's gate through R_F into the follower's sink, so M1's gate
* sits I_u*R_F = 0.36 V above the follower's source: n1 = V_gs1 + V_gs4 - I_u*R_F (1.22 V at tt, 1.43 V at
* ss_cold 1.71 V) instead of V_gs1 + V_gs4, which left M3 no V_sd at ss_cold. M4 sits in an isolated
* p-well over deep n-well with its body tied to its source.
* Bias: ib_lna is sunk by needa_bias from the PMOS diode MPd (50 uA at tt), mirrored 75:1 into M3 (3 mA),
* 52.5:1 into MPu (2.6 mA), 1:1 into the cascode bias and 1:1 into MPk, whose copy sinks MPu's current
* at s4; ib_sf is sourced into the NMOS diode MNsd (50 uA), mirrored 50:1 into M4's own sink (2.5 mA).
* (operating point, tt: M4 2.7 mA, I_u 2.4 mA, s4 0.45 V; `signoff sim`, 2026-12-23)
* ib_ai, it_ai feed AI1. In power-down needa_bias clamps ib_lna to vdd and ib_sf to vss: all off.

.subckt needa_lna_amp in g1 n1 pa en en_b ib_lna vdd vss
* Cin: 9.7 pF, ten 22 x 22 um MIM units (the kit's MIM is at most 30 um a side), top plates on M1's gate,
* bottom plates (and their substrate parasitic) on the pin; -j6.7 ohm at 2.45 GHz (R4)
XCina g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinb g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinc g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCind g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCine g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinf g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCing g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinh g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCini g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinj g1 in sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* DC return of the RF_IN pin: 5 kohm, so a DC-blocked tester source leaves no floating node (0.1 dB of S11)
XRin in vss vss sky130_fd_pr__res_high_po_0p35 l=4.06
* C_g: 0.58 pF (17 x 17 um) from M1's gate to vss, the input pole of the loop (see above); 0.43 pF left
* 43.5 deg at slow, -40 C, 1.89 V
XCg g1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* M1: 3 mA at 15 uA/um (gm about 35 mS at tt, C_gs about 150 fF), 20 fingers of 10 um
XM1 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* M2: cascode, the size of M1; it hides M1's C_gd from the Miller effect (S11, reverse isolation)
XM2 n1 vcas m1d vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* M3: PMOS source on n1, 75 x MPd's 4 um = 3 mA; L=0.18 (not the least 0.15) for r_o and mirror accuracy:
* at 0.15 its channel-length modulation left it 2.2 mA at tt and 0.9 mA at ss_cold, and S11 missed there
XM3 n1 ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMPd ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 50 uA (1 x MPd) into a 1/60 replica of M2 over R_cas (5.5 kohm): V_cas = V_gs2 + 0.28 V,
* which leaves M1 0.19 to 0.25 V of V_ds over the corners, above its V_dsat of 0.07 to 0.11 V (it tracks
* M2's V_gs); 1 pF holds it at RF
XMPc vcas ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrc vcas vcas rc vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XRcas rc vss vss sky130_fd_pr__res_high_po_0p35 l=4.56
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* load: R_C in series with AI1 (on pa, outside this half) through C_C (pa sits at 0.7 V DC, n1 at 1.1 V)
* R_C: 130 ohm, 5.73 um wide res_high_po (5.73 x 1.0 um with its contacts), at least sqrt(L1/C_n1)
XRC n1 nc vss sky130_fd_pr__res_high_po_5p73 l=1.0
* C_C: 3.9 pF, four 22 x 22 um units, -j17 ohm at 2.45 GHz
XCCa nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCb nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCc nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCd nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* estimated wire loads (not extracted): n1 about 60 um of metal to M4, R_C and the buffer: 8 fF;
* g1 about 40 um to Cin, R_F and the sink: 5 fF
Cwn1 n1 vss 8f
Cwg1 g1 vss 5f
.ends needa_lna_amp

.subckt needa_lna_fb n1 g1 en en_b ib_lna ib_sf vdd vss
* M4: follower, 2.5 mA at 17 uA/um, isolated p-well with body tied to source (a_sf about 0.85)
XM4 vdd n1 s4 s4 sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6
* R_F: 150 ohm, 5.73 um wide res_high_po (5.73 x 1.36 um with its contacts)
XRF g1 s4 vss sky130_fd_pr__res_high_po_5p73 l=1.36
* C_F: 30 fF (3.8 x 3.8 um) across R_F, the most that R4 allows
XCF g1 s4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
* level shift (R1): MPu, 52.5 x MPd's 4 um = 2.6 mA from M1's gate through R_F into s4 (0.39 V); it
* tracks the constant-gm current, so keep it small enough that s4 stays above the sinks' V_dsat at fast,
* 85 C (0.2 V there with the first cut's 0.45 V shift)
XMPu g1 ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.18 nf=21 ad=30.45 as=33.35 pd=215.7 ps=236.3
* sink on s4 in two parts, so M4's current comes from one line only
* MNsf: M4's 2.5 mA, 50 x MNsd; L=0.3 for r_o, wide for a small V_dsat
XMNsf s4 ib_sf vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XMNsd ib_sf ib_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNsu: returns MPu's current, 52.5 x MNk, fed by MPk, a 1 x copy of MPd (the level shift's own line)
XMNsu s4 uk vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.3 nf=21 ad=30.45 as=33.35 pd=215.7 ps=236.3
XMPk uk ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNk uk uk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire load on s4 (about 20 um): 2 fF
Cws4 s4 vss 2f
.ends needa_lna_fb

.subckt needa_lna in n1 en en_b ib_lna ib_sf ib_ai it_ai vdd vss
Xamp in g1 n1 pa en en_b ib_lna vdd vss needa_lna_amp
Xai1 pa en en_b ib_ai it_ai vdd vss needa_ai
Xfb n1 g1 en en_b ib_lna ib_sf vdd vss needa_lna_fb
.ends needa_lna
