"""Level-mode searches: found code against the code the run's own read-outs call for"""

import os
import sys

import numpy as np

from . import cli, tone
from .readers import MeasureError, read_wrdata

# wrdata columns after time, in the level deck's order
COLUMNS = ("alc", "strobe", "az", "flr", "ro", "en_g1", "en_g0", "det_en", "lvl", "rf_out")
READ_BEFORE = 2e-9   # the read-out at a strobe: its mean over the last 2 ns before the edge
AZ_BEFORE = 5e-9     # the stored read-out: its mean over the last 5 ns of the auto-zero
OUT_WINDOW = 50e-9   # the settled output: a tone fit over the last 50 ns of the search's window
END_GUARD = 5e-9     # the held code, LVL and the output are read this long before ALC falls


def edges(t, v, vth, rising=True):
    """Times at which v crosses vth upward (or downward), linearly interpolated."""
    above = v > vth
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else \
        np.nonzero(~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (vth - v0) * (t1 - t0) / (v1 - v0)


def level_at(t, v, at):
    return float(np.interp(at, t, v))


def decide(rise, ref, band):
    """The decisions a comparator may take for rise against ref: {True} (rise above),
    {False}, or both within +-band (its residual offset)."""
    if rise > ref + band:
        return {True}
    if rise < ref - band:
        return {False}
    return {True, False}


def search(t, cols, t_on, t_off, vth, floor, band):
    """One search from ALC's rising edge t_on to its falling edge (or the run's end) t_off.

    Returns a dict: found (code at t_off), want (set of codes the read-outs call for), held
    (seconds from t_on to the detector turning off, None if it never does), strobes (list of
    (time, flr, rise, ref)), notes.
    """
    c = {k: cols[:, i] for i, k in enumerate(COLUMNS)}
    notes = []
    inside = lambda x: x[(x > t_on) & (x < t_off)]
    az_fall = inside(edges(t, c["az"], vth, rising=False))
    t_read = t_off - END_GUARD
    found = 2 * int(level_at(t, c["en_g1"], t_read) > vth) + int(level_at(t, c["en_g0"], t_read) > vth)
    det_off = inside(edges(t, c["det_en"], vth, rising=False))
    held = float(det_off[-1] - t_on) if len(det_off) else None
    if held is None:
        notes.append("the detector stays on: the search never ends")
    if len(az_fall) == 0:
        notes.append("no auto-zero")
        return {"found": found, "want": set(), "held": held, "strobes": [], "notes": notes}
    t_az = az_fall[0]
    ro_az = float(tone.mean(t, c["ro"], t_az - AZ_BEFORE, t_az))
    strobes = []
    for ts in inside(edges(t, c["strobe"], vth)):
        if ts <= t_az:
            continue
        rise = float(tone.mean(t, c["ro"], ts - READ_BEFORE, ts)) - ro_az
        flr = level_at(t, c["flr"], ts) > vth
        ref = floor if flr else level_at(t, c["lvl"], ts)
        strobes.append((float(ts), flr, rise, ref))
    want = set()
    if not strobes or not strobes[0][1]:
        notes.append("no floor strobe first")
    else:
        carrier = decide(strobes[0][2], strobes[0][3], band)
        rest = strobes[1:]
        if any(flr for _, flr, _, _ in rest):
            notes.append("a second floor strobe")
        if False in carrier:
            want.add(0)
            if carrier == {False} and rest:
                notes.append("strobes after a floor strobe that found no carrier")
        if True in carrier:
            if len(rest) == 2:
                # G1 stays on when the rise at code 2 is at most the reference; G0 likewise
                # at the trial code (G1 as the run kept it, G0 on)
                g1s = {not above for above in decide(rest[0][2], rest[0][3], band)}
                g0s = {not above for above in decide(rest[1][2], rest[1][3], band)}
                want |= {2 * int(g1) + int(g0) for g1 in g1s for g0 in g0s}
            elif carrier == {True} or rest:
                notes.append(f"{len(rest)} level strobes after the floor strobe, 2 expected")
    return {"found": found, "want": want, "held": held, "strobes": strobes, "notes": notes}


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and, in this order, ALC, the comparator's strobe, az, flr, the
    detector's read-out ro, en_g1, en_g0, det_en, the LVL pin and RF_OUT. Each rising edge of
    ALC starts a search that lasts until ALC falls (or the run ends). In each:
        the stored read-out  = mean of ro over the last 5 ns before az falls
        rise at a strobe     = mean of ro over the last 2 ns before the strobe's rising edge
                               - the stored read-out
        floor strobe (flr high): a carrier when rise > --floor; none ends the search at code 0
        G1 strobe: G1 stays on when rise <= LVL; G0 strobe: G0 stays on when rise <= LVL
    A rise within --band of its reference (the comparator's residual offset) allows either
    decision. The found code is en_g1:en_g0 5 ns before the search's window ends; it is wrong when
    it is not among the codes those decisions allow, and so is a search with no auto-zero, a
    strobe missing or extra, or no end. held is the time from ALC's rising edge to det_en
    falling, the detector's turn-off that ends the search.
    Figures: wrong_codes, held_max_ns (a search that never ends counts its whole window), and
    for each search K: code_K, held_K_ns, pout_K_dbm (the RF_OUT tone over 50 ns up to 5 ns before the
    window ends, into 50 ohm; -99 with no tone), lvl_K_mv.
    """
    p = cli.parser("measure.level", "level-mode searches against their own read-outs")
    p.add_argument("--file", default="level.txt", help="wrdata file (default level.txt)")
    p.add_argument("--floor", type=float, default=4e-3,
                   help="the comparator's floor for a carrier, V (default 4e-3)")
    p.add_argument("--band", type=float, default=2e-3,
                   help="either decision allowed within this much of a reference, V (default 2e-3)")
    p.add_argument("--searches", type=int, required=True, help="searches the run must hold")
    p.add_argument("--f", type=float, default=tone.F_RF, help="tone frequency, Hz (default 2.45e9)")
    args = p.parse_args(argv)
    if not (args.floor > 0 and args.band >= 0 and args.searches > 0):
        raise MeasureError("--floor and --searches must be positive and --band not negative")
    d = cli.run_dir(args)
    t, cols, _ = read_wrdata(os.path.join(d, args.file), len(COLUMNS))
    alc = cols[:, 0]
    vth = 0.5 * float(np.max(alc))
    if vth < 0.3:
        raise MeasureError(f"ALC never rises (greatest {2 * vth:.3g} V)")
    ons = edges(t, alc, vth)
    offs = edges(t, alc, vth, rising=False)
    if len(ons) != args.searches:
        raise MeasureError(f"ALC rises {len(ons)} times, the run must hold {args.searches} searches")
    rep = cli.Report()
    wrong, held_max, lines = 0, 0.0, []
    for k, t_on in enumerate(ons):
        later = offs[offs > t_on]
        t_off = float(later[0]) if len(later) else float(t[-1])
        s = search(t, cols, t_on, t_off, vth, args.floor, args.band)
        bad = s["found"] not in s["want"] or bool(s["notes"])
        wrong += int(bad)
        held = s["held"] if s["held"] is not None else t_off - t_on
        held_max = max(held_max, held)
        t_read = t_off - END_GUARD
        amp = tone.fit(t, cols[:, COLUMNS.index("rf_out")], t_read - OUT_WINDOW, t_read, args.f)[0]
        pout = 10 * np.log10(amp ** 2 / 100 / 1e-3) if amp > 1e-6 else -99.0
        lvl = level_at(t, cols[:, COLUMNS.index("lvl")], t_read)
        lines.append((k, s, held, pout, lvl, bad))
    rep.figure("wrong_codes", wrong)
    rep.figure("held_max_ns", held_max / 1e-9)
    for k, s, held, pout, lvl, bad in lines:
        rep.figure(f"code_{k}", s["found"])
        rep.figure(f"held_{k}_ns", held / 1e-9)
        rep.figure(f"pout_{k}_dbm", pout)
        rep.figure(f"lvl_{k}_mv", lvl / 1e-3)
    for k, s, held, pout, lvl, bad in lines:
        reads = ", ".join(f"{'floor' if flr else 'level'} {rise * 1e3:.3g} mV against {ref * 1e3:.3g} mV"
                          f" at {ts * 1e9:.1f} ns" for ts, flr, rise, ref in s["strobes"])
        want = "/".join(str(x) for x in sorted(s["want"])) or "none"
        rep.comment(f"search {k}: code {s['found']}, read-outs call for {want}"
                    f"{' (WRONG)' if bad else ''}; {reads or 'no strobe'}"
                    f"{'; ' + '; '.join(s['notes']) if s['notes'] else ''}")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.level", body))
