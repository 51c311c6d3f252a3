"""Output 1 dB compression point"""

import glob
import os
import re
import sys

import numpy as np

from . import cli, tone
from .readers import MeasureError, parse_window, read_wrdata

NAME_RE = re.compile(r"^comp_([mp])(\d+)(?:p(\d+))?\.txt$")


def level_of(filename):
    m = NAME_RE.match(filename)
    if not m:
        raise MeasureError(f"{filename}: not comp_<m|p><dBm>[p<decimals>].txt")
    value = float(m.group(2) + ("." + m.group(3) if m.group(3) else ""))
    return -value if m.group(1) == "m" else value


def op1db(pin, pout):
    """pin, pout in dBm (any order). Returns (op1db, ip1db, g0)."""
    order = np.argsort(pin)
    pin, pout = np.asarray(pin, float)[order], np.asarray(pout, float)[order]
    if len(pin) < 3:
        raise MeasureError(f"{len(pin)} level(s); at least three are needed")
    if np.any(np.diff(pin) == 0):
        raise MeasureError("two files carry the same level")
    g = pout - pin
    g0 = g[0]
    below = np.flatnonzero(g <= g0 - 1.0)
    if below.size == 0:
        raise MeasureError(f"gain falls at most {g0 - g.min():.3g} dB from {g0:.4g} dB up to "
                           f"{pin[-1]:.4g} dBm: no 1 dB compression in the data")
    i = int(below[0])
    frac = (g[i - 1] - (g0 - 1.0)) / (g[i - 1] - g[i])
    ip = pin[i - 1] + frac * (pin[i] - pin[i - 1])
    return ip + g0 - 1.0, ip, g0


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: one wrdata file per input level, time and the output voltage across the 50-ohm load
    (``wrdata comp_m20.txt v(rf_out)``), named comp_<level>.txt, the level being the available
    input power in dBm written with m for minus, p for plus and p again for a decimal point:
        comp_m20.txt = -20 dBm,  comp_m12p5.txt = -12.5 dBm,  comp_p3.txt = +3 dBm
    (every comp_* file in the run folder must follow this; at least three levels). The tone at
    --f is fitted over --window T0:T1 (the same window in every file), and
        P_out = A^2 / (2 R)  in dBm, R = --rload (default 50 ohm);   G = P_out - P_in.
    The small-signal gain G0 is G at the lowest level. Walking up in level, the first level at
    which G <= G0 - 1 dB is bracketed with the one below it, and P_in at G0 - 1 dB is found by
    linear interpolation of G in P_in. Figure: op1db_dbm = P_in,1dB + G0 - 1. If G never falls
    1 dB below G0, compression is not in the data and the measurement fails.
    """
    p = cli.parser("measure.compress", "output 1 dB compression point")
    p.add_argument("--window", required=True, help="T0:T1, seconds, the same in every file")
    p.add_argument("--f", type=float, default=tone.F_RF, help="tone frequency, Hz (default 2.45e9)")
    p.add_argument("--rload", type=float, default=50.0, help="load resistance, ohm (default 50)")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    t0, t1 = parse_window(args.window)
    paths = sorted(glob.glob(os.path.join(glob.escape(d), "comp_*")))
    if not paths:
        raise MeasureError(f"no comp_*.txt in {d}")
    pin, pout = [], []
    for q in paths:
        pin.append(level_of(os.path.basename(q)))
        t, v, _ = read_wrdata(q, 1)
        a = tone.fit(t, v[:, 0], t0, t1, args.f)[0]
        if a <= 0:
            raise MeasureError(f"{os.path.basename(q)}: no output tone")
        pout.append(10 * np.log10(a * a / (2 * args.rload) / 1e-3))
    op, ip, g0 = op1db(pin, pout)
    rep = cli.Report()
    rep.figure("op1db_dbm", op)
    rep.comment(f"input 1 dB point {ip:.4g} dBm; small-signal gain {g0:.4g} dB at {min(pin):.4g} dBm")
    for a, b in sorted(zip(pin, pout)):
        rep.comment(f"P_in {a:.4g} dBm -> P_out {b:.4g} dBm, gain {b - a:.4g} dB")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.compress", body))
