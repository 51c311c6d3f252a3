NEEDA wake: wake-up time and the output at both PD edges
.include benches/needa_fixture.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
* powered down until PD falls at 100 ns; PD rises again at 1 us, once the envelope has settled; code 3
Vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 1u 0 1.0002u {vdd})
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd/2}
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
* -25 dBm available: 35.6 mV peak open-circuit, 17.8 mV into a matched input
Vrf src 0 dc 0 sin(0 35.57m 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50
.control
set num_threads=1
save v(rf_out)
tran 20p 1.4u 0 20p
wrdata wake.txt v(rf_out)
.endc
.end
