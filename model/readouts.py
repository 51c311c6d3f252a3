"""Detector read-outs for the level mode's fit

A read-out file is CSV, one row a reading, with the header line `code,a_out_v,rise_v`:
code is the gain code at the reading, a_out_v the peak of RF_OUT's tone over the reading (V) and
rise_v the read-out's rise over its RF-off value (V). Lines that begin with '#' are comments.
Two runs make these rows. The testmode bench gives R_outK - R_off for each code with the output
tone's peak in the same window (`--testmode FOLDER`, the windows of its post line in
signoff/needa.toml). A level run gives one row a strobe: the read-out at the strobe less its value at
the end of the auto-zero, with the output tone's peak over the 100 ns before the strobe.

    python3 -m model.readouts --testmode RUN [RUN ...] --out FILE   rows from testmode run folders
    python3 -m model.readouts --fit FILE [FILE ...]                  k_d and rail of the rows
"""

import argparse
import os
import re
import sys
import tomllib

import numpy as np

from measure import tone
from measure.readers import MeasureError, parse_window, read_wrdata
from model import fit

HEADER = "code,a_out_v,rise_v"
CONFIG = "signoff/needa.toml"


def testmode_windows(config=CONFIG):
    """(RF-off window, {code: output window}) from the testmode bench's post line."""
    with open(config, "rb") as fh:
        benches = tomllib.load(fh).get("bench", [])
    posts = [b.get("post", "") for b in benches if b.get("name") == "testmode"]
    if len(posts) != 1:
        raise MeasureError(f"{config}: {len(posts)} testmode benches, expected one")
    found = dict(re.findall(r"--(off|out\d)\s+(\S+)", posts[0]))
    missing = [k for k in ["off"] + [f"out{c}" for c in fit.CODES] if k not in found]
    if missing:
        raise MeasureError(f"{config}: the testmode post line has no --{', --'.join(missing)}")
    return (parse_window(found["off"]),
            {c: parse_window(found[f"out{c}"]) for c in fit.CODES})


def from_testmode(run_dir, windows, codes=fit.CODES):
    """Rows (code, a_out, rise) of one testmode run folder (its testmode.txt), for the given codes.

    The rise is taken at ATEST, which the meter's 1 Mohm divides from the read-out by about 0.3%.
    """
    off, outs = windows
    t, v, _ = read_wrdata(os.path.join(run_dir, "testmode.txt"), 3)
    atest, rf_out = v[:, 0], v[:, 2]
    r_off = float(tone.mean(t, atest, *off))
    rows = []
    for code in codes:
        a_out = float(tone.fit(t, rf_out, *outs[code])[0])
        if not a_out > 0:
            raise MeasureError(f"{run_dir}: no output tone at code {code}")
        rows.append((code, a_out, float(tone.mean(t, atest, *outs[code])) - r_off))
    return rows


def write(path, rows, comment=None):
    with open(path, "w") as fh:
        if comment:
            fh.write(f"# {comment}\n")
        fh.write(HEADER + "\n")
        for code, a_out, rise in rows:
            fh.write(f"{code:d},{a_out:.6g},{rise:.6g}\n")


def read(path):
    """Rows of a read-out file; a missing file, a wrong header or a bad row raises MeasureError."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file: {path}")
    with open(path) as fh:
        lines = [line.strip() for line in fh if line.strip() and not line.startswith("#")]
    if not lines or lines[0].replace(" ", "") != HEADER:
        raise MeasureError(f"{path}: the first line must be '{HEADER}'")
    rows = []
    for i, line in enumerate(lines[1:], start=2):
        parts = line.split(",")
        try:
            code, a_out, rise = int(parts[0]), float(parts[1]), float(parts[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: row {i} is not 'code,a_out_v,rise_v': {line[:60]!r}")
        if len(parts) != 3 or code not in fit.CODES or not (np.isfinite(a_out) and np.isfinite(rise)):
            raise MeasureError(f"{path}: row {i} is garbled: {line[:60]!r}")
        rows.append((code, a_out, rise))
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m model.readouts", description=__doc__.splitlines()[0])
    p.add_argument("--testmode", nargs="+", metavar="RUN", help="testmode run folders")
    p.add_argument("--out", help="read-out file to write (with --testmode)")
    p.add_argument("--fit", nargs="+", metavar="FILE", help="read-out files to fit together")
    args = p.parse_args(argv)
    if bool(args.testmode) == bool(args.fit) or (args.testmode and not args.out):
        p.error("give --testmode RUN ... --out FILE, or --fit FILE ...")
    try:
        if args.testmode:
            windows = testmode_windows()
            rows = [r for d in args.testmode for r in from_testmode(d, windows)]
            write(args.out, rows, f"from {', '.join(args.testmode)}")
            print(f"readouts: {len(rows)} rows into {args.out}", flush=True)
            return 0
        rows = [r for path in args.fit for r in read(path)]
        k_d, rail, worst = fit.fit_detector([r[1] for r in rows], [r[2] for r in rows])
        print(f"k_d = {k_d:.6g}\nrail_v = {rail:.6g}\nfit_err_pct = {worst * 100:.3g}")
        return 0
    except (MeasureError, fit.FitError, OSError) as exc:
        sys.stderr.write(f"model.readouts: error: {exc}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main())
