* Tester fixture

* The deck drives vdd, vss, pd_s, test_s, g1_s, g0_s (200 ps edges) and vtune_s, and terminates the RF
* pins. vss is the chip's ground, which a deck may lift from the tester's ground 0 by a contact.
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
