NEEDA level: one level-mode search against LVL from the datasheet
.include benches/needa_fixture.inc
* the top with its full logic: the search runs on CLK
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa
Vdd vdd 0 {vdd}
Vss vss 0 0
* amplifying from the start at code 0 (PD, TEST, G1, G0 low), so no wake-up is simulated
Vpd pd_s 0 0
Vtest test_s 0 0
Vg1 g1_s 0 0
Vg0 g0_s 0 0
Vvt vtune_s 0 {vdd/2}
* the radio's 16 MHz clock from 10 ns, every edge on the 20 ps print step
Vclk clk_s 0 pulse(0 {vdd} 10n 200p 200p 31.1n 62.5n)
* ALC rises at t_alc and holds: 100 ns is 35 ns before a CLK rising edge; 136 ns, 0.9 ns after
* the edge at 135.1 ns, is the latest phase (the synchroniser takes it a clock later)
.param t_alc=100n
Valc alc_s 0 pwl(0 0 {t_alc} 0 {t_alc+0.2n} {vdd})

* the case: LVL and the tone from the datasheet's level table ("Level mode")
*   case 0  bottom      LVL 10 mV   -25 dBm
*   case 1  middle      LVL 50 mV   -25 dBm
*   case 2  top         LVL 200 mV  -18 dBm
*   case 3  no carrier  LVL 50 mV   off
.param case=0
.param lvl_v={case == 0 ? 10m : (case == 2 ? 200m : 50m)}
.param tone_dbm={case == 2 ? -18 : -25}
.param tone_on={case == 3 ? 0 : 1}
Vlvl lvl_s 0 {lvl_v}

* tone: EMF 2 sqrt(2 R P) from 50 ohm, on from the start
.param tone_emf={tone_on*2*sqrt(2*50*pow(10, (tone_dbm - 30)/10))}
Vrf src 0 dc 0 sin(0 {tone_emf} 2.45e9)
Rsrc src rf_in 50
Rload rf_out 0 50

* step ceiling: 50 ps for the output tone's fit (8 points a period); 1 ns with no carrier
.csparam tmax={case == 3 ? 1n : 50p}
* the run ends 1.6 us after ALC rises (1.7 us with ALC at 100 ns)
.csparam tstop={t_alc + 1.6u}
.control
set num_threads=1
save v(alc) v(xdut.strobe) v(xdut.az) v(xdut.flr) v(xdut.xana.ro) v(xdut.en_g1) v(xdut.en_g0) v(xdut.det_en) v(lvl) v(rf_out) v(xdut.xana.xcmp.vflr)
tran 20p $&tstop 0 $&tmax
wrdata level.txt v(alc) v(xdut.strobe) v(xdut.az) v(xdut.flr) v(xdut.xana.ro) v(xdut.en_g1) v(xdut.en_g0) v(xdut.det_en) v(lvl) v(rf_out) v(xdut.xana.xcmp.vflr)
.endc
.end
