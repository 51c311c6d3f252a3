"""Level comparator: residual offset, decision time and kickback"""

import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, parse_window, read_wrdata


def crossings(t, v, level, rising):
    """Times at which v crosses level upward (rising) or downward, linearly interpolated."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def at(t, v, when):
    return np.interp(when, t, v)


def strobes(t, strobe, level):
    """[(rise, fall)] of every whole strobe pulse."""
    rises = crossings(t, strobe, level, True)
    falls = crossings(t, strobe, level, False)
    pairs = []
    for r in rises:
        later = falls[falls > r]
        if len(later):
            pairs.append((float(r), float(later[0])))
    return pairs


def trip_point(u, d):
    """Offset: the midpoint between the greatest u decided 0 and the least decided 1.

    u is the input of each strobe (the read-out's rise less inn) and d its decision. The
    decisions must split at one point: every 1 above every 0.
    """
    zeros, ones = u[d == 0], u[d == 1]
    if not len(zeros) or not len(ones):
        raise MeasureError(f"every decision in the window is {int(d[0])}: the sweep does not "
                           "cross the trip point")
    if zeros.max() >= ones.min():
        raise MeasureError(f"decisions do not split at one point: a 0 at {zeros.max() * 1e3:.4g} mV "
                           f"and a 1 at {ones.min() * 1e3:.4g} mV")
    return 0.5 * (zeros.max() + ones.min()), ones.min() - zeros.max()


def sweep(t, sig, window, level, ref):
    """Strobes in window: inputs u, decisions d, decision times (NaN where dec holds)."""
    t0, t1 = window
    pulses = [(r, f) for r, f in strobes(t, sig["strobe"], level) if t0 <= r < t1]
    if len(pulses) < 4:
        raise MeasureError(f"window {t0:.6g}:{t1:.6g} s holds {len(pulses)} strobe(s)")
    u, d, tdec = [], [], []
    prev = None
    dec_up = crossings(t, sig["dec"], level, True)
    dec_dn = crossings(t, sig["dec"], level, False)
    for r, f in pulses:
        u.append(at(t, sig["inp"], r) - ref - at(t, sig["inn"], r))
        dk = int(at(t, sig["dec"], f) > level)
        d.append(dk)
        if prev is not None and dk != prev:
            edges = dec_up if dk else dec_dn
            edges = edges[(edges > r) & (edges <= f)]
            if not len(edges):
                raise MeasureError(f"dec changed over the strobe at {r:.6g} s but crossed "
                                   "half the supply outside it")
            tdec.append(edges[0] - r)
        else:
            tdec.append(np.nan)
        prev = dk
    return np.array(u), np.array(d), np.array(tdec), pulses


def decision_time(u, tdec, offset, overdrive, slack):
    """(time, overdrive): the toggle with the least overdrive from overdrive to overdrive·slack."""
    od = np.abs(u - offset)
    pick = np.nonzero(~np.isnan(tdec) & (od >= overdrive))[0]
    if not len(pick):
        raise MeasureError(f"no decision that changed dec at {overdrive * 1e3:.3g} mV overdrive or more")
    k = pick[np.argmin(od[pick])]
    if od[k] > overdrive * slack:
        raise MeasureError(f"the nearest toggle has {od[k] * 1e3:.3g} mV overdrive, over "
                           f"{slack:g} x {overdrive * 1e3:.3g} mV: the sweep is too coarse")
    return float(tdec[k]), float(od[k])


def kickback(t, inp, edges, before, after):
    """Greatest |v(inp) - v(inp) before the edge| over each edge's window."""
    worst, when = 0.0, edges[0]
    for e in edges:
        base = at(t, inp, e - before)
        inside = (t >= e - before) & (t <= e + after)
        if not np.any(inside):
            continue
        dev = np.max(np.abs(inp[inside] - base))
        if dev > worst:
            worst, when = float(dev), float(e)
    return worst, when


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and v(strobe), v(az), v(inn), v(inp), v(dec), in that order,
    from one run: the auto-zero ends at az's falling edge, then each strobe decides whether the
    read-out's rise since then exceeds inn. Levels are read at half of strobe's high level.
    For each strobe in a window, u = v(inp) at its rising edge - v(inp) --before ahead of az's
    falling edge (the switches' own kick is then part of the offset) - v(inn) at its rising
    edge, and its decision is dec at its falling edge.

        offset_up_mv, offset_down_mv = trip point of u (where the decisions split) in each window
        offset_mv  = the greater magnitude of the two
        t_dec_ns   = the longer decision time (strobe's rising edge to dec's crossing) of the
                     two windows, each at the toggle of dec with the least overdrive
                     |u - trip point| of at least --overdrive
        kick_mv    = greatest |v(inp)| excursion from --before ahead of each strobe edge and
                     az's falling edge to --after past it

    A window whose decisions do not split at one point, hold no toggle at the overdrive, or
    hold fewer than four strobes fails.
    """
    p = cli.parser("measure.cmp", "level comparator: offset, decision time, kickback")
    p.add_argument("--file", default="cmp.txt",
                   help="wrdata file: time, strobe, az, inn, inp, dec (default cmp.txt)")
    p.add_argument("--up", required=True, help="window T0:T1 of the upward sweep, seconds")
    p.add_argument("--down", required=True, help="window T0:T1 of the downward sweep, seconds")
    p.add_argument("--overdrive", type=float, default=1e-3, help="overdrive, V (default 1e-3)")
    p.add_argument("--slack", type=float, default=1.5,
                   help="greatest overdrive taken, in units of --overdrive (default 1.5)")
    p.add_argument("--before", type=float, default=1e-9, help="reference ahead of an edge, s")
    p.add_argument("--after", type=float, default=10e-9, help="window past an edge, s")
    args = p.parse_args(argv)
    windows = {"up": parse_window(args.up), "down": parse_window(args.down)}
    d = cli.run_dir(args)
    t, v, _ = read_wrdata(os.path.join(d, args.file), 5)
    sig = dict(zip(("strobe", "az", "inn", "inp", "dec"), v.T))
    level = 0.5 * np.max(sig["strobe"])
    if level < 0.5:
        raise MeasureError(f"strobe never rises above {2 * level:.3g} V")
    az_falls = crossings(t, sig["az"], level, False)
    if not len(az_falls):
        raise MeasureError("az never falls: no auto-zero")
    t_az = float(az_falls[0])
    ref = at(t, sig["inp"], t_az - args.before)

    rep = cli.Report()
    offsets, times, notes = {}, {}, []
    edges = [t_az]
    for name, window in windows.items():
        if window[0] < t_az:
            raise MeasureError(f"--{name} window starts before the auto-zero ends ({t_az:.6g} s)")
        u, dk, tdec, pulses = sweep(t, sig, window, level, ref)
        offset, gap = trip_point(u, dk)
        td, od = decision_time(u, tdec, offset, args.overdrive, args.slack)
        offsets[name], times[name] = offset, td
        notes.append(f"{name}: trip point {offset * 1e3:.4g} mV (step {gap * 1e3:.3g} mV), "
                     f"{len(pulses)} strobes, decision {td * 1e9:.4g} ns at {od * 1e3:.3g} mV")
        edges += [e for pulse in pulses for e in pulse]
    kick, t_kick = kickback(t, sig["inp"], edges, args.before, args.after)

    rep.figure("offset_up_mv", offsets["up"] * 1e3)
    rep.figure("offset_down_mv", offsets["down"] * 1e3)
    rep.figure("offset_mv", max(abs(x) for x in offsets.values()) * 1e3)
    rep.figure("t_dec_ns", max(times.values()) * 1e9)
    rep.figure("kick_mv", kick * 1e3)
    for note in notes:
        rep.comment(note)
    rep.comment(f"read-out at the auto-zero {ref:.4g} V; greatest kick near {t_kick:.6g} s")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.cmp", body))
