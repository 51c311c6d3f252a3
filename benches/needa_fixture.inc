* Tester fixture

* The deck instantiates the top as Xdut on the nodes below (needa, or needa_amp where it holds ALC
* and CLK low), drives vdd, vss, pd_s, test_s, g1_s, g0_s, alc_s, clk_s (200 ps edges), vtune_s and
* lvl_s, and terminates the RF pins. vss is the chip's ground, which a deck may lift from the
* tester's ground 0 by a contact.
.include cells/needa.spice
* simulator: 1 Pohm from every node to ground. With the level mode's comparator and logic idle, a
* mismatch sample of testmode at ss_cold took about 40 Newton iterations a time step and over 30
* minutes; with it, 3 and 90 s (failure note 84). It draws 1.7 fA at VDD, and testmode's figures at
* ss_cold are the same to 5 digits with and without it
.option rshunt=1e15
* digital pins through 100 ohm
Rpd pd_s pd 100
Rtest test_s test 100
Rg1 g1_s g1 100
Rg0 g0_s g0 100
Ralc alc_s alc 100
Rclk clk_s clk 100
* VTUNE through 10 kohm
Rvt vtune_s vtune 10k
* LVL through 10 kohm, like VTUNE
Rlvl lvl_s lvl 10k
* ATEST into a tester's meter: 1 Mohm in parallel with 10 pF
Rmeter atest 0 1meg
Cmeter atest 0 10p
