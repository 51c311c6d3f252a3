* Gyrator-C active inductor

* Two halves joined by needa_ai, so that the loop bench can open the AI's own loop at M_f's gate
.subckt needa_ai_gm p gf x en en_b ib it vdd vss
* bias mirrors
* ib diode, 50 uA at tt. L=0.2 keeps V_sg near 1 V, where a longer PMOS has too high a V_th
XMPd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* x-node source, 10 x MPd = 500 uA, wide for a small V_dsat: x's headroom is thinnest at ss_cold
XMPb x ib vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* it diode, 50 uA at VTUNE mid-scale
XMNd it it vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sink on p, 10 x MNd: 250 to 750 uA over VTUNE
XMNt p it vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* gyrator
* M_c: common source, 500 uA at about 8 uA/um, gm about 8 mS, C_gs about 50 fF
XMc x p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* R_g: 510 ohm with its contacts. With C_gs,f it sets the lag that raises L and Q. 1.66 kohm gave
* 9 nH and Q = 5, but AI1's resonance with n1 then took the input loop's margin to 30 deg
XRg x gf vss sky130_fd_pr__res_high_po_1p41 l=1
* power-down clamp of M_f's gate, small: under 1 fF at gf
XMNcl gf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends needa_ai_gm

.subckt needa_ai_fol gf p vdd
* M_f: follower, 250 to 750 uA over VTUNE, gm about 8 mS at mid-scale. Body tied to source in an
* isolated p-well over deep n-well, which saves 0.18 V of headroom at x
XMf vdd gf p p sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
.ends needa_ai_fol

.subckt needa_ai p en en_b ib it vdd vss
Xgm p gf x en en_b ib it vdd vss needa_ai_gm
Xfol gf p vdd needa_ai_fol
* estimated wire load on x: 30 um of metal 1, 3 fF
Cwx x vss 3f
.ends needa_ai

* AI2 as drawn: no wire estimate on x, which the extraction gives
.subckt needa_ai_drawn p en en_b ib it vdd vss
Xgm p gf x en en_b ib it vdd vss needa_ai_gm
Xfol gf p vdd needa_ai_fol
.ends needa_ai_drawn
