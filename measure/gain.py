"""Pin-to-pin gain at one frequency"""

import os
import sys

import numpy as np

from . import cli, tone
from .readers import MeasureError, parse_window, read_wrdata


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time, v_in, v_out in that order (``wrdata gain.txt v(rf_in) v(rf_out)``;
    differential pins as v(a,b)). Both tones are fitted over --window T0:T1 (see measure.tone).
    Figure (name set by --name, default gain_db):  20 log10(A(v_out) / A(v_in)).
    An input tone below --floor (default 1 uV) fails.
    """
    p = cli.parser("measure.gain", "pin-to-pin gain at one frequency")
    p.add_argument("--file", default="gain.txt",
                   help="wrdata file: time, v_in, v_out (default gain.txt)")
    p.add_argument("--window", required=True, help="T0:T1, seconds")
    p.add_argument("--f", type=float, default=tone.F_RF,
                   help="tone frequency, Hz (default 2.45e9)")
    p.add_argument("--floor", type=float, default=1e-6,
                   help="least input amplitude, V (default 1e-6)")
    p.add_argument("--name", default="gain_db",
                   help="figure name (default gain_db)")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    t0, t1 = parse_window(args.window)
    t, v, _ = read_wrdata(os.path.join(d, args.file), 2)
    a_in = tone.fit(t, v[:, 0], t0, t1, args.f)[0]
    a_out = tone.fit(t, v[:, 1], t0, t1, args.f)[0]
    if a_in < args.floor:
        raise MeasureError(f"input tone {a_in:.3g} V is below the floor {args.floor:.3g} V")
    if a_out <= 0:
        raise MeasureError("no output tone")
    rep = cli.Report()
    rep.figure(args.name, 20 * np.log10(a_out / a_in))
    rep.comment(f"A(v_in) = {a_in * 1e3:.5g} mV, A(v_out) = {a_out * 1e3:.5g} mV at {args.f:.6g} Hz "
                f"over {t0:.6g} to {t1:.6g} s")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.gain", body))
