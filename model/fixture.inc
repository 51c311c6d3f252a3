* NEEDA model fixture
* The tester's side of benches/needa_fixture.inc around the Verilog-A model: the same 100-ohm digital
* pins and 10-kohm VTUNE. The model has no ATEST pin, so the meter is left out. The deck defines the
* drivers (pd_s, g1_s, g0_s, vtune_s, vdd, vss), the RF terminations and the instance Xdut of needa.
Rpd pd_s pd 100
Rg1 g1_s g1 100
Rg0 g0_s g0 100
Rvt vtune_s vtune 10k
