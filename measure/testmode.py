"""Test-mode gain estimate against the pin-to-pin gain"""

import os
import sys

import numpy as np

from . import cli, tone
from .readers import MeasureError, parse_window, read_wrdata

CODES = (0, 1, 2, 3)
ERR_NO_ESTIMATE = 99.0


def evaluate(r_off, r_in, r_out, ref, k):
    """r_out, ref: dicts code -> value. Returns (err, est, notes); est[K] is None when unmade."""
    if not k > 0:
        raise MeasureError(f"tap ratio --k {k} must be positive")
    err, est, notes = {}, {}, []
    for c in CODES:
        num, den = r_out[c] - r_off, r_in - r_off
        if num <= 0 or den <= 0:
            which = f"R_out{c} - R_off = {num * 1e3:.4g} mV" if num <= 0 else \
                f"R_in - R_off = {den * 1e3:.4g} mV"
            notes.append(f"code {c}: no estimate, {which} is not positive")
            est[c], err[c] = None, ERR_NO_ESTIMATE
            continue
        est[c] = 10 * np.log10(num / den) - 20 * np.log10(k)
        err[c] = abs(est[c] - ref[c])
    return err, est, notes


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time, atest, rf_in, rf_out in that order
    (``wrdata testmode.txt v(atest) v(rf_in) v(rf_out)``). Windows, T0:T1 in seconds:
        --off      RF off (first TEST-high period)      R_off  = mean of ATEST there
        --in       ATEST reading the input               R_in
        --out0 .. --out3  ATEST reading the output at code K   R_outK
    Each reading is the time-weighted mean of ATEST over its window. --k is the tap ratio.
        estimate_K  = 10 log10((R_outK - R_off) / (R_in - R_off)) - 20 log10(k)
        reference_K = 20 log10(A(rf_out) / A(rf_in)), tones at --f fitted over the --outK window
    Figures: err_db (worst |estimate - reference| over the codes), err_codeK_db, est_codeK_db,
    ref_codeK_db, r_off_mv, r_in_mv, r_outK_mv. A difference that is not positive
    (R_outK <= R_off, or R_in <= R_off for every code) leaves that code without an estimate:
    its err_codeK_db and err_db read 99 and a '#' line says why; nothing is skipped.
    """
    p = cli.parser("measure.testmode", "test-mode gain estimate against the pin-to-pin gain")
    p.add_argument("--file", default="testmode.txt",
                   help="wrdata file: time, atest, rf_in, rf_out (default testmode.txt)")
    p.add_argument("--k", type=float, required=True, help="tap ratio of the test path")
    p.add_argument("--f", type=float, default=tone.F_RF, help="tone frequency, Hz (default 2.45e9)")
    p.add_argument("--off", required=True, help="RF-off reading window T0:T1")
    p.add_argument("--in", dest="win_in", required=True, help="input reading window T0:T1")
    for c in CODES:
        p.add_argument(f"--out{c}", required=True, help=f"code {c} output reading window T0:T1")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    t, v, _ = read_wrdata(os.path.join(d, args.file), 3)
    atest, rf_in, rf_out = v[:, 0], v[:, 1], v[:, 2]
    r_off = float(tone.mean(t, atest, *parse_window(args.off)))
    r_in = float(tone.mean(t, atest, *parse_window(args.win_in)))
    r_out, ref = {}, {}
    for c in CODES:
        w = parse_window(getattr(args, f"out{c}"))
        r_out[c] = float(tone.mean(t, atest, *w))
        a_in = tone.fit(t, rf_in, *w, args.f)[0]
        a_out = tone.fit(t, rf_out, *w, args.f)[0]
        if a_in <= 0 or a_out <= 0:
            raise MeasureError(f"code {c}: no tone on rf_in or rf_out in its window")
        ref[c] = 20 * np.log10(a_out / a_in)
    err, est, notes = evaluate(r_off, r_in, r_out, ref, args.k)
    rep = cli.Report()
    rep.figure("err_db", max(err.values()))
    for c in CODES:
        rep.figure(f"err_code{c}_db", err[c])
        if est[c] is not None:
            rep.figure(f"est_code{c}_db", est[c])
        rep.figure(f"ref_code{c}_db", ref[c])
    rep.figure("r_off_mv", r_off * 1e3)
    rep.figure("r_in_mv", r_in * 1e3)
    for c in CODES:
        rep.figure(f"r_out{c}_mv", r_out[c] * 1e3)
    for n in notes:
        rep.comment(n)
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.testmode", body))
