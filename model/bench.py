"""NEEDA model bench

Runs from the project root under signoff (a command bench, once per corner) or by hand with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set. It simulates the
transistors at the corner, fits model/needa.va to them (model/fit.py), simulates the compiled
model in the same fixture and prints the figures as "name = number" lines. Any failed
simulation, missing file or unparsed line exits 1.
"""

import json
import os
import re
import subprocess
import sys
import time

import numpy as np

from measure import compress, envelope, tone
from measure.readers import MeasureError, read_s2p, read_wrdata
from measure.sparam import at, db
from model import fit

F_SWEEP = (2.3e9, 2.6e9, 31)
BAND = (2.40e9, 2.4835e9)
LEVELS_DBM = (-30, -24, -21, -18, -15, -12, -9, -6, -3)
# 15 to 30 ns read op1db within 0.03 dB of 20 to 40 ns (the model runs of .ci/run at 4c730e0, every
# corner). The wake run holds the output ramp (wake-up up to about 190 ns at ss_cold) and 20 settled periods
COMPRESS_WINDOW = (15e-9, 30e-9)
WAKE_EDGE = 20.1e-9
WAKE_STOP = 340e-9
TONE_DBM = -25
MODEL_NODES = ("rf_in", "rf_out", "pd", "g1", "g0", "test", "vtune", "atest", "alc", "clk", "lvl",
               "vdd", "vss")
# the level mode's pins where it is not used: ALC low, CLK still, LVL 0
LEVEL_OFF = ["Vtest test_s 0 0", "Valc alc_s 0 0", "Vclk clk_s 0 0", "Vlvl lvl_s 0 0"]


class BenchError(Exception):
    """A step of the bench that failed."""


def progress(text):
    sys.stdout.write(f"# {text}\n")
    sys.stdout.flush()


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def open_circuit_peak(dbm):
    """Open-circuit peak of a 50-ohm source with this available power."""
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def level_name(dbm):
    return ("m" if dbm < 0 else "p") + f"{abs(dbm):g}".replace(".", "p")


# ---- decks ---------------------------------------------------------------------------------

def transistor_deck(title, drivers, control):
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    return "\n".join([
        f"NEEDA model bench: {title}",
        f".include {header}",
        f".include {netlist}",
        ".include benches/needa_fixture.inc",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vtest test_s 0 0",
        "Vg1 g1_s 0 {vdd}",
        "Vg0 g0_s 0 {vdd}",
        "Vvt vtune_s 0 {vdd/2}",
        "* no search: ALC, CLK and LVL low, the top with the logic specialised to ALC low",
        "Xdut rf_in rf_out pd g1 g0 test vtune atest alc clk lvl vdd vss needa_amp",
        "Valc alc_s 0 0",
        "Vclk clk_s 0 0",
        "Vlvl lvl_s 0 0",
        drivers,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        ""])


SP_PORTS = "\n".join([
    "Vpd pd_s 0 0",
    "V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50",
    "V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"])


def sweep_lines(prefix, code):
    lo, hi, n = F_SWEEP
    return [f"sp lin {n} {lo:g} {hi:g}", "let Rbase = 50", f"wrs2p {prefix}_code{code}.s2p"]


def sp_control(prefix, transistors):
    """Codes 3, 2, 1, 0 at mid-scale VTUNE, then VTUNE at 0 and VDD at code 3."""
    lines = ["op", "set vddval = $&v(vdd)", "let vhalf = v(vdd) / 2", "set vhalfval = $&vhalf"]
    codes = [(3, []), (2, ["alter vg0 dc=0"]),
             (1, ["alter vg1 dc=0", "alter vg0 dc=$vddval"]), (0, ["alter vg0 dc=0"])]
    for code, alters in codes:
        lines += alters
        if transistors:
            lines += ["op", "let idd = -i(vdd)", f'echo "idd_code{code} = $&idd"']
        lines += sweep_lines(prefix, code)
    lines += ["alter vg1 dc=$vddval", "alter vg0 dc=$vddval"]
    for name, value in (("vt0", "0"), ("vtvdd", "$vddval")):
        lines += [f"alter vvt dc={value}", "sp lin 3 2.4e9 2.5e9", "let Rbase = 50",
                  f"wrs2p {prefix}_{name}.s2p"]
    return "\n".join(lines)


