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
* the radio's 16 MHz clock runs through power-down (review L1), so the top with its full logic; ALC
* and LVL low. Every CLK edge on the 20 ps print step
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa
Valc alc_s 0 0
Vclk clk_s 0 pulse(0 {vdd} 10n 200p 200p 31.1n 62.5n)
Vlvl lvl_s 0 0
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
* the same over the last four whole clock periods
meas tran iclk avg i(vdd) from=1.75u to=2u
let idd_clk = -iclk*1e6
echo "idd_4clk_ua = $&idd_clk"
.endc
.end
