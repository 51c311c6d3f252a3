#!/bin/sh
# Logic bench of needa_ctrl
#
#   sh logic/logic_bench.sh          all three parts below, one "failures = N" for the lot
#   sh logic/logic_bench.sh rtl      the self-checking Icarus bench tb/needa_ctrl_tb.sv on the RTL
#   sh logic/logic_bench.sh gates    the same bench on the mapped netlist build/ctrl/needa_ctrl.v
#   sh logic/logic_bench.sh proof    the amplify-mode netlist against the full one, with ALC and
#                                    CLK low, in Yosys (a proof that fails counts one failure)
#
# The gates and the proof read build/ctrl (logic/build.sh). Exits non-zero when a part can't run
# or can't decide: a missing tool or file, a compile error, a crash, no or several result lines.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/ctrl/tb. Run from the project root.
set -eu

out=${SIGNOFF_DIR:-build/ctrl/tb}
mkdir -p "$out"
out=$(cd "$out" && pwd)
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# Run the Icarus bench on one view and print its failure count
bench() {
    view=$1
    log="$out/needa_ctrl_tb_$view.log"
    # The RTL instantiates the kit's clock gate, latch and strobe gate: both views take the
    # kit's cell models
    models="-DFUNCTIONAL -DUNIT_DELAY=#0.1 $cells/primitives.v $cells/sky130_fd_sc_hd.v"
    case $view in
    rtl) dut="$models rtl/needa_ctrl.sv" ;;
    gates)
        [ -f build/ctrl/needa_ctrl.v ] || fail "no build/ctrl/needa_ctrl.v (run logic/build.sh)"
        dut="-DGATES $models build/ctrl/needa_ctrl.v"
        ;;
    esac
    echo "logic_bench: $view" >&2
    # shellcheck disable=SC2086  # $dut holds several words on purpose
    iverilog -g2012 -o "$out/needa_ctrl_tb_$view.vvp" tb/needa_ctrl_tb.sv $dut ||
        fail "the $view bench does not compile"
    vvp -n "$out/needa_ctrl_tb_$view.vvp" >"$log" 2>&1 || { cat "$log" >&2; fail "the $view simulation failed"; }
    grep '^FAIL' "$log" | sed "s/^/$view: /" >&2 || true
    n=$(grep -c '^failures = [0-9][0-9]*$' "$log" || true)
    [ "$n" = 1 ] || { cat "$log" >&2; fail "expected one 'failures = N' line in the $view bench, found $n"; }
    sed -n 's/^failures = //p' "$log"
}

# Prove the amplify-mode netlist equal to the full one with ALC and CLK held low, and print 0 or 1
proof() {
    for f in build/ctrl/needa_ctrl.json build/ctrl/needa_ctrl_amp.json; do
        [ -f "$f" ] || fail "no $f (run logic/build.sh)"
    done
    echo "logic_bench: proof of needa_ctrl_amp (ALC = CLK = 0)" >&2
    # Wrap each netlist with ALC and CLK tied low; the other ports pass through by name
    python3 - "$out/amp_wrappers.v" <<'EOF'
import json, sys
ports = json.load(open("build/ctrl/needa_ctrl.json"))["modules"]["needa_ctrl"]["ports"]
outer = [p for p in ports if p not in ("alc", "clk")]
decl = ", ".join(f"{'input' if ports[p]['direction'] == 'input' else 'output'} {p}" for p in outer)
conns = ", ".join([f".{p}({p})" for p in outer] + [".alc(1'b0)", ".clk(1'b0)"])
with open(sys.argv[1], "w") as f:
    for wrapper, core in (("gold", "needa_ctrl"), ("gate", "needa_ctrl_amp")):
        f.write(f"module {wrapper}({decl});\n  {core} u({conns});\nendmodule\n")
EOF
    # Cells from their Liberty functions; the clock gate, which Liberty gives as a statetable,
    # from logic/kit_clock_gate.v. Clocks, latches and asynchronous clears become logic sampled on
    # one global step (clk2fflogic), and a miter of the two is proven by induction
    rc=0
    yosys -q -l "$out/amp_proof.log" -p "
        read_json build/ctrl/needa_ctrl.json; delete =A:blackbox;
        read_json build/ctrl/needa_ctrl_amp.json; delete =A:blackbox;
        read_liberty -ignore_miss_func $lib; read_verilog -overwrite logic/kit_clock_gate.v;
        read_verilog $out/amp_wrappers.v; setattr -mod -unset top needa_ctrl needa_ctrl_amp;
        hierarchy -check; proc; flatten; opt_clean; clk2fflogic; opt -keepdc;
        miter -equiv -flatten -make_assert gold gate miter; hierarchy -top miter;
        sat -verify -tempinduct -prove-asserts -set-init-zero -seq 1 -maxsteps 20" \
        >/dev/null 2>&1 || rc=$?
    if [ "$rc" = 0 ] && grep -q 'Induction step proven: SUCCESS' "$out/amp_proof.log"; then
        echo "logic_bench: proof: $(grep -c 'Induction step proven' "$out/amp_proof.log") induction, proven" >&2
        echo 0
    elif grep -q 'proof did fail' "$out/amp_proof.log"; then
        grep -A30 'failed' "$out/amp_proof.log" | head -40 >&2
        echo "FAIL proof: needa_ctrl_amp differs from needa_ctrl with ALC and CLK low" >&2
        echo 1
    else
        tail -n 20 "$out/amp_proof.log" >&2
        fail "the proof did not run or decided nothing"
    fi
}

for tool in iverilog vvp yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

case "${1:-all}" in
rtl | gates) total=$(bench "$1") ;;
proof) total=$(proof) ;;
all)
    rtl=$(bench rtl)
    gates=$(bench gates)
    amp=$(proof)
    echo "logic_bench: rtl $rtl, gates $gates, proof $amp" >&2
    total=$((rtl + gates + amp))
    ;;
*)
    echo "logic_bench: unknown part '$1' (rtl, gates, proof or none for all)" >&2
    exit 2
    ;;
esac
echo "failures = $total"
