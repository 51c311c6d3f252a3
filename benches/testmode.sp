NEEDA testmode: one run of the datasheet's tester procedure, stepping G through codes 0 to 3
* The tester: a DC-blocked 50-ohm source (R6), a 50-ohm load, ATEST into 1 Mohm || 10 pF, and a stated
* contact resistance of 0.2 ohm in each of the VDD and VSS paths (bond wire, package and probe), so the
* chip's ground moves against the tester's ground as the code changes the supply current.
* Procedure (datasheet): PD pulse; TEST high (the mux reads RF_IN); tone off, R_off; tone on at tone_dbm
* (-25 dBm unless a row sets it), R_in; TEST low then high (the mux reads the output tap); R_out at codes
* 0, 1, 2, 3. The code is held at 0 through R_off, R_in and R_out0, so those three readings share one
* supply current and ground drop. Each reading is a 100 ns mean taken 600 ns after TEST first rises
* (the read-out slews the meter's 10 pF from 0 V: within 0.1 mV in 0.5 us at ss_cold, block bench
* det_en), 250 ns after the tone starts, 400 ns after TEST rises again (TEST is low for 50 ns, which
* leaves the detector biased; only the mux moves) and 400 ns after a code step:
*   0-100 ns PD high | 100 ns PD falls | 0.15 us TEST rises | R_off 0.75-0.85 us | 0.85 us tone on |
*   R_in 1.10-1.20 us | 1.20 us TEST falls, 1.25 us rises | R_out0 1.65-1.75 | 1.75 code 1 |
*   R_out1 2.15-2.25 | 2.25 code 2 | R_out2 2.65-2.75 | 2.75 code 3 | R_out3 3.15-3.25 us |
*   3.25 us tone off | path b's RF-off reading 3.50-3.60 us (printed, not part of the procedure)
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
Vtest test_s 0 pwl(0 0 0.15u 0 0.1502u {vdd} 1.2u {vdd} 1.2002u 0 1.25u 0 1.2502u {vdd})
Vg0 g0_s 0 pwl(0 0 1.75u 0 1.7502u {vdd} 2.25u {vdd} 2.2502u 0 2.75u 0 2.7502u {vdd})
Vg1 g1_s 0 pwl(0 0 2.25u 0 2.2502u {vdd})
Vvt vtune_s 0 {vdd/2}
* the tone: tone_dbm available from the 50-ohm source (EMF amplitude 2 sqrt(2 R P), 35.57 mV at -25 dBm);
* gated off until 0.85 us, on (1 ns ramp) until 3.25 us
.param tone_dbm=-25
.param tone_lvl={tone_dbm}
.param tone_emf={2*sqrt(2*50*pow(10, (tone_lvl - 30)/10))}
Vgate gate 0 pwl(0 0 0.85u 0 0.851u 1 3.25u 1 3.251u 0)
Brf src 0 v = v(gate)*{tone_emf}*sin(2*pi*2.45e9*time)
Rsrc src sb 50
Cblk sb rf_in 100p
Rload rf_out 0 50
.control
set num_threads=1
save v(atest) v(rf_in) v(rf_out)
tran 20p 3.6u 0 20p
wrdata testmode.txt v(atest) v(rf_in) v(rf_out)
meas tran r_off_b avg v(atest) from=3.5u to=3.6u
let r_off_b_mv = r_off_b*1000
echo "r_off_b_mv = $&r_off_b_mv"
.endc
.end
