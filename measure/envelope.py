"""Wake-up time from the output envelope"""

import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_wrdata
from .tone import F_RF, STEPS_PER_PERIOD

POINTS_PER_PERIOD = 64


def envelope(t, v, f=F_RF):
    """(centres, amplitudes) of the tone at f, one per whole period from t[0]."""
    period = 1.0 / f
    nper = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if nper < 2:
        raise MeasureError(f"the run holds {nper} period(s) of {f:.6g} Hz")
    step = np.max(np.diff(t))
    if step > period / STEPS_PER_PERIOD:
        raise MeasureError(f"time step {step:.3g} s is coarser than 1/{STEPS_PER_PERIOD} of an RF "
                           "period: limit the transient's maximum step")
    m = POINTS_PER_PERIOD
    phase = (np.arange(m) + 0.5) / m
    grid = t[0] + period * (np.arange(nper)[:, None] + phase[None, :])
    vs = np.interp(grid.ravel(), t, v).reshape(nper, m)
    rot = np.exp(-2j * np.pi * phase)
    amp = 2 * np.abs(vs @ rot) / m
    centres = t[0] + period * (np.arange(nper) + 0.5)
    return centres, amp


def settle(centres, amp, last=20, band_db=1.0, floor=1e-3):
    """Returns (t_settle, final, note)."""
    if last < 1 or last >= len(amp):
        raise MeasureError(f"--last {last} needs at least {last + 1} periods, the run holds {len(amp)}")
    final = float(np.mean(amp[-last:]))
    if final < floor:
        raise MeasureError(f"final envelope {final:.3g} V is below the floor {floor:.3g} V: no tone")
    dev = np.abs(20 * np.log10(np.maximum(amp, 1e-300) / final))
    out = np.flatnonzero(dev > band_db)
    if out.size == 0:
        return float(centres[0]), final, "envelope within the band from the first period"
    i = int(out[-1])
    if i == len(amp) - 1:
        return float(centres[i]), final, "envelope still outside the band in the last period: unsettled"
    frac = (dev[i] - band_db) / (dev[i] - dev[i + 1])
    return float(centres[i] + frac * (centres[i + 1] - centres[i])), final, None


def body(argv):
    """Read the run folder, measure, and return the Report.

    Input: a wrdata file of time and one output voltage (``wrdata wake.txt v(out)``; for a
    differential output write v(outp,outn)). The waveform is resampled linearly onto 64 points
    in each RF period, counted from the first time point; the envelope of period k is its tone
    amplitude, 2 |mean of v exp(-j 2 pi f t)| over the period (the least-squares fit of a sine,
    a cosine and an offset over one whole period), placed at the period's centre. The final value is
    the mean envelope over the last --last periods. The settling time is the time at which the
    envelope last enters and then stays within +-1 dB (--band) of the final value, interpolated
    in dB between period centres, less --edge (the PD edge, seconds):

        t_ns = (t_settle - edge) / 1 ns

    A final envelope below --floor (default 1 mV; the -25 dBm tone gives about 18 mV at a
    matched input) means no tone: it fails. An envelope still outside the band in the last
    period gives the time of that period (the run ends unsettled: a '#' line says so), so a
    run too short to settle never reads small. With --end, only the run up to that time counts,
    the final value too.
    """
    p = cli.parser("measure.envelope", "wake-up time of the output envelope")
    p.add_argument("--file", default="wake.txt",
                   help="wrdata file: time, v(out) (default wake.txt)")
    p.add_argument("--edge", type=float, required=True, help="PD edge time, seconds")
    p.add_argument("--f", type=float, default=F_RF,
                   help="tone frequency, Hz (default 2.45e9)")
    p.add_argument("--last", type=int, default=20,
                   help="periods averaged for the final value (default 20)")
    p.add_argument("--band", type=float, default=1.0,
                   help="settling band, +-dB (default 1)")
    p.add_argument("--floor", type=float, default=1e-3,
                   help="least final envelope, V (default 1e-3)")
    p.add_argument("--name", default="t_ns",
                   help="figure name (default t_ns)")
    p.add_argument("--end", type=float, default=None,
                   help="end of the measured span, seconds, such as a later PD rising edge "
                        "(default: the end of the run)")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    t, v, _ = read_wrdata(os.path.join(d, args.file), 1)
    if not (t[0] <= args.edge <= t[-1]):
        raise MeasureError(f"edge {args.edge:.6g} s is outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    if args.end is not None:
        if not (args.edge < args.end <= t[-1]):
            raise MeasureError(f"--end {args.end:.6g} s is not between the edge and the run's end "
                               f"({t[-1]:.6g} s)")
        keep = t <= args.end
        t, v = t[keep], v[keep]
    centres, amp = envelope(t, v[:, 0], args.f)
    ts, final, note = settle(centres, amp, args.last, args.band, args.floor)
    rep = cli.Report()
    rep.figure(args.name, (ts - args.edge) / 1e-9)
    rep.comment(f"final envelope {final * 1e3:.4g} mV over the last {args.last} periods; "
                f"settled at {ts:.6g} s, edge at {args.edge:.6g} s")
    if note:
        rep.comment(note)
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.envelope", body))
