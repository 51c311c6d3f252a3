* measure tests: wrs2p of a one-way amplifier (matched input, 0.1 S into 100 ohm || port 2)
* S11 = 0, S12 = 0, S21 = -2 gm (100 || 50) / 2 = -3.3333, S22 = (100 - 50)/(100 + 50) = 1/3
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Rin p1 0 50
G1 p2 0 p1 0 0.1
Rout p2 0 100
.control
set num_threads=1
sp lin 3 1e9 3e9
let Rbase = 50
wrs2p amp.s2p
.endc
.end
