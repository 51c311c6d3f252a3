#!/bin/sh
# Builds the transistor netlist of needa_ctrl for the whole-circuit ngspice runs:
#   rtl/needa_ctrl.sv -> Yosys (logic/synth.tcl, sky130_fd_sc_hd tt) -> build/ctrl/needa_ctrl.{v,json}
#   -> logic/yosys2spice.py -> build/ctrl/needa_ctrl.spice (kit cell subcircuits copied in)
# Run from the project root. Generated files only; none is committed.
set -eu

kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ports="pd test g1 g0 en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_out sel_out_b"

mkdir -p build/ctrl
# Yosys's abc needs a writable TMPDIR that it can clean up; /tmp is one.
TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c logic/synth.tcl
python3 logic/yosys2spice.py build/ctrl/needa_ctrl.json "$kit" build/ctrl/needa_ctrl.spice \
    --top needa_ctrl --ports "$ports" --supplies "vdd vss"
