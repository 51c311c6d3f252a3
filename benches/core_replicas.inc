* Bench replicas of drawn devices

* The drawn blocks' devices can't be probed, and their nets carry extracted names (xai2_x is AI2's x,
* xai1_x AI1's). Each replica is the same device at the same terminal voltages, driven by B-sources
* that only read.
* the input stage's M3, the source on n1
Bm3g m3g 0 v = v(xdut.xana.ib_lna)
Bm3d m3d 0 v = v(xdut.xana.n1)
XMrm3 m3d m3g vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3
* AI1's PMOS source MPb
Bai1g ai1g 0 v = v(xdut.xana.ib_ai1)
Bai1d ai1d 0 v = v(xdut.xana.xlna.xai1_x)
XMrai1 ai1d ai1g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* AI2's PMOS source MPb
Bai2g ai2g 0 v = v(xdut.xana.ib_ai2)
Bai2d ai2d 0 v = v(xdut.xana.xcore.xai2_x)
XMrai2 ai2d ai2g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* a G0 unit of the output stage
Bn3g n3g 0 v = v(xdut.xana.xcore.xout_g1)
Bn3d n3d 0 v = v(xdut.xana.n3)
XMrn3 n3d n3g 0 0 sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5
