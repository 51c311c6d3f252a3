NEEDA system: transient gain
.include benches/needa_fixture.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
* PD falls at 50 ns, -25 dBm tone, code 3; gain over the last 100 ns
Vpd pd_s 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd/2}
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
save v(rf_in) v(rf_out)
* step at most 40 ps (10 a period): gain 0.17 dB under the 20 ps run at tt, in half the time
tran 20p 1u 0 40p
wrdata gain.txt v(rf_in) v(rf_out)
.endc
.end
