NEEDA pd: power-down current
.include benches/needa_fixture.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
* PD rises at 100 ns from code 3 with the tone on
Vpd pd_s 0 pwl(0 0 100n 0 100.2n {vdd})
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd/2}
Vrf src 0 dc 0 sin(0 35.57m 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50
.control
set num_threads=1
save i(vdd) v(rf_out)
tran 20p 2u 0 50p
* From the transient, not an .op: a failed operating point can leave the logic or the start-up in
* a false state
meas tran iavg avg i(vdd) from=1.8u to=2u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
