NEEDA compress: output 1 dB compression
.include benches/needa_fixture.inc
* amplifying from the operating point, code 3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd_s 0 0
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd/2}
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
Vrf src 0 dc 0 sin(0 20m 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50
.control
set num_threads=1
save v(rf_out)
* -30 to -4 dBm available, EMF amplitude 2 sqrt(2 50 P); 40 ns each, fitted over the last 20 ns
alter @vrf[sin] = [ 0 0.02 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m30.txt v(rf_out)
alter @vrf[sin] = [ 0 0.035566 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m25.txt v(rf_out)
alter @vrf[sin] = [ 0 0.050238 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m22.txt v(rf_out)
alter @vrf[sin] = [ 0 0.070963 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m19.txt v(rf_out)
alter @vrf[sin] = [ 0 0.10024 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m16.txt v(rf_out)
alter @vrf[sin] = [ 0 0.14159 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m13.txt v(rf_out)
alter @vrf[sin] = [ 0 0.2 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m10.txt v(rf_out)
alter @vrf[sin] = [ 0 0.28251 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m7.txt v(rf_out)
alter @vrf[sin] = [ 0 0.39905 2.45e9 ]
tran 20p 40n 0 20p
wrdata comp_m4.txt v(rf_out)
.endc
.end