def compress_deck():
    src = "\n".join(["Vpd pd_s 0 0", "Vrf src 0 dc 0 sin(0 20m 2.45e9)", "Rsrc src rf_in 50",
                     "Rload rf_out 0 50"])
    lines = ["save v(rf_out)"]
    for dbm in LEVELS_DBM:
        lines += [f"alter @vrf[sin] = [ 0 {open_circuit_peak(dbm):.6g} 2.45e9 ]",
                  f"tran 20p {COMPRESS_WINDOW[1]:g} 0 20p",
                  f"wrdata comp_{level_name(dbm)}.txt v(rf_out)"]
    return transistor_deck("output 1 dB compression at code 3", src, "\n".join(lines))


def wake_deck():
    src = "\n".join([
        f"Vpd pd_s 0 pwl(0 {{vdd}} {WAKE_EDGE - 0.1e-9:g} {{vdd}} {WAKE_EDGE + 0.1e-9:g} 0)",
        f"Vrf src 0 dc 0 sin(0 {open_circuit_peak(TONE_DBM):.6g} 2.45e9)",
        "Rsrc src rf_in 50", "Rload rf_out 0 50"])
    control = "\n".join(["save v(rf_out) i(vdd)", f"tran 20p {WAKE_STOP:g} 0 20p",
                         "wrdata wake.txt v(rf_out) i(vdd)"])
    return transistor_deck("wake-up from PD with a -25 dBm tone, code 3", src, control)


def model_deck(osdi, params, vdd, temp):
    root = os.getcwd()
    return "\n".join([
        "NEEDA model bench: S-parameters of the Verilog-A model",
        f".param vdd={vdd}",
        f".temp {temp}",
        f".include {os.path.join(root, 'model', 'fixture.inc')}",
        ".model needa_model needa",
        fit.instance_line("Nneeda", MODEL_NODES, "needa_model", params).rstrip(),
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Vg1 g1_s 0 {vdd}",
        "Vg0 g0_s 0 {vdd}",
        "Vvt vtune_s 0 {vdd/2}",
        *LEVEL_OFF,
        SP_PORTS,
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        sp_control("md", transistors=False),
        ".endc",
        ".end",
        ""])


# ---- running -------------------------------------------------------------------------------

NG_ERROR = re.compile(r"^\s*(error|fatal)|\berror:|no such|cannot|can't|not found|"
                      r"simulation\(s\) aborted|doAnalyses|singular matrix|timestep too small",
                      re.IGNORECASE)


def run_ngspice(d, name, text, outputs):
    """Write and run one deck in d; fail on a non-zero exit, an error line or a missing output."""
    deck = os.path.join(d, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text)
    for out in outputs:
        path = os.path.join(d, out)
        if os.path.exists(path):
            os.remove(path)
    start = time.time()
    proc = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(d, name + ".log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited {proc.returncode}; see {name}.log")
    bad = [line for line in log.splitlines() if NG_ERROR.search(line)]
    if bad:
        raise BenchError(f"ngspice {name}.sp: {bad[0].strip()[:120]!r}; see {name}.log")
    missing = [o for o in outputs if not os.path.isfile(os.path.join(d, o))]
    if missing:
        raise BenchError(f"ngspice {name}.sp wrote no {', '.join(missing)}; see {name}.log")
    progress(f"{name}: {time.time() - start:.1f} s")
    return log


def echoed(log, name):
    """The value of one 'name = number' line that a deck echoed; exactly one must be there."""
    hits = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} lines '{name} = number' in the log, expected one")
    try:
        value = float(hits[0])
    except ValueError:
        raise BenchError(f"'{name} = {hits[0]}' is not a number")
    if not np.isfinite(value):
        raise BenchError(f"'{name}' is not finite")
    return value


