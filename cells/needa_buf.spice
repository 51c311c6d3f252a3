* Interstage buffer
.subckt needa_buf in out en en_b ib vdd vss
* M_b: 3 mA at 15 uA/um, gm about 36 mS, so its pole with the 0.4 pF load is well above 5 GHz.
* Body tied to source in an isolated p-well, since body effect would cost 0.18 V of V_t
XMb vdd in out out sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
* sink: 60 x MNd = 3 mA; L=0.3 for r_o, 25 uA/um keeps V_dsat near 0.15 V
XMNs out ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XMNd ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends needa_buf
