* Tian loop probe example for measure.loop: a two-pole loop of ideal transconductors
* x -> G1 (inverting) -> n1 (R1 || C1: 10 kohm, pole 1 MHz) -> G2 (non-inverting) -> y
*   -> Vprobe -> x, with Rl loading x. Closed loop, y sees R2 || Rl = 1 kohm with C2 (pole 100 MHz):
* T(s) = gm1 R1/(1 + s R1 C1) * gm2 (R2||Rl)/(1 + s (R2||Rl) C2) = 100 at DC, PM about 52.5 deg.
* Rl makes the break point's two sides load each other, so a voltage-only or current-only
* probe reads a different loop gain; Tian's two runs give the one above.
.param gm1=1m r1=10k c1=15.9155p gm2=10m r2=2k rl=2k c2=1.59155p
G1 n1 0 x 0 {gm1}
R1 n1 0 {r1}
C1 n1 0 {c1}
G2 0 y n1 0 {gm2}
R2 y 0 {r2}
C2 y 0 {c2}
* the probe, as measure.loop expects it: x on the load side, current pushed into x
Vprobe x y dc 0 ac 0
Iprobe 0 x dc 0 ac 0
Rl x 0 {rl}
.control
set num_threads=1
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1e4 1e10
wrdata loop_twopole_v.txt v(x) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e4 1e10
wrdata loop_twopole_i.txt v(x) i(vprobe)
.endc
.end
