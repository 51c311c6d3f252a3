* needa_buf -- source-follower interstage buffer from n1 to the output stage's coupling capacitors
*
* The follower isolates n1 (AI1's peaked load) from the output stage's gate capacitance (about 0.4 pF at
* code 3). Gain with its load: about -1.5 dB at 2.45 GHz (budget -2.5 dB with the coupling caps).
* M_b sits in an isolated p-well over deep n-well with body tied to source (R1: body effect would cost
* 0.18 V of V_t and a_sf of 0.72). Output DC about 0.35 V: only the coupling caps see it.
* Bias: ib sourced by needa_bias into the NMOS diode MNd (50 uA), mirrored 60:1 into the sink (3 mA).
* Power-down: needa_bias clamps ib to vss, so the sink is off; M_b then only leaks.
* Ports: in out en en_b ib vdd vss
.subckt needa_buf in out en en_b ib vdd vss
* M_b: 3 mA at 15 uA/um, gm about 36 mS (1/gm about 28 ohm against 0.4 pF: pole well above 5 GHz)
XMb vdd in out out sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* sink: 60 x MNd = 3 mA; L=0.3 for r_o, 25 uA/um keeps V_dsat near 0.15 V
XMNs out ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMNd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends needa_buf
