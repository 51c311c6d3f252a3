# Maps rtl/needa_ctrl.sv to sky130_fd_sc_hd cells (typical Liberty) for the whole-circuit
# ngspice runs. Run from the project root through logic/build.sh:
#   TMPDIR=/tmp yosys -q -c logic/synth.tcl
# Writes build/ctrl/needa_ctrl.v (for the gate-level Icarus bench) and build/ctrl/needa_ctrl.json
# (for logic/yosys2spice.py).
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl

# Cells left out of the mapping:
# - every size below _2: each cell of this block drives an output that is an analog enable
#   line of about 0.5 pF, or the flop's clock; a _1 inverter (about 2 kohm up) would take
#   about 2.5 ns per edge there, a _2 half of that;
# - the kit's low-power, probe and special-purpose cells, as the OpenROAD sky130hd platform does.
set dont_use {
    *_0 *_1 *_lp *_lp2
    *lpflow* *probe* *clkdlybuf* *dlygate* *dlymetal*
    *conb* *tap* *fill* *decap* *diode*
}
set dont_use_args {}
foreach c $dont_use { lappend dont_use_args -dont_use sky130_fd_sc_hd__$c }

# The cells as black boxes with their pin directions, for the checks below.
read_liberty -lib $lib
read_slang rtl/needa_ctrl.sv --top needa_ctrl
hierarchy -check -top needa_ctrl
synth -top needa_ctrl -flatten
dfflibmap -liberty $lib {*}$dont_use_args
abc -liberty $lib {*}$dont_use_args
opt_clean -purge
# An output that only repeats an input (en_b = pd) or another output gets a buffer of its own,
# so that every port of the subcircuit is a net of its own.
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert -noinit
tee -o $out/needa_ctrl.stat stat -liberty $lib
write_verilog -noattr $out/needa_ctrl.v
write_json $out/needa_ctrl.json
