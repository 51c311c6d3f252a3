#!/bin/sh
# Builds the transistor netlists of needa_ctrl for the whole-circuit ngspice runs:
#   rtl/needa_ctrl.sv -> the stock flow's synthesis step (flow/config.mk, as the routed logic)
#   -> build/ctrl/needa_ctrl.{v,json} -> logic/yosys2spice.py (kit cell subcircuits copied in)
#   -> layout/merge_fingers.py -> build/ctrl/needa_ctrl.spice
# and the amplify-mode copy with ALC and CLK low, logic/amp_netlist.py -> build/ctrl/needa_ctrl_amp.spice
# (subcircuit needa_ctrl_amp, the same ports). Prints each one's cells and transistors.
# Run from the project root. Generated files only; none is committed.
set -eu

root=$(pwd)
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ports="pd test g1 g0 hold alc clk dec en en_b en_g0 en_g0_b en_g1 en_g1_b det_en det_en_b sel_a sel_out run_b
    cmp_en cmp_en_b az flr strobe"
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

# Count the transistors of a netlist's top subcircuit, fingers merged: the whole-circuit
# transients' cost
count() {
    awk '/^\.subckt/ { cur = $2; if (top == "") top = $2; next }
        /^\.ends/ { cur = ""; next }
        cur != "" && cur != top && /^X/ && /sky130_fd_pr__/ { dev[cur]++ }
        cur == top && /^x/ { inst[$NF]++; cells++; if ($NF ~ /__(df|dl|sdf|edf)/ && $NF !~ /__dlclkp/) seq++ }
        END { for (c in inst) t += inst[c] * dev[c]
              printf "build: %s: %d cells (%d flops and latches), %d transistors\n", top, cells, seq, t }' "$1"
}
count build/ctrl/needa_ctrl.spice

# The amplify-mode copy, for the benches that hold ALC and CLK low throughout: every cell that
# those two hold constant taken out and its nets tied (logic_bench.sh proves it equivalent)
python3 logic/amp_netlist.py build/ctrl/needa_ctrl.json "$lib" build/ctrl/needa_ctrl_amp.json \
    --top needa_ctrl --fix "alc=0 clk=0" --name needa_ctrl_amp
python3 logic/yosys2spice.py build/ctrl/needa_ctrl_amp.json "$kit" build/ctrl/needa_ctrl_amp_cells.spice \
    --top needa_ctrl_amp --ports "$ports" --supplies "vdd vss"
python3 layout/merge_fingers.py --no-junctions build/ctrl/needa_ctrl_amp_cells.spice build/ctrl/needa_ctrl_amp.spice
count build/ctrl/needa_ctrl_amp.spice
