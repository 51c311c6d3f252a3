"""Level-mode searches: found code against the code the run's own read-outs call for"""

import os
import sys

import numpy as np

from . import cli, tone
from .cmp import at, crossings
from .readers import MeasureError, read_wrdata

# wrdata columns after time, in the level deck's order
COLUMNS = ("alc", "strobe", "az", "flr", "ro", "en_g1", "en_g0", "det_en", "lvl", "rf_out", "vflr")
READ_BEFORE = 2e-9   # the read-out at a strobe: its mean over the last 2 ns before the edge
AZ_BEFORE = 5e-9     # the stored read-out: its mean over the last 5 ns of the auto-zero
OUT_WINDOW = 50e-9   # the settled output: a tone fit over the last 50 ns of the search's window
END_GUARD = 5e-9     # the held code, LVL and the output are read this long before ALC falls
NO_TONE = 1e-4       # RF_OUT peak below which a search's window holds no tone, V


def decide(rise, ref, band):
    """The decisions a comparator may take for rise against ref: {True} (rise above),
    {False}, or both within +-band (its residual offset)."""
    if rise > ref + band:
        return {True}
    if rise < ref - band:
        return {False}
    return {True, False}


def code_at(c, t, when, vth):
    return 2 * int(at(t, c["en_g1"], when) > vth) + int(at(t, c["en_g0"], when) > vth)


