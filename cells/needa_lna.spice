* Input stage

* Two halves joined by needa_lna, with AI1 beside them. The stage is drawn (layout/needa_lna.py): it
* carries no wire estimate, and AI1 is needa_ai_drawn
.subckt needa_lna_amp in g1 n1 pa en en_b ib_lna vdd vss
* Cin: 9.7 pF, -j6.7 ohm at 2.45 GHz. Ten 22 x 22 um units, since the kit's MIM is at most 30 um a
* side. Top plates on the pin, bottom plates on g1, where their substrate parasitic adds to C_g
XCina in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinb in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinc in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCind in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCine in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinf in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCing in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinh in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCini in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinj in g1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* DC return of the RF_IN pin: 5 kohm, so a DC-blocked source leaves no floating node (0.1 dB of S11)
XRin in vss vss sky130_fd_pr__res_high_po_0p35 l=4.06
* lag-lead branch on g1: R_lag in series with C_g to vss. With the input open, the loop divides
* R_F against R_lag above the zero (about 0.55 GHz) and crosses 0 dB with little lag. At 2.45 GHz the
* branch reads mostly as a conductance (about 9.4 + j2 mS at tt) that no loop gain sets, so R_in moves less
* over corners and mismatch. A plain 0.58 pF C_g left S11 at -4.4 dB at ss_cold, extracted
* R_lag: 102 ohm with its contacts, a 5.73 um strip 0.52 um long, as R_L in needa_core (DRC)
XRlag g1 glag vss sky130_fd_pr__res_high_po_5p73 l=0.52
* C_g: 2.9 pF, two 27 x 27 um units, bottom plates on vss. 1.9 pF left the branch more reactive and
* S11 0.8 dB worse at ss_cold
XCga glag vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCgb glag vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* M1: 3 mA at 15 uA/um (gm about 35 mS at tt, C_gs about 150 fF), 20 fingers of 10 um
XM1 m1d g1 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* M2: cascode, the size of M1; it hides M1's C_gd from the Miller effect (S11, reverse isolation)
XM2 n1 vcas m1d vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* M3: PMOS source on n1, 75 x MPd = 3 mA. L=0.18 for r_o and mirror accuracy: at 0.15 it gave
* 2.2 mA at tt and 0.9 mA at ss_cold, and S11 missed there
XM3 n1 ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
XMPd ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 50 uA into a 1/60 replica of M2 over 5.5 kohm, V_cas = V_gs2 + 0.28 V. It tracks M2's
* V_gs and leaves M1 0.19 to 0.25 V of V_ds over the corners, above its V_dsat. 1 pF holds it at RF
XMPc vcas ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrc vcas vcas rc vss sky130_fd_pr__nfet_01v8 w=3.33 l=0.15 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XRcas rc vss vss sky130_fd_pr__res_high_po_0p35 l=4.56
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* load: R_C and C_C to AI1 on pa, which sits at 0.7 V against n1's 1.1 V
* R_C: 266 ohm with its contacts, well above sqrt(L1/C_n1). With the loop's margin from the lag-lead
* branch, R_C sets A1 at 2.45 GHz: 130 ohm left S21 at 10.8 dB at fast, 85 C, 1.71 V, passives low
XRC n1 nc vss sky130_fd_pr__res_high_po_5p73 l=3.4
* C_C: 3.9 pF, four 22 x 22 um units, -j17 ohm at 2.45 GHz
XCCa nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCb nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCc nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCCd nc pa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* power-down clamp on n1: keeps the followers M4 and needa_buf's M_b off (a floating n1 left a
* sub-threshold tail, doc/failures.md 45); about 1 fF on n1
XMNcn1 n1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends needa_lna_amp

.subckt needa_lna_fb n1 g1 en en_b ib_lna ib_sf vdd vss
* M4: follower, 2.5 mA at 17 uA/um, a_sf about 0.85. Body tied to source in an isolated p-well,
* since body effect would raise n1 and leave M3 no headroom at ss_cold
XM4 vdd n1 s4 s4 sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=15 ad=23.2 as=23.2 pd=164.6 ps=164.6
* R_F: 150 ohm with its contacts. A1 a_sf lags by about 90 deg at 2.45 GHz, so the current through R_F
* also cancels most of g1's capacitance; R_lag sets the rest of R_in
XRF g1 s4 vss sky130_fd_pr__res_high_po_5p73 l=1.36
* C_F: 30 fF across R_F, the most that S11 allows
XCF g1 s4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
* level shift: MPu pushes 2.4 mA up through R_F, so n1 = V_gs1 + V_gs4 - I_u R_F leaves M3 headroom
* at ss_cold. It tracks the constant-gm current: keep it small enough that s4 stays above the sinks'
* V_dsat at fast, 85 C
XMPu g1 ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=210 l=0.18 nf=21 ad=30.45 as=33.35 pd=215.7 ps=236.3
* sink on s4 in two parts, so M4's current comes from one line only. As a difference of two lines it
* fell to 0.47 mA at fast, 85 C
* MNsf: M4's 2.5 mA, 50 x MNsd; L=0.3 for r_o, wide for a small V_dsat
XMNsf s4 ib_sf vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XMNsd ib_sf ib_sf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MNsu: returns MPu's current, 52.5 x MNk; MPk, a copy of MPd, is the level shift's own line
XMNsu s4 uk vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.3 nf=21 ad=30.45 as=33.35 pd=215.7 ps=236.3
XMPk uk ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNk uk uk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends needa_lna_fb

.subckt needa_lna in n1 en en_b ib_lna ib_sf ib_ai it_ai vdd vss
Xamp in g1 n1 pa en en_b ib_lna vdd vss needa_lna_amp
Xai1 pa en en_b ib_ai it_ai vdd vss needa_ai_drawn
Xfb n1 g1 en en_b ib_lna ib_sf vdd vss needa_lna_fb
.ends needa_lna

* The stage opened for the loop bench: the gates of M4 (n1f) and of AI1's M_f (gff) on their own ports,
* drawn as needa_lna with those two links left out
.subckt needa_lna_open in n1 n1f gf gff en en_b ib_lna ib_sf ib_ai it_ai vdd vss
Xamp in g1 n1 pa en en_b ib_lna vdd vss needa_lna_amp
Xai1gm pa gf x en en_b ib_ai it_ai vdd vss needa_ai_gm
Xai1fol gff pa vdd needa_ai_fol
Xfb n1f g1 en en_b ib_lna ib_sf vdd vss needa_lna_fb
.ends needa_lna_open
