NEEDA stab: Rollett K and |Delta|
.include benches/needa_fixture.inc
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd_s 0 0
Vtest test_s 0 0
Vg1 g1_s 0 {vdd}
Vg0 g0_s 0 {vdd}
Vvt vtune_s 0 {vdd}
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
* ports on RF_IN and RF_OUT, 50 ohm
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.include benches/core_replicas.inc
.control
set num_threads=1
let Rbase = 50
op
set vddval = $&v(vdd)
* AI headroom at VTUNE = VDD, where x sits highest
let hr_ai1 = v(vdd) - v(xdut.xana.xlna.xai1_x) - @m.xmrai1.msky130_fd_pr__pfet_01v8[vdsat]
let hr_ai2 = v(vdd) - v(xdut.xana.xcore.xai2_x) - @m.xmrai2.msky130_fd_pr__pfet_01v8[vdsat]
echo "hr_ai1_vtmax_v = $&hr_ai1"
echo "hr_ai2_vtmax_v = $&hr_ai2"
* VTUNE = VDD, codes 3, 2, 1, 0, swept to 30 GHz (the rows judge 0.1 to 10 GHz)
sp dec 40 1e8 3e10
wrs2p stab_c3_vt1.s2p
alter vg0 dc=0
sp dec 40 1e8 3e10
wrs2p stab_c2_vt1.s2p
alter vg1 dc=0
alter vg0 dc=$vddval
sp dec 40 1e8 3e10
wrs2p stab_c1_vt1.s2p
alter vg0 dc=0
sp dec 40 1e8 3e10
wrs2p stab_c0_vt1.s2p
* VTUNE = 0 V, codes 0, 1, 2, 3
alter vvt dc=0
sp dec 40 1e8 3e10
wrs2p stab_c0_vt0.s2p
alter vg0 dc=$vddval
sp dec 40 1e8 3e10
wrs2p stab_c1_vt0.s2p
alter vg0 dc=0
alter vg1 dc=$vddval
sp dec 40 1e8 3e10
wrs2p stab_c2_vt0.s2p
alter vg0 dc=$vddval
sp dec 40 1e8 3e10
wrs2p stab_c3_vt0.s2p
.endc
.end
