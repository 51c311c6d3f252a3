* needa_ai -- gyrator-C active inductor (AI1 in needa_lna, AI2 in needa_core)
*
* Port p looks into AC ground as an inductor: M_c (common source, gate p) turns v(p) into a current that
* charges C_x at node x; the follower M_f drives p back from x through the series gate resistor R_g.
*   Y(p) = gm_f + gm_c*gm_f/(jw*C_x)  ->  L = C_x/(gm_c*gm_f) (+ R_g*C_gs,f/gm_f),  parallel R = 1/gm_f
* R_g raises L and Q (Elahi and Nabavi, section 2): it lags M_f's gate, which adds negative resistance
* that cancels the loss g_x at x; too much of it turns Re(Z) negative above the band (design review R5).
* VTUNE sets `it`, the current of M_f (the feedback transconductor), and so gm_f and L.
*
* Bias, current mode: `ib` is sunk by needa_bias from the PMOS diode MPd here (50 uA at tt), mirrored 10:1
* into x; `it` is sourced by needa_bias into the NMOS diode MNd here (50 uA at VTUNE mid-scale), mirrored
* 10:1 to the sink on p. In power-down both lines are clamped to their rails by needa_bias and MNcl pulls
* M_f's gate to vss, so every branch here is off.
*
* Headroom (R1): x = V_gs,c + V_gs,f must stay below VDD - V_dsat of MPb. Both NMOS run at about 8 uA/um
* and M_f sits in an isolated p-well over deep n-well with body tied to source, which saves about 0.18 V
* of body effect; MPb is wide. Margin VDD - x - V_dsat: 0.22 V at tt, 0.07 V at ss_cold (sparam bench).
* At 2.45 GHz, block bench benches/blocks/ai_z.sp with 50 uA lines: L = 3.6 nH, Q = 2.7, self-resonance
* 7.8 GHz, Re(Z) at least 9.8 ohm from 0.1 to 30 GHz at tt; L 2.0 to 4.3 nH, Q 1.9 to 2.9 and the
* self-resonance at least 7.0 GHz over the corners (2026-12-23). One cell serves both AIs; the
* architecture's 8 nH (AI1) and 4 nH (AI2) were first-cut targets: 0.5 mA a side (the plan's 0.25 mA
* gave 6.6 nH) keeps AI1's resonance with n1 above the input loop's crossover (doc/failures.md).
*
* Written as two halves joined by needa_ai, so the loop bench can open the AI's own loop at M_f's gate
* (Tian probe between needa_ai_gm's gf and needa_ai_fol's gate), design review R5:
*   needa_ai_gm:  bias mirrors, M_c, the x-node source, R_g (out to gf), the sink on p, the clamp on gf
*   needa_ai_fol: the follower M_f
* Ports of needa_ai: p en en_b ib it vdd vss

.subckt needa_ai_gm p gf x en en_b ib it vdd vss
* --- bias mirrors
* PMOS diode for the ib line, 50 uA; L=0.2 keeps V_sg near 1 V (longer PMOS lose too much V_th here)
XMPd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* x-node source: 10 x MPd = 500 uA; wide for a small V_dsat at ss_cold
XMPb x ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* NMOS diode for the it line (VTUNE-controlled), 50 uA at mid-scale
XMNd it it vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink on p: 10 x MNd = 500 uA at mid-scale (250 to 750 uA over VTUNE)
XMNt p it vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* --- gyrator
* M_c: common source, gate p, 500 uA at about 8 uA/um (gm about 8 mS, C_gs about 50 fF); body at vss
XMc x p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* R_g: series gate resistor of M_f, 1.41 x 1 um res_high_po, 510 ohm at tt with its contacts: with C_gs,f
* it sets the lag that raises L and Q (Elahi-Nabavi). 1.66 kohm gave L = 9 nH and Q = 5, but that
* resonance at n1 took the input loop's phase margin to 30 deg with the input open (doc/failures.md)
XRg x gf vss sky130_fd_pr__res_high_po_1p41 l=1
* power-down clamp of M_f's gate (small: its drain adds under 1 fF at gf)
XMNcl gf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends needa_ai_gm

.subckt needa_ai_fol gf p vdd
* M_f: follower, drain vdd, source p, body tied to source (isolated p-well over deep n-well); 500 uA at
* mid-scale VTUNE (250 to 750 uA), gm about 8 mS
XMf vdd gf p p sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends needa_ai_fol

.subckt needa_ai p en en_b ib it vdd vss
Xgm p gf x en en_b ib it vdd vss needa_ai_gm
Xfol gf p vdd needa_ai_fol
* estimated wire load on x (about 30 um of metal 1 between MPb, M_c and R_g): 3 fF, an estimate
Cwx x vss 3f
.ends needa_ai

* AI2 as drawn in needa_core (layout/needa_core.py): the same halves without the wire-load estimate on x,
* which the extraction gives instead
.subckt needa_ai_drawn p en en_b ib it vdd vss
Xgm p gf x en en_b ib it vdd vss needa_ai_gm
Xfol gf p vdd needa_ai_fol
.ends needa_ai_drawn
