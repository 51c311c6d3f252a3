NEEDA testmode: one run of the datasheet's tester procedure, stepping G through codes 0 to 3
* The tester: a DC-blocked 50-ohm source (R6), a 50-ohm load, ATEST into 1 Mohm || 10 pF, and a stated
* contact resistance of 0.2 ohm in each of the VDD and VSS paths (bond wire, package and probe), so the
* chip's ground moves against the tester's ground as the code changes the supply current.
* Procedure (datasheet): PD pulse; TEST high (the mux reads RF_IN); tone off, R_off; tone on at tone_dbm
* (-25 dBm unless a row sets it), R_in; TEST low then high (the mux reads the output tap); R_out at codes
* 0, 1, 2, 3. The code is held at 0 through R_off, R_in and R_out0, so those three readings share one
* supply current and ground drop. Each reading is a 100 ns mean taken 250 ns after the tone starts,
* 400 ns after a code step, 1 us after TEST first rises and 600 ns after it rises again. The detector settles in about
* 150 ns after a step, but from TEST high its output slews the meter's 10 pF and overshoots: at ss_cold
* it settled only 1.1 us after TEST first rose, and 0.45 us after the second rise (an R_off window at
* 0.6 us read 60 mV high there):
*   0-100 ns PD high | 100 ns PD falls | 0.35 us TEST rises | R_off 1.35-1.45 us | 1.45 us tone on |
*   R_in 1.70-1.80 us | 1.80 us TEST falls, 1.85 us rises | R_out0 2.45-2.55 | 2.55 code 1 |
*   R_out1 2.95-3.05 | 3.05 code 2 | R_out2 3.45-3.55 | 3.55 code 3 | R_out3 3.95-4.05 us |
*   4.05 us tone off | path b's RF-off reading 4.30-4.40 us (printed, not part of the procedure)
* (250 ns after a code step read 2.7 dB off in one of six ss_cold samples: the gate lines were still
* settling)
* Writes testmode.txt (time, atest, rf_in, rf_out; atest against the tester's ground);
* measure.testmode prints err_db against the pin-to-pin gain of the same windows, and the readings.
* R2: each path's RF-off reading is printed: r_off_mv (path a, code 0, from measure.testmode) and
* r_off_b_mv (path b, code 3, from this deck).
.include benches/needa_fixture.inc
* contact resistance of each supply path (0.2 ohm; `--at rcontact=1m` shows how much of the error is theirs)
.param rcontact=0.2
Vsup vsup 0 {vdd}
Rcvdd vsup vdd {rcontact}
Rcvss vss 0 {rcontact}
Vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vtest test_s 0 pwl(0 0 0.35u 0 0.3502u {vdd} 1.8u {vdd} 1.8002u 0 1.85u 0 1.8502u {vdd})
Vg0 g0_s 0 pwl(0 0 2.55u 0 2.5502u {vdd} 3.05u {vdd} 3.0502u 0 3.55u 0 3.5502u {vdd})
Vg1 g1_s 0 pwl(0 0 3.05u 0 3.0502u {vdd})
Vvt vtune_s 0 {vdd/2}
* the tone: tone_dbm available from the 50-ohm source (EMF amplitude 2 sqrt(2 R P), 35.57 mV at -25 dBm);
* gated off until 1.45 us, on (1 ns ramp) until 4.05 us
.param tone_dbm=-25
.param tone_lvl={tone_dbm}
.param tone_emf={2*sqrt(2*50*pow(10, (tone_lvl - 30)/10))}
Vgate gate 0 pwl(0 0 1.45u 0 1.451u 1 4.05u 1 4.051u 0)
Brf src 0 v = v(gate)*{tone_emf}*sin(2*pi*2.45e9*time)
Rsrc src sb 50
Cblk sb rf_in 100p
Rload rf_out 0 50
.control
set num_threads=1
save v(atest) v(rf_in) v(rf_out)
tran 20p 4.4u 0 20p
wrdata testmode.txt v(atest) v(rf_in) v(rf_out)
meas tran r_off_b avg v(atest) from=4.3u to=4.4u
let r_off_b_mv = r_off_b*1000
echo "r_off_b_mv = $&r_off_b_mv"
.endc
.end
