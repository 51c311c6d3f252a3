* measure tests: the layouts of ngspice's wrdata (RC low-pass, 1 kohm and 1 pF: pole at 159.15 MHz)
V1 in 0 dc 0 ac 1 sin(0 1 1e9)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
tran 10p 2n
wrdata tran_repeated.txt v(in) v(out) i(v1)
ac lin 5 1e8 5e8
wrdata ac_repeated.txt v(out) i(v1)
set wr_singlescale
set wr_vecnames
wrdata ac_single.txt v(out) i(v1)
tran 10p 2n
wrdata tran_single.txt v(in) v(out) i(v1)
.endc
.end
