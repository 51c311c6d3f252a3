NEEDA scenario: one packet
.include benches/needa_fixture.inc
* VDD ramps over 1 us with PD low, the power-up that leaves the read order unknown
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
* PD pulse at 1.2 us starts the procedure; PD rises at 3.8 us
Vpd pd_s 0 pwl(0 0 1.2u 0 1.2002u {vdd} 1.3u {vdd} 1.3002u 0 3.8u 0 3.8002u {vdd})
* TEST reads the input from 2.7 us, falls at 3.0 us, reads the output from 3.1 to 3.4 us
Vtest test_s 0 pwl(0 0 2.7u 0 2.7002u {vdd} 3.0u {vdd} 3.0002u 0 3.1u 0 3.1002u {vdd} 3.4u {vdd} 3.4002u 0)
* code 0, then codes 1, 2, 3 at 1.8, 2.1, 2.4 us
Vg0 g0_s 0 pwl(0 0 1.8u 0 1.8002u {vdd} 2.1u {vdd} 2.1002u 0 2.4u 0 2.4002u {vdd})
Vg1 g1_s 0 pwl(0 0 2.1u 0 2.1002u {vdd})
Vvt vtune_s 0 pwl(0 0 1u {vdd/2})
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
Vrf src 0 dc 0 sin(0 35.57m 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50
.control
set num_threads=1
save v(rf_in) v(rf_out) v(vdd) i(vdd) v(atest)
* gain and power over 3.5 to 3.7 us, code 3 with TEST low
* step at most 40 ps (10 a period), as the system bench
tran 20p 4u 0 40p
wrdata gain.txt v(rf_in) v(rf_out)
wrdata power.txt v(vdd) i(vdd)
meas tran atest_in avg v(atest) from=2.9u to=3.0u
meas tran atest_out avg v(atest) from=3.3u to=3.4u
.endc
.end
