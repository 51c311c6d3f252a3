"""Output pulse at the PD edges"""

import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_wrdata
from .tone import F_RF, STEPS_PER_PERIOD

POINTS_PER_PERIOD = 64


def periods(t, v, t0, t1, f=F_RF):
    """(centres, amp, peak) for each whole period of f from t0 to at most t1.

    amp is the tone's amplitude in the period and peak the greatest |v| in it: the greater of
    the sampled |v| and |mean| + amp, so that a peak that falls between samples still counts.
    """
    period = 1.0 / f
    if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {t0:.6g}:{t1:.6g} s is outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    nper = int(np.floor((t1 - t0) / period * (1 + 1e-12)))
    if nper < 1:
        raise MeasureError(f"window {t0:.6g}:{t1:.6g} s holds no whole period of {f:.6g} Hz")
    inside = (t >= t0) & (t <= t1)
    step = np.max(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else period
    if step > period / STEPS_PER_PERIOD:
        raise MeasureError(f"time step {step:.3g} s is coarser than 1/{STEPS_PER_PERIOD} of an RF "
                           "period: limit the transient's maximum step")
    m = POINTS_PER_PERIOD
    phase = (np.arange(m) + 0.5) / m
    grid = t0 + period * (np.arange(nper)[:, None] + phase[None, :])
    vs = np.interp(grid.ravel(), t, v).reshape(nper, m)
    amp = 2 * np.abs(vs @ np.exp(-2j * np.pi * phase)) / m
    mean = np.mean(vs, axis=1)

    # sampled |v| of each period
    k = np.floor((t - t0) / period).astype(int)
    keep = (t >= t0) & (k >= 0) & (k < nper)
    sampled = np.zeros(nper)
    np.maximum.at(sampled, k[keep], np.abs(v[keep]))

    peak = np.maximum(sampled, np.abs(mean) + amp)
    centres = t0 + period * (np.arange(nper) + 0.5)
    return centres, amp, peak


def fall_peak(t, v, edge, end, last=20, floor=1e-3, f=F_RF):
    """(peak_db, final, t_peak): greatest |v| from the falling edge to end over the settled envelope.

    The settled envelope is the mean amplitude over the last periods before end. The greatest
    |v| is taken over every period from the edge to end, those last periods too, so the figure
    is never below 0 dB.
    """
    centres, amp, peak = periods(t, v, edge, end, f)
    if last < 1 or last >= len(amp):
        raise MeasureError(f"--last {last} needs at least {last + 1} periods between the edges, "
                           f"the run holds {len(amp)}")
    final = float(np.mean(amp[-last:]))
    if final < floor:
        raise MeasureError(f"settled envelope {final:.3g} V is below the floor {floor:.3g} V: no tone")
    i = int(np.argmax(peak))
    return 20 * np.log10(peak[i] / final), final, float(centres[i])


def rise_excess(t, v, edge, last=20, floor=1e-3, f=F_RF):
    """(excess, before, t_peak): greatest |v| around the rising edge less the envelope before it.

    The envelope before the edge is the mean amplitude over the last periods ahead of it; the
    greatest |v| is taken from the start of those periods to the end of the run, so the excess
    is never negative.
    """
    period = 1.0 / f
    t0 = edge - last * period
    if t0 < t[0]:
        raise MeasureError(f"the run starts {t[0]:.6g} s, after the {last} periods before the edge")
    if (t[-1] - edge) < last * period:
        raise MeasureError(f"the run ends {t[-1]:.6g} s, within {last} periods of the edge at {edge:.6g} s")
    centres, amp, peak = periods(t, v, t0, t[-1], f)
    before = float(np.mean(amp[:last]))
    if before < floor:
        raise MeasureError(f"envelope before the edge {before:.3g} V is below the floor {floor:.3g} V: "
                           "no tone")
    i = int(np.argmax(peak))
    return float(peak[i] - before), before, float(centres[i])


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and the output voltage (``wrdata wake.txt v(rf_out)``) from a
    run with the tone on, in which PD falls at --fall and rises again at --rise, once the envelope
    has settled. Each RF period is resampled onto 64 points; its amplitude is the fitted tone
    amplitude, and its peak the greater of the sampled |v| and |mean| + amplitude.

        fall_peak_db   = 20 log10(greatest peak from --fall to --rise / settled envelope)
        rise_excess_mv = (greatest peak from --last periods before --rise to the end
                          - mean amplitude over those periods) / 1 mV

    The settled envelope is the mean amplitude over the --last periods before --rise. Both
    figures include the reference periods in their greatest peak, so neither is negative. An
    envelope below --floor (default 1 mV) means no tone: it fails, as does a run that holds
    fewer than --last periods after --rise.
    """
    p = cli.parser("measure.edges", "output pulse at the PD falling and rising edges")
    p.add_argument("--file", default="wake.txt", help="wrdata file: time, v(out) (default wake.txt)")
    p.add_argument("--fall", type=float, required=True, help="PD falling edge, seconds")
    p.add_argument("--rise", type=float, required=True, help="PD rising edge, seconds")
    p.add_argument("--f", type=float, default=F_RF, help="tone frequency, Hz (default 2.45e9)")
    p.add_argument("--last", type=int, default=20,
                   help="periods of each reference envelope (default 20)")
    p.add_argument("--floor", type=float, default=1e-3, help="least envelope, V (default 1e-3)")
    args = p.parse_args(argv)
    if not args.fall < args.rise:
        raise MeasureError(f"--fall {args.fall:.6g} s must come before --rise {args.rise:.6g} s")
    d = cli.run_dir(args)
    t, v, _ = read_wrdata(os.path.join(d, args.file), 1)
    v = v[:, 0]
    fall_db, final, t_fall = fall_peak(t, v, args.fall, args.rise, args.last, args.floor, args.f)
    excess, before, t_rise = rise_excess(t, v, args.rise, args.last, args.floor, args.f)
    rep = cli.Report()
    rep.figure("fall_peak_db", fall_db)
    rep.figure("rise_excess_mv", excess / 1e-3)
    rep.comment(f"PD falling at {args.fall:.6g} s: greatest |v| {final * 10 ** (fall_db / 20) * 1e3:.4g} mV "
                f"near {t_fall:.6g} s, settled envelope {final * 1e3:.4g} mV")
    rep.comment(f"PD rising at {args.rise:.6g} s: greatest |v| {(before + excess) * 1e3:.4g} mV "
                f"near {t_rise:.6g} s, envelope before it {before * 1e3:.4g} mV")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.edges", body))
