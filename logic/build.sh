#!/bin/sh
# Builds the transistor netlist of needa_ctrl for the whole-circuit ngspice runs:
#   rtl/needa_ctrl.sv -> the stock flow's synthesis step (flow/config.mk, as the routed logic)
#   -> build/ctrl/needa_ctrl.{v,json} -> logic/yosys2spice.py (kit cell subcircuits copied in)
#   -> layout/merge_fingers.py -> build/ctrl/needa_ctrl.spice
# Run from the project root. Generated files only; none is committed.
set -eu

root=$(pwd)
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ports="pd test g1 g0 hold en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_out sel_out_b run_b"
work="$root/build/ctrl/orfs"

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "build: no stock flow at FLOW_HOME" >&2; exit 2; }

# Synthesise with the flow's own step, from a clean work area
rm -rf "$work"
mkdir -p "$work"
echo "build: synthesis (stock flow, log $work/synth.log)"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 synth >"$work/synth.log" 2>&1 || {
    tail -n 30 "$work/synth.log" >&2
    echo "build: the synthesis failed" >&2
    exit 1
}
cp "$work/results/sky130hd/needa_ctrl/base/1_2_yosys.v" build/ctrl/needa_ctrl.v

# Read the netlist back for the converter, with the cells as black boxes
yosys -q -l build/ctrl/synth.log -p "read_liberty -lib $lib; read_verilog build/ctrl/needa_ctrl.v;
    hierarchy -check -top needa_ctrl; check -assert -noinit;
    tee -o build/ctrl/needa_ctrl.stat stat -liberty $lib; write_json build/ctrl/needa_ctrl.json"
python3 logic/yosys2spice.py build/ctrl/needa_ctrl.json "$kit" build/ctrl/needa_ctrl_cells.spice \
    --top needa_ctrl --ports "$ports" --supplies "vdd vss"

# Merge each cell's parallel fingers into one device: a quarter less simulation time in every
# whole-circuit transient, RF_OUT within 0.2 mV of the unmerged cells (wake deck at tt, 400 ns)
python3 layout/merge_fingers.py --no-junctions build/ctrl/needa_ctrl_cells.spice build/ctrl/needa_ctrl.spice
