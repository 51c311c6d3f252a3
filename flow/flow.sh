#!/bin/sh
# needa_ctrl through the stock OpenROAD flow
#   sh flow/flow.sh    from the project root; works in $SIGNOFF_DIR, else build/flow
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at FLOW_HOME"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
orfs="make -C $out -f $FLOW_HOME/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$out NUM_CORES=2"

# Take each corner's Liberty from flow/config.mk
corner_lib() {
    $orfs -s "print-$1_LIB_FILES" | sed -n "s/^$1_LIB_FILES: //p"
}
slow_lib=$(corner_lib SLOW)
fast_lib=$(corner_lib FAST)
for lib in "$slow_lib" "$fast_lib"; do
    [ -f "$lib" ] || fail "no Liberty file '$lib' for a corner of flow/config.mk"
done

# Run the flow from a clean work area
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
echo "flow: stock flow to a routed GDS (log $out/flow.log)" >&2
start=$(date +%s)
$orfs >"$out/flow.log" 2>&1 || { tail -n 30 "$out/flow.log" >&2; fail "the flow failed"; }
echo "flow: KLayout DRC of the GDS" >&2
$orfs drc >"$out/drc.log" 2>&1 || { tail -n 30 "$out/drc.log" >&2; fail "the DRC failed"; }
echo "flow: flow and DRC took $(( $(date +%s) - start )) s" >&2

results="$out/results/sky130hd/needa_ctrl/base"

# Check antennas and unrouted nets
echo "flow: routing checks" >&2
ODB="$results/6_final.odb" openroad -no_init -exit "$root/flow/routing.tcl" >"$out/routing.log" 2>&1 ||
    { cat "$out/routing.log" >&2; fail "the routing checks failed"; }

# Time each corner alone
for corner in slow fast; do
    echo "flow: timing at the $corner corner" >&2
    if [ "$corner" = slow ]; then lib=$slow_lib; else lib=$fast_lib; fi
    CORNER=$corner LIB=$lib ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
        SDC="$root/flow/needa_ctrl.sdc" openroad -no_init -exit "$root/flow/timing.tcl" \
        >"$out/timing_$corner.log" 2>&1 || { cat "$out/timing_$corner.log" >&2; fail "the timing at $corner failed"; }
done

# Print the figures: worst slacks over both corners, and the router's, KLayout's, antenna and
# unrouted-net violations
python3 "$root/flow/figures.py" "$out" || fail "the figures can't be read"
echo "flow: done in $(( $(date +%s) - start )) s" >&2
