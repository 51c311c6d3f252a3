NEEDA quiet: no node oscillates after a PD release with no tone (R5)
* Six cases, each a PD release at 10 ns and a 500 ns transient: codes 0 and 3 at VTUNE 0 and VDD with
* 50-ohm terminations, and code 3 at VTUNE mid-scale with the RF_IN pin open and then the RF_OUT pin open.
* Trapezoidal integration and a time step of at most 5 ps throughout (measure.quiet prints the largest in
* the window, the last 200 ns).
* Probed: n1, n2, n3, each AI's port and inner node x, the detector input y and four bias lines.
* Writes quiet_CASE.txt; measure.quiet prints each file's greatest peak-to-peak over the window.
.include benches/needa_fixture.inc
.options method=trap
Vdd vdd 0 {vdd}
Vss vss 0 0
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
set qn = ( v(xdut.n1) v(xdut.xcore.n2) v(xdut.n3) v(xdut.xlna.pa) v(xdut.xlna.xai1.x) v(xdut.xcore.pk) v(xdut.xcore.xai2_x) v(xdut.y) v(xdut.ib_lna) v(xdut.ib_sf) v(xdut.ib_out) v(xdut.it_ai2) )
op
set vddval = $&v(vdd)
save $qn
tran 5p 500n 0 5p
wrdata quiet_c3_vt1.txt $qn
alter vg1 dc=0
alter vg0 dc=0
tran 5p 500n 0 5p
wrdata quiet_c0_vt1.txt $qn
alter vvt dc=0
tran 5p 500n 0 5p
wrdata quiet_c0_vt0.txt $qn
alter vg1 dc=$vddval
alter vg0 dc=$vddval
tran 5p 500n 0 5p
wrdata quiet_c3_vt0.txt $qn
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
