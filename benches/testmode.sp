NEEDA testmode: one run of the datasheet's tester procedure, stepping G through codes 0 to 3
* The tester: a DC-blocked 50-ohm source (R6), a 50-ohm load, ATEST into 1 Mohm || 10 pF, and a stated
* contact resistance of 0.2 ohm in each of the VDD and VSS paths (bond wire, package and probe), so the
* chip's ground moves against the tester's ground as the code changes the supply current.
* Procedure (datasheet): PD pulse; TEST high (the mux reads RF_IN); tone off, R_off; tone on at -25 dBm,
* R_in; TEST low then high (the mux reads the output tap); R_out at codes 0, 1, 2, 3. The code is held at 0
* through R_off, R_in and R_out0, so those three readings share one supply current and ground drop.
*   0-100 ns PD high | 100 ns PD falls | 1.0 us TEST rises | R_off 1.40-1.60 us | 1.60 us tone on |
*   R_in 2.00-2.20 us | 2.20 us TEST falls, 2.30 us rises | R_out0 2.70-2.90 | 2.90 code 1 |
*   R_out1 3.30-3.50 | 3.50 code 2 | R_out2 3.90-4.10 | 4.10 code 3 | R_out3 4.50-4.70 us |
*   4.70 us tone off | path b's RF-off reading 5.10-5.30 us (printed, not part of the procedure)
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
Vtest test_s 0 pwl(0 0 1u 0 1.0002u {vdd} 2.2u {vdd} 2.2002u 0 2.3u 0 2.3002u {vdd})
Vg0 g0_s 0 pwl(0 0 2.9u 0 2.9002u {vdd} 3.5u {vdd} 3.5002u 0 4.1u 0 4.1002u {vdd})
Vg1 g1_s 0 pwl(0 0 3.5u 0 3.5002u {vdd})
Vvt vtune_s 0 {vdd/2}
* tone gate: off until 1.6 us, on (1 ns ramp) until 4.7 us
Vgate gate 0 pwl(0 0 1.6u 0 1.601u 1 4.7u 1 4.701u 0)
Brf src 0 v = v(gate)*35.57m*sin(2*pi*2.45e9*time)
Rsrc src sb 50
Cblk sb rf_in 100p
Rload rf_out 0 50
.control
set num_threads=1
save v(atest) v(rf_in) v(rf_out)
tran 20p 5.3u 0 20p
wrdata testmode.txt v(atest) v(rf_in) v(rf_out)
meas tran r_off_b avg v(atest) from=5.1u to=5.3u
let r_off_b_mv = r_off_b*1000
echo "r_off_b_mv = $&r_off_b_mv"
.endc
.end