def write_spiceinit(d):
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("set ngbehavior=hsa\nset num_threads=1\n"
                 f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )\n")


def compile_model(d):
    osdi = os.path.abspath(os.path.join(d, "needa.osdi"))
    proc = subprocess.run(["openvaf", os.path.join("model", "needa.va"), "-o", osdi],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed: {(proc.stdout + proc.stderr).strip()[-300:]}")
    return osdi


# ---- measuring -----------------------------------------------------------------------------

def read_sweeps(d, prefix):
    nets = {k: read_s2p(os.path.join(d, f"{prefix}_code{k}.s2p")) for k in fit.CODES}
    f = nets[3].f
    for k in fit.CODES:
        if not np.array_equal(nets[k].f, f):
            raise BenchError(f"{prefix}_code{k}.s2p has another sweep")
    vt = {name: read_s2p(os.path.join(d, f"{prefix}_{name}.s2p")) for name in ("vt0", "vtvdd")}
    return f, nets, vt


def s21_at(net, f0=fit.F0):
    """Complex S21 at f0, interpolated in magnitude (dB) and phase."""
    mag = at(net.f, db(net.s[:, 1, 0]), f0, "S21")
    phase = at(net.f, np.unwrap(np.angle(net.s[:, 1, 0])), f0, "S21 phase")
    return 10 ** (mag / 20) * np.exp(1j * phase)


def measure_compression(d):
    pin, pout = [], []
    for dbm in LEVELS_DBM:
        t, v, _ = read_wrdata(os.path.join(d, f"comp_{level_name(dbm)}.txt"), 1)
        amp = tone.fit(t, v[:, 0], *COMPRESS_WINDOW)[0]
        if amp <= 0:
            raise BenchError(f"no output tone at {dbm} dBm")
        pin.append(dbm)
        pout.append(10 * np.log10(amp * amp / (2 * 50) / 1e-3))
    return compress.op1db(pin, pout)[0]


def measure_wake(d):
    t, v, _ = read_wrdata(os.path.join(d, "wake.txt"), 2)
    centres, amp = envelope.envelope(t, v[:, 0])
    settled, _, note = envelope.settle(centres, amp)
    if note and "unsettled" in note:
        raise BenchError("the wake envelope has not settled at the end of the run")
    idd_pd = -float(tone.mean(t, v[:, 1], 5e-9, WAKE_EDGE - 1e-9))
    return (centres, amp, WAKE_EDGE), (settled - WAKE_EDGE), idd_pd


def main():
    start = time.time()
    d = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not os.path.isdir(d):
        raise BenchError(f"run folder {d} does not exist")
    progress(f"model bench at {corner}, {vdd:g} V, {temp:g} C, in {d}")
    write_spiceinit(d)

    # transistors: S-parameters, compression, wake-up
    sp_outputs = [f"tr_code{k}.s2p" for k in fit.CODES] + ["tr_vt0.s2p", "tr_vtvdd.s2p"]
    log = run_ngspice(d, "tr_sparam", transistor_deck(
        "S-parameters of the transistors, codes 0 to 3 and VTUNE ends", SP_PORTS,
        sp_control("tr", transistors=True)), sp_outputs)
    idd = {k: echoed(log, f"idd_code{k}") for k in fit.CODES}
    run_ngspice(d, "tr_compress", compress_deck(),
                [f"comp_{level_name(p)}.txt" for p in LEVELS_DBM])
    run_ngspice(d, "tr_wake", wake_deck(), ["wake.txt"])

    # fit
    f, tr, tr_vt = read_sweeps(d, "tr")
    op1db = measure_compression(d)
    wake, wake_tr, idd_pd = measure_wake(d)
    s21_vt = (s21_at(tr_vt["vt0"]), s21_at(tr[3]), s21_at(tr_vt["vtvdd"]))
    params, info = fit.fit_corner(f, {k: tr[k].s for k in fit.CODES}, s21_vt, op1db, wake,
                                  idd, idd_pd)
    with open(os.path.join(d, "needa_model.json"), "w") as fh:
        json.dump({"corner": corner, "vdd": vdd, "temp": temp, "params": params,
                   "info": info}, fh, indent=1, sort_keys=True)
    with open(os.path.join(d, "needa_model.inc"), "w") as fh:
        fh.write(f"* NEEDA model parameters at {corner} (generated by model/bench.py)\n")
        fh.write(".model needa_model needa\n")
        fh.write(fit.instance_line("Nneeda", MODEL_NODES, "needa_model", params))
    progress(f"fit: Y21 within {info['y21_rel_err'] * 100:.3g}% over the sweep")

    # model in ngspice
    osdi = compile_model(d)
    run_ngspice(d, "md_sparam", model_deck(osdi, params, vdd, temp),
                [p.replace("tr_", "md_") for p in sp_outputs])
    _, md, md_vt = read_sweeps(d, "md")

    # figures
    figs = []
    err = {k: abs(db(s21_at(md[k])) - db(s21_at(tr[k]))) for k in fit.CODES}
    figs.append(("s21_err_db", err[3]))
    figs += [(f"s21_err_code{k}_db", err[k]) for k in fit.CODES]
    band = (f >= BAND[0]) & (f <= BAND[1])
    figs.append(("s21_err_band_db", max(
        float(np.max(np.abs(db(md[k].s[band, 1, 0]) - db(tr[k].s[band, 1, 0]))))
        for k in fit.CODES)))
    figs.append(("s21_phase_err_deg", abs(float(np.degrees(np.angle(
        s21_at(md[3]) / s21_at(tr[3])))))))
    for name in ("vt0", "vtvdd"):
        figs.append((f"s21_err_{name}_db", abs(db(s21_at(md_vt[name])) - db(s21_at(tr_vt[name])))))
    figs.append(("s21_db", db(s21_at(md[3]))))
    figs.append(("s21_tr_db", db(s21_at(tr[3]))))
    figs += [(f"s21_code{k}_db", db(s21_at(md[k]))) for k in fit.CODES]
    for name, idx in (("s11", 0), ("s22", 1)):
        figs.append((f"{name}_db", at(md[3].f, db(md[3].s[:, idx, idx]), fit.F0, name)))
        figs.append((f"{name}_tr_db", at(tr[3].f, db(tr[3].s[:, idx, idx]), fit.F0, name)))
    figs += [("r_in_ohm", params["r_in"]), ("c_in_ff", params["c_in"] / 1e-15)]
    for k in fit.CODES:
        figs += [(f"r_out{k}_ohm", params[f"r_out{k}"]), (f"c_out{k}_ff", params[f"c_out{k}"] / 1e-15),
                 (f"y21_mag{k}_ms", params[f"y21_mag{k}"] / 1e-3), (f"y21_ph{k}_deg", params[f"y21_ph{k}"]),
                 (f"idd{k}_ma", params[f"idd{k}"] / 1e-3)]
    figs += [("f_res_ghz", params["f_res"] / 1e9), ("q_res", params["q_res"]),
             ("tau_ap_ps", params["tau_ap"] / 1e-12), ("y21_fit_err_pct", info["y21_rel_err"] * 100),
             ("vt_db1", params["vt_db1"]), ("vt_db2", params["vt_db2"]),
             ("vt_ph1_deg", params["vt_ph1"]), ("vt_ph2_deg", params["vt_ph2"]),
             ("op1db_dbm", op1db), ("i_sat_ma", params["i_sat"] / 1e-3),
             ("t_delay_ns", params["t_delay"] / 1e-9), ("tau_wake_ns", params["tau_wake"] / 1e-9),
             ("wake_tr_ns", wake_tr / 1e-9), ("wake_model_ns", info["wake_1db_ns"]),
             ("idd_pd_ua", params["idd_pd"] / 1e-6)]
    lines = []
    for name, value in figs:
        value = float(value)
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    sys.stdout.write("\n".join(lines) + "\n")
    progress(f"model bench done in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fit.FitError, OSError) as exc:
        sys.stderr.write(f"model.bench: error: {exc}\n")
        sys.exit(1)
