NEEDA quiet: no oscillation after a PD release
.include benches/needa_fixture.inc
* trapezoidal, at most 5 ps a step throughout: breakpoints every 5 ps took 3.5 minutes a case
.options method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
* PD falls at 10 ns, no tone
Vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd}
Rsrc rf_in 0 50
Rload rf_out 0 50
.control
set num_threads=1
set wr_singlescale
* probed: n1, n2, n3, each AI's port and x, the detector input y, four bias lines
set qn = ( v(xdut.n1) v(xdut.xcore.n2) v(xdut.n3) v(xdut.xlna.pa) v(xdut.xlna.xai1_x) v(xdut.xcore.pk) v(xdut.xcore.xai2_x) v(xdut.y) v(xdut.ib_lna) v(xdut.ib_sf) v(xdut.ib_out) v(xdut.it_ai2) )
op
set vddval = $&v(vdd)
save $qn
* code 3, VTUNE = VDD
tran 5p 500n 0 5p
wrdata quiet_c3_vt1.txt $qn
* code 0
alter vg1 dc=0
alter vg0 dc=0
tran 5p 500n 0 5p
wrdata quiet_c0_vt1.txt $qn
* code 0, VTUNE = 0
alter vvt dc=0
tran 5p 500n 0 5p
wrdata quiet_c0_vt0.txt $qn
* code 3, VTUNE = 0
alter vg1 dc=$vddval
alter vg0 dc=$vddval
tran 5p 500n 0 5p
wrdata quiet_c3_vt0.txt $qn
* code 3, VTUNE mid-scale, RF_IN open, then RF_OUT open
let vmid = $vddval/2
alter vvt dc=$&vmid
alter rsrc 1e12
tran 5p 500n 0 5p
wrdata quiet_c3_inopen.txt $qn
alter rsrc 50
alter rload 1e12
tran 5p 500n 0 5p
wrdata quiet_c3_outopen.txt $qn
.endc
.end
