#!/bin/sh
# Logic bench of needa_ctrl: the self-checking Icarus bench tb/needa_ctrl_tb.sv around the RTL,
# reset test included. Prints "failures = N" and exits non-zero when the simulation can't run
# (missing tool, compile error, crash, no or several result lines).
#
#   sh logic/logic_bench.sh            RTL (rtl/needa_ctrl.sv)
#   sh logic/logic_bench.sh gates      the Yosys-mapped netlist build/ctrl/needa_ctrl.v with the
#                                      kit's functional cell models (make it with logic/build.sh)
#
# Works in $SIGNOFF_DIR when signoff runs it, else in build/ctrl/tb. Run from the project root.
set -eu

out=${SIGNOFF_DIR:-build/ctrl/tb}
mkdir -p "$out"
log="$out/needa_ctrl_tb.log"

case "${1:-rtl}" in
rtl)
    dut="rtl/needa_ctrl.sv"
    ;;
gates)
    cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    dut="-DFUNCTIONAL -DUNIT_DELAY=#0.1 $cells/primitives.v $cells/sky130_fd_sc_hd.v build/ctrl/needa_ctrl.v"
    ;;
*)
    echo "logic_bench: unknown view '$1' (rtl or gates)" >&2
    exit 2
    ;;
esac

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic_bench: $tool not found" >&2; exit 2; }
done

# shellcheck disable=SC2086  # $dut holds several words on purpose
iverilog -g2012 -o "$out/needa_ctrl_tb.vvp" tb/needa_ctrl_tb.sv $dut
vvp -n "$out/needa_ctrl_tb.vvp" >"$log" 2>&1 || {
    cat "$log" >&2
    echo "logic_bench: the simulation failed" >&2
    exit 1
}

# The bench's own FAIL lines go to stderr for the reader; the figure goes to stdout once.
grep '^FAIL' "$log" >&2 || true
n=$(grep -c '^failures = [0-9][0-9]*$' "$log" || true)
if [ "$n" != 1 ]; then
    cat "$log" >&2
    echo "logic_bench: expected one 'failures = N' line, found $n" >&2
    exit 1
fi
grep '^failures = ' "$log"
