"""Rollett K and |Delta| over every stab_*.s2p"""

import glob
import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_s2p

BAND = (0.1e9, 10e9)
K_UNBOUNDED = 1e9


def rollett(s):
    """s: (points, 2, 2) complex -> (K, |Delta|, number of points with |S12 S21| = 0)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    num = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    den = 2 * np.abs(s12 * s21)
    zero = den == 0
    k = np.empty_like(num)
    k[~zero] = num[~zero] / den[~zero]
    k[zero] = np.where(num[zero] > 0, K_UNBOUNDED, -K_UNBOUNDED)
    return k, np.abs(delta), int(np.count_nonzero(zero))


def measure(nets):
    """nets: list of (label, skrf.Network). Returns (figures, comments).

    Each file is one gain code at one VTUNE end (the deck writes it with ``let Rbase = 50``
    and ``wrs2p``); port 1 = RF_IN, port 2 = RF_OUT.
        Delta = S11 S22 - S12 S21
        K     = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
    Figures:
        k_min          least K over 0.1 to 10 GHz (points of the sweep in that band) in all files
        delta_max      greatest |Delta| there
        k_min_30g      least K over each file's whole sweep (the decks sweep to 30 GHz)
        delta_max_30g  greatest |Delta| over the whole sweep
    '#' lines name the file and frequency of each worst. Where |S12 S21| = 0 the two-port is
    unilateral and K is unbounded: it is taken as +1e9 when the numerator is positive and -1e9
    otherwise, and a '#' line says how many points that was. A sweep that does not reach both
    0.1 and 10 GHz fails.
    """
    if not nets:
        raise MeasureError("no stab_*.s2p file")
    worst = {}   # figure -> (value, label, f)
    unbounded = 0

    def keep(name, value, label, f, lower):
        old = worst.get(name)
        if old is None or (value < old[0] if lower else value > old[0]):
            worst[name] = (float(value), label, float(f))

    for label, net in nets:
        f = net.f
        tol = 1e-9 * BAND[1]
        if f[0] > BAND[0] + tol or f[-1] < BAND[1] - tol:
            raise MeasureError(
                f"{label}: sweep {f[0]:.4g} to {f[-1]:.4g} Hz does not cover 0.1 to 10 GHz")
        k, dmag, nzero = rollett(net.s)
        unbounded += nzero
        band = (f >= BAND[0] - tol) & (f <= BAND[1] + tol)
        i = np.flatnonzero(band)
        keep("k_min", k[i].min(), label, f[i[np.argmin(k[i])]], True)
        keep("delta_max", dmag[i].max(), label, f[i[np.argmax(dmag[i])]], False)
        keep("k_min_30g", k.min(), label, f[np.argmin(k)], True)
        keep("delta_max_30g", dmag.max(), label, f[np.argmax(dmag)], False)
    figs = [(n, worst[n][0]) for n in ("k_min", "delta_max", "k_min_30g", "delta_max_30g")]
    notes = [f"{n} = {v:.6g} from {lab} at {fr / 1e9:.6g} GHz" for n, (v, lab, fr) in worst.items()]
    if unbounded:
        notes.append(f"|S12 S21| = 0 at {unbounded} point(s): K unbounded there, "
                     f"taken as +-{K_UNBOUNDED:g}")
    return figs, notes


def body(argv):
    p = cli.parser("measure.stab", __doc__.splitlines()[0])
    p.add_argument("--z0", type=float, default=50.0, help="reference impedance the files must carry")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    paths = sorted(glob.glob(os.path.join(glob.escape(d), "stab_*.s2p")))
    nets = [(os.path.basename(q), read_s2p(q, args.z0)) for q in paths]
    figs, notes = measure(nets)
    rep = cli.Report()
    for name, value in figs:
        rep.figure(name, value)
    for n in notes:
        rep.comment(n)
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.stab", body))
