* needa_fixture.inc -- the tester's side of every whole-circuit bench (included by the decks)
* The deck defines the ideal drivers: vdd and vss (supply and the chip's ground; a deck may put a contact
* resistance between vss and the tester's ground 0), pd_s, test_s, g1_s, g0_s (digital, 200 ps edges),
* vtune_s, and the RF terminations on rf_in and rf_out. Here: the real source impedances and loads.
.include cells/needa.spice
Xdut rf_in rf_out pd g1 g0 test vtune atest vdd vss needa
* digital pins through 100 ohm
Rpd pd_s pd 100
Rtest test_s test 100
Rg1 g1_s g1 100
Rg0 g0_s g0 100
* VTUNE through 10 kohm
Rvt vtune_s vtune 10k
* ATEST into a tester's meter: 1 Mohm in parallel with 10 pF
Rmeter atest 0 1meg
Cmeter atest 0 10p
