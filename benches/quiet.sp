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
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
Rsrc rf_in 0 50
Rload rf_out 0 50
.control
set num_threads=1
set wr_singlescale
* probed: n1, n2, n3, each AI's port and x, the detector input y, four bias lines
set qn = ( v(xdut.xana.n1) v(xdut.xana.xcore.n2) v(xdut.xana.n3) v(xdut.xana.xlna.pa) v(xdut.xana.xlna.xai1_x) v(xdut.xana.xcore.pk) v(xdut.xana.xcore.xai2_x) v(xdut.xana.y) v(xdut.xana.ib_lna) v(xdut.xana.ib_sf) v(xdut.xana.ib_out) v(xdut.xana.it_ai2) )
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
