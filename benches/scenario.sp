NEEDA scenario: one packet of the whole circuit with its logic, at the typical corner
* -25 dBm tone throughout. VDD ramps from 0 over 1 us with PD low (power-up with PD low, R10); PD pulse
* 1.2-1.3 us (the procedure's start); code 0, then codes 1, 2, 3 on the G pins at 1.8, 2.1, 2.4 us;
* TEST reads the input from 2.7 us, falls at 3.0 us and reads the output from 3.1 to 3.4 us; code 3 with
* TEST low over 3.5-3.7 us gives gain_db (measure.gain) and p_mw (measure.power); PD rises at 3.8 us.
.include benches/needa_fixture.inc
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Vpd pd_s 0 pwl(0 0 1.2u 0 1.2002u {vdd} 1.3u {vdd} 1.3002u 0 3.8u 0 3.8002u {vdd})
Vtest test_s 0 pwl(0 0 2.7u 0 2.7002u {vdd} 3.0u {vdd} 3.0002u 0 3.1u 0 3.1002u {vdd} 3.4u {vdd} 3.4002u 0)
Vg0 g0_s 0 pwl(0 0 1.8u 0 1.8002u {vdd} 2.1u {vdd} 2.1002u 0 2.4u 0 2.4002u {vdd})
Vg1 g1_s 0 pwl(0 0 2.1u 0 2.1002u {vdd})
Vvt vtune_s 0 pwl(0 0 1u {vdd/2})
Vrf src 0 dc 0 sin(0 35.57m 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50
.control
set num_threads=1
save v(rf_in) v(rf_out) v(vdd) i(vdd) v(atest)
tran 20p 4u 0 20p
wrdata gain.txt v(rf_in) v(rf_out)
wrdata power.txt v(vdd) i(vdd)
meas tran atest_in avg v(atest) from=2.9u to=3.0u
meas tran atest_out avg v(atest) from=3.3u to=3.4u
.endc
.end