def search(t, c, t_on, t_off, vth, band):
    """One search from ALC's rising edge t_on to its falling edge (or the run's end) t_off.

    Returns a dict: found (code at t_off), want (set of codes the read-outs call for), held
    (seconds from t_on to the detector turning off, None if it never does), strobes (list of
    (time, flr, rise, ref, code)), notes.
    """
    notes = []
    inside = lambda x: x[(x > t_on) & (x < t_off)]
    az_fall = inside(crossings(t, c["az"], vth, False))
    found = code_at(c, t, t_off - END_GUARD, vth)
    det_off = inside(crossings(t, c["det_en"], vth, False))
    held = float(det_off[-1] - t_on) if len(det_off) else None
    if held is None:
        notes.append("the detector stays on: the search never ends")
    if len(az_fall) == 0:
        notes.append("no auto-zero")
        return {"found": found, "want": set(), "held": held, "strobes": [], "notes": notes}
    t_az = az_fall[0]
    ro_az = float(tone.mean(t, c["ro"], t_az - AZ_BEFORE, t_az))
    strobes = []
    for ts in inside(crossings(t, c["strobe"], vth, True)):
        if ts <= t_az:
            continue
        rise = float(tone.mean(t, c["ro"], ts - READ_BEFORE, ts)) - ro_az
        flr = at(t, c["flr"], ts) > vth
        ref = float(tone.mean(t, c["vflr" if flr else "lvl"], ts - READ_BEFORE, ts))
        strobes.append((float(ts), flr, rise, ref, code_at(c, t, ts, vth)))
    want = set()
    if not strobes or not strobes[0][1]:
        notes.append("no floor strobe first")
        return {"found": found, "want": want, "held": held, "strobes": strobes, "notes": notes}
    if strobes[0][4] != 2:
        notes.append(f"code {strobes[0][4]} at the floor strobe, 2 expected")
    carrier = decide(strobes[0][2], strobes[0][3], band)
    rest = strobes[1:]
    if any(s[1] for s in rest):
        notes.append("a second floor strobe")
    if False in carrier:
        want.add(0)
        if carrier == {False} and rest:
            notes.append("strobes after a floor strobe that found no carrier")
    if True in carrier:
        if len(rest) == 2:
            # G1 stays on when the rise at code 2 is at most LVL; G0 likewise at the trial code,
            # which is G1 as the run kept it with G0 on
            g1s = {not above for above in decide(rest[0][2], rest[0][3], band)}
            if rest[0][4] != 2:
                notes.append(f"code {rest[0][4]} at the G1 strobe, 2 expected")
            g1_run = rest[1][4] >= 2
            if g1_run not in g1s or rest[1][4] % 2 != 1:
                notes.append(f"code {rest[1][4]} at the G0 strobe, not a trial the G1 strobe allows")
            g0s = {not above for above in decide(rest[1][2], rest[1][3], band)}
            want |= {2 * int(g1_run) + int(g0) for g0 in g0s}
        elif carrier == {True} or rest:
            notes.append(f"{len(rest)} level strobes after the floor strobe, 2 expected")
    return {"found": found, "want": want, "held": held, "strobes": strobes, "notes": notes}


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and, in this order, ALC, the comparator's strobe, az, flr, the
    detector's read-out ro, en_g1, en_g0, det_en, the LVL pin, RF_OUT and the comparator's floor.
    Each rising edge of ALC starts a search that lasts until ALC falls (or the run ends). In each:
        the stored read-out  = mean of ro over the last 5 ns before az falls
        rise at a strobe     = mean of ro over the last 2 ns before the strobe's rising edge
                               - the stored read-out
        floor strobe (flr high, code 2): a carrier when rise > the floor; none ends at code 0
        G1 strobe (code 2): G1 stays on when rise <= LVL
        G0 strobe (the trial code, G1 as kept and G0 on): G0 stays on when rise <= LVL
    A rise within --band of its reference (the comparator's residual offset) allows either
    decision. The found code is en_g1:en_g0 5 ns before the search's window ends. A search is
    wrong when that code is not among those its decisions allow, or when its auto-zero, a strobe
    or its end is missing, a strobe is extra, or a strobe sees the wrong code.
    Figures: level_code (wrong searches), level_time_us (the longest time from ALC's rising edge
    to det_en falling, which ends a search; one that never ends counts its whole window), and
    for each search K: code_K, pout_K_dbm (the RF_OUT tone over 50 ns up to 5 ns before the
    window ends, into 50 ohm; -99 with no tone), lvl_K_mv, floor_K_mv (at its floor strobe, if
    any) and rise_K_S_mv for its strobes S (0 the floor strobe).
    """
    p = cli.parser("measure.level", "level-mode searches against their own read-outs")
    p.add_argument("--file", default="level.txt", help="wrdata file (default level.txt)")
    p.add_argument("--band", type=float, default=2e-3,
                   help="either decision allowed within this much of a reference, V (default 2e-3)")
    p.add_argument("--searches", type=int, default=1, help="searches the run must hold (default 1)")
    p.add_argument("--f", type=float, default=tone.F_RF, help="tone frequency, Hz (default 2.45e9)")
    args = p.parse_args(argv)
    if not (args.band >= 0 and args.searches > 0):
        raise MeasureError("--searches must be positive and --band not negative")
    d = cli.run_dir(args)
    t, cols, _ = read_wrdata(os.path.join(d, args.file), len(COLUMNS))
    c = {k: cols[:, i] for i, k in enumerate(COLUMNS)}
    vth = 0.5 * float(np.max(c["alc"]))
    if vth < 0.3:
        raise MeasureError(f"ALC never rises (greatest {2 * vth:.3g} V)")
    ons = crossings(t, c["alc"], vth, True)
    offs = crossings(t, c["alc"], vth, False)
    if len(ons) != args.searches:
        raise MeasureError(f"ALC rises {len(ons)} times, the run must hold {args.searches} searches")
    rep = cli.Report()
    wrong, held_max, lines = 0, 0.0, []
    for k, t_on in enumerate(ons):
        later = offs[offs > t_on]
        t_off = float(later[0]) if len(later) else float(t[-1])
        s = search(t, c, t_on, t_off, vth, args.band)
        bad = s["found"] not in s["want"] or bool(s["notes"])
        wrong += int(bad)
        held = s["held"] if s["held"] is not None else t_off - t_on
        held_max = max(held_max, held)
        t_read = t_off - END_GUARD
        # no tone: RF_OUT under 0.1 mV (such a run may step too coarsely for the fit)
        _, out = tone.window(t, c["rf_out"], t_read - OUT_WINDOW, t_read)
        amp = tone.fit(t, c["rf_out"], t_read - OUT_WINDOW, t_read, args.f)[0] \
            if np.max(np.abs(out)) > NO_TONE else 0.0
        pout = 10 * np.log10(amp ** 2 / 100 / 1e-3) if amp > NO_TONE else -99.0
        floors = [ref for _, f, _, ref, _ in s["strobes"] if f]
        flr = floors[0] if floors else float("nan")
        lines.append((k, s, held, pout, at(t, c["lvl"], t_read), flr, bad))
    rep.figure("level_code", wrong)
    rep.figure("level_time_us", held_max / 1e-6)
    for k, s, held, pout, lvl, flr, bad in lines:
        rep.figure(f"code_{k}", s["found"])
        rep.figure(f"pout_{k}_dbm", pout)
        rep.figure(f"lvl_{k}_mv", lvl / 1e-3)
        if flr == flr:
            rep.figure(f"floor_{k}_mv", flr / 1e-3)
        for j, strobe in enumerate(s["strobes"]):
            rep.figure(f"rise_{k}_{j}_mv", strobe[2] / 1e-3)
    for k, s, held, pout, lvl, flr, bad in lines:
        reads = ", ".join(f"{'floor' if f else 'level'} {rise * 1e3:.4g} mV against {ref * 1e3:.4g} mV"
                          f" at code {code}, {ts * 1e9:.1f} ns" for ts, f, rise, ref, code in s["strobes"])
        want = "/".join(str(x) for x in sorted(s["want"])) or "none"
        rep.comment(f"search {k}: code {s['found']} held {held * 1e9:.1f} ns after ALC, read-outs call "
                    f"for {want}{' (WRONG)' if bad else ''}; {reads or 'no strobe'}"
                    f"{'; ' + '; '.join(s['notes']) if s['notes'] else ''}")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.level", body))
