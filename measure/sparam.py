"""S-parameters of the four gain codes"""

import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_s2p

F0 = 2.45e9
BAND = (2.40e9, 2.4835e9)
CODES = (0, 1, 2, 3)


MAG_FLOOR = 1e-12  # |S| below this reads as -240 dB (an ideal match gives exactly 0)


def db(x):
    return 20 * np.log10(np.maximum(np.abs(x), MAG_FLOOR))


def at(f, y, f0, what):
    """y(f0) by linear interpolation; f0 must lie in the sweep."""
    if not (f[0] <= f0 <= f[-1]):
        raise MeasureError(f"{what}: {f0:.6g} Hz is outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    return float(np.interp(f0, f, y))


def band_max(f, y, lo, hi, what):
    """Greatest y over [lo, hi]: the points inside and the interpolated band edges."""
    vals = [at(f, y, lo, what), at(f, y, hi, what)]
    inside = (f > lo) & (f < hi)
    vals.extend(y[inside])
    return float(np.max(vals))


def measure(nets):
    """nets: dict code -> skrf.Network. Returns a list of (name, value).

    Reads sparam_code0.s2p .. sparam_code3.s2p from the run folder (port 1 = RF_IN,
    port 2 = RF_OUT, 50 ohm; the deck writes each with ``let Rbase = 50`` and ``wrs2p``).
    Figures (dB = 20 log10 |S|):
        s21_db        code 3, |S21| at 2.45 GHz
        s11_max_db    code 3, worst (greatest) |S11| over 2.40 to 2.4835 GHz, band edges included
        s22_db        code 3, |S22| at 2.45 GHz
        s21_codeK_db  |S21| at 2.45 GHz for K = 0..3
        step_db       s21_code3_db - s21_code0_db
        min_step_db   least of s21_code(K+1)_db - s21_codeK_db, K = 0, 1, 2
    |S| below 1e-12 reads as -240 dB. Values between frequency points are interpolated
    linearly in dB against frequency; a frequency outside the file's sweep fails (no
    extrapolation).
    """
    s21 = {}
    for k in CODES:
        n = nets[k]
        s21[k] = at(n.f, db(n.s[:, 1, 0]), F0, f"code {k} S21")
    n3 = nets[3]
    s11 = band_max(n3.f, db(n3.s[:, 0, 0]), *BAND, "code 3 S11")
    s22 = at(n3.f, db(n3.s[:, 1, 1]), F0, "code 3 S22")
    figs = [("s21_db", s21[3]), ("s11_max_db", s11), ("s22_db", s22)]
    figs += [(f"s21_code{k}_db", s21[k]) for k in CODES]
    figs.append(("step_db", s21[3] - s21[0]))
    figs.append(("min_step_db", min(s21[k + 1] - s21[k] for k in CODES[:-1])))
    return figs


def body(argv):
    p = cli.parser("measure.sparam", __doc__.splitlines()[0])
    p.add_argument("--z0", type=float, default=50.0, help="reference impedance the files must carry")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    nets = {k: read_s2p(os.path.join(d, f"sparam_code{k}.s2p"), args.z0) for k in CODES}
    rep = cli.Report()
    for name, value in measure(nets):
        rep.figure(name, value)
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.sparam", body))
