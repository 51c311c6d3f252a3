* NEEDA model fixture
* The tester's side of benches/needa_fixture.inc around the Verilog-A model: the same 100-ohm digital
* pins (ALC and CLK too), 10-kohm VTUNE and LVL, and the meter on ATEST, which the model leaves
* undriven. The deck defines the drivers (pd_s, g1_s, g0_s, test_s, alc_s, clk_s, vtune_s, lvl_s, vdd,
* vss), the RF terminations and the instance Nneeda of needa.
Rpd pd_s pd 100
Rg1 g1_s g1 100
Rg0 g0_s g0 100
Rtest test_s test 100
Ralc alc_s alc 100
Rclk clk_s clk 100
Rvt vtune_s vtune 10k
Rlvl lvl_s lvl 10k
Rmeter atest 0 1meg
Cmeter atest 0 10p
