NEEDA testmode: the tester procedure
* The tester: a DC-blocked 50-ohm source, a 50-ohm load, ATEST into 1 Mohm || 10 pF
.include benches/needa_fixture.inc
* 0.2 ohm contacts in VDD and VSS, so the chip's ground moves with the code's supply current.
* `--at rcontact=1m` shows how much of the error is theirs
.param rcontact=0.2
Vsup vsup 0 {vdd}
Rcvdd vsup vdd {rcontact}
Rcvss vss 0 {rcontact}
* the datasheet's procedure, each reading a 100 ns mean:
*   0.1 us PD falls | 0.15 us TEST rises | R_off 0.75-0.85 us | 0.85 us tone on | R_in 1.10-1.20 us |
*   1.20 us TEST falls, 1.25 us rises | R_out0 1.55-1.65 | 1.65 code 1 | R_out1 1.95-2.05 | 2.05 code 2 |
*   R_out2 2.35-2.45 | 2.45 code 3 | R_out3 2.75-2.85 us | end 2.86 us
* R_off waits 600 ns after TEST rises, since the read-out slews the meter's 10 pF from 0 V. TEST is low
* for 50 ns only, which leaves the detector biased. TEST's return and each code step wait 300 ns: the
* gain groups' gate lines settle through 2.5 kohm (5 kohm when 250 ns left one of six ss_cold samples
* 2.7 dB off). Code 0 holds through R_off, R_in and R_out0, so the three share one supply current and
* ground drop
Vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
Vtest test_s 0 pwl(0 0 0.15u 0 0.1502u {vdd} 1.2u {vdd} 1.2002u 0 1.25u 0 1.2502u {vdd})
Vg0 g0_s 0 pwl(0 0 1.65u 0 1.6502u {vdd} 2.05u {vdd} 2.0502u 0 2.45u 0 2.4502u {vdd})
Vg1 g1_s 0 pwl(0 0 2.05u 0 2.0502u {vdd})
Vvt vtune_s 0 {vdd/2}
* no search: ALC, CLK and LVL held low, so the top with the logic specialised to ALC low
Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp
Valc alc_s 0 0
Vclk clk_s 0 0
Vlvl lvl_s 0 0
* tone: tone_dbm available, EMF 2 sqrt(2 R P) (35.57 mV at -25 dBm), on from 0.85 to 2.85 us
.param tone_dbm=-25
.param tone_lvl={tone_dbm}
.param tone_emf={2*sqrt(2*50*pow(10, (tone_lvl - 30)/10))}
Vgate gate 0 pwl(0 0 0.85u 0 0.851u 1 2.85u 1 2.851u 0)
Brf src 0 v = v(gate)*{tone_emf}*sin(2*pi*2.45e9*time)
Rsrc src sb 50
Cblk sb rf_in 100p
Rload rf_out 0 50
.control
set num_threads=1
save v(atest) v(rf_in) v(rf_out)
* step at most 50 ps (8.2 a period, the tone fit's least): err figures within 0.03 dB of 30 ps at tt and
* ff_cold, in a quarter less time (copies of the run decks, doc/failures.md 46, 47, 50)
tran 20p 2.86u 0 50p
wrdata testmode.txt v(atest) v(rf_in) v(rf_out)
.endc
.end
