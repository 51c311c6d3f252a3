NEEDA sparam: S-parameters and headroom
.include benches/needa_fixture.inc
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
* ports at 0 V DC, as a DC-coupled tester port
V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.include benches/core_replicas.inc
.control
set num_threads=1
op
set vddval = $&v(vdd)
* headroom at code 3: VDD - n1 - V_dsat of M3
let hr_m3 = v(vdd) - v(xdut.xana.n1) - @m.xmrm3.msky130_fd_pr__pfet_01v8[vdsat]
* VDD - x - V_dsat of each AI's PMOS source
let hr_ai1 = v(vdd) - v(xdut.xana.xlna.xai1_x) - @m.xmrai1.msky130_fd_pr__pfet_01v8[vdsat]
let hr_ai2 = v(vdd) - v(xdut.xana.xcore.xai2_x) - @m.xmrai2.msky130_fd_pr__pfet_01v8[vdsat]
* n3 - V_dsat of the output fingers - 0.224 V, the -3 dBm swing into 50 ohm
let hr_n3 = v(xdut.xana.n3) - @m.xmrn3.msky130_fd_pr__nfet_01v8[vdsat] - 0.224
echo "hr_m3_v = $&hr_m3"
echo "hr_ai1_v = $&hr_ai1"
echo "hr_ai2_v = $&hr_ai2"
echo "hr_n3_v = $&hr_n3"
* codes 3, 2, 1, 0; wrs2p writes nothing without Rbase
sp lin 21 2.4e9 2.5e9
let Rbase = 50
wrs2p sparam_code3.s2p
alter vg0 dc=0
op
sp lin 21 2.4e9 2.5e9
let Rbase = 50
wrs2p sparam_code2.s2p
alter vg1 dc=0
alter vg0 dc=$vddval
op
sp lin 21 2.4e9 2.5e9
let Rbase = 50
wrs2p sparam_code1.s2p
alter vg0 dc=0
op
sp lin 21 2.4e9 2.5e9
let Rbase = 50
wrs2p sparam_code0.s2p
.endc
.end
