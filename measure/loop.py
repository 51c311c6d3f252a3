"""Loop gain and phase margin by Tian's probe"""

import glob
import os
import sys

import numpy as np

from . import cli
from .readers import MeasureError, read_wrdata

LATCH_DEG = 6.0  # T within this of the negative real axis at the lowest frequency

def loop_gain(v_a, i_b):
    """T from v(x) of run A and i(vprobe) of run B (complex arrays)."""
    den = 1 + v_a - i_b
    if np.any(den == 0):
        raise MeasureError("1 + v(x)A - i(vprobe)B is zero: the probe runs do not fit together")
    return (i_b - v_a) / den


def wrap180(deg):
    """Angle in degrees wrapped into (-180, 180]."""
    return deg - 360.0 * np.ceil((deg - 180.0) / 360.0)


def margin(phi):
    """PM in degrees from the unwrapped phase phi (degrees) at a crossing."""
    if phi < -180:
        return 180.0 + phi
    return 180.0 - abs(float(wrap180(phi)))


def phase_margin(f, t):
    """Returns (pm_deg, [(f_cross, pm)...]) for loop gain t over frequencies f."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    mag_db = 20 * np.log10(np.maximum(np.abs(t), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase += 360.0 * np.round((float(wrap180(phase[0])) - phase[0]) / 360.0)
    if mag_db[-1] >= 0:
        raise MeasureError(
            f"|T| = {mag_db[-1]:.3g} dB at the top of the sweep ({f[-1]:.4g} Hz): "
            "the last 0 dB crossing is not in the data; widen the sweep")
    t0 = complex(t[0])
    if t0.real < -1 and abs(t0.imag) < abs(t0) * np.sin(np.radians(LATCH_DEG)):
        return -180.0, [(float(f[0]), -180.0)]
    lf = np.log10(f)
    crossings = []
    above = mag_db >= 0
    for i in np.flatnonzero(above[:-1] != above[1:]):
        frac = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        fc = 10 ** (lf[i] + frac * (lf[i + 1] - lf[i]))
        phi = phase[i] + frac * (phase[i + 1] - phase[i])
        crossings.append((float(fc), margin(phi)))
    if not crossings:
        return 180.0, []
    return min(pm for _, pm in crossings), crossings


def read_loop(dirname, name, prefix="loop"):
    fa, va, _ = read_wrdata(os.path.join(dirname, f"{prefix}_{name}_v.txt"), 2, True)
    fb, vb, _ = read_wrdata(os.path.join(dirname, f"{prefix}_{name}_i.txt"), 2, True)
    if len(fa) != len(fb) or not np.allclose(fa, fb, rtol=1e-6, atol=0):
        raise MeasureError(f"loop {name}: the two runs have different sweeps")
    return fa, loop_gain(va[:, 0], vb[:, 1])


def body(argv):
    """Read the run folder, measure, and return the Report.

    The probe is Tian's (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001).

    Probe, at the point where the loop is broken (write it exactly so):

            Vprobe x y dc 0 ac {va}        V(x) - V(y) = va; i(vprobe) flows x -> source -> y
            Iprobe 0 x dc 0 ac {ia}        ia is pushed into node x

      * x is the LOAD side: the node that feeds on into the loop (the input of the stage the
        loop signal reaches next, and whatever else loads that node);
      * y is the DRIVING side: the output of the stage that drives the break point.
      Going round the loop in the signal's direction: x -> circuit -> y -> Vprobe -> x.
      Swapping x and y gives a wrong answer, not a warning.

    Two ac runs, the same sweep (``alter @vprobe[acmag] = 1`` and so on between them):
        run A: va = 1, ia = 0   ->  wrdata loop_NAME_v.txt v(x) i(vprobe)
        run B: va = 0, ia = 1   ->  wrdata loop_NAME_i.txt v(x) i(vprobe)
    (each file: complex, so ``f re im f re im``, or the wr_singlescale layout).

    With the rest of the circuit a two-port seen from x and y, Middlebrook's voltage and current
    ratios are Tv = (1 - vA)/vA and Ti = iB/(1 - iB), where vA = v(x) of run A and iB =
    i(vprobe) of run B, and Tian's loop gain, equal to Middlebrook's general result
    T = (Tv Ti - 1)/(Tv + Ti + 2), reduces to

            1 + T = 1 / (1 + vA - iB),     T = (iB - vA) / (1 + vA - iB).

    T is the return ratio with the negative sign of negative feedback taken in: a loop that
    feeds back negatively has T > 0 at low frequency, and poles where T = -1. The other two
    readings (i(vprobe) of run A, v(x) of run B) carry no further information for T; they are
    read and checked only.

    Phase margin, at every crossing of |T| through 0 dB (interpolated linearly in dB against
    log frequency, the phase likewise): phi is arg T unwrapped along the sweep from the lowest
    frequency, where it is taken in (-180, 180]; PM = 180 + phi where phi < -180 (past the
    critical point: a negative margin), else PM = 180 - |phi wrapped into (-180, 180]|, the
    angle from the critical point. A loop whose |T| stays below 0 dB over the sweep has
    PM = 180. One that is still above 0 dB at the top of the sweep fails (widen the sweep).
    A loop whose T at the lowest frequency lies on the negative real axis (within 6 deg)
    beyond -1 feeds back positively with gain: its closed loop has a real right-half-plane pole
    (it latches), and it reads PM = -180 whatever its crossings.

    Check the convention on a new deck: a negative-feedback loop reads T > 0 (phase near 0) at
    low frequency; the '#' line of each loop gives T at the lowest frequency. The same loop
    probed with x and y swapped reads about -A/(1 + 2A), near -1/2, and so a false 180.

    Figures: pm_NAME_deg for every loop_NAME_v.txt (with its loop_NAME_i.txt), and pm_deg, the
    least of them; '#' lines give every crossing frequency and the worst one of each loop.
    --prefix P reads the family P_NAME_v.txt / P_NAME_i.txt instead (a plain word with no '_'), and
    --worst-name names the family's least margin, so loops judged apart (the input stage's loop against
    the active inductors' own loops) share a run folder without one family's worst standing for the other.
    """
    p = cli.parser("measure.loop", "phase margin of each loop from Tian's probe")
    p.add_argument("--prefix", default="loop",
                   help="file family PREFIX_NAME_v.txt / PREFIX_NAME_i.txt (default loop)")
    p.add_argument("--worst-name", default="pm_deg",
                   help="figure name of the worst over the family (default pm_deg)")
    args = p.parse_args(argv)
    d = cli.run_dir(args)
    pre = args.prefix
    if not pre or "_" in pre or "/" in pre or "*" in pre:
        raise MeasureError(f"bad --prefix {pre!r}: a plain word with no '_'")
    def found(kind):
        pat = os.path.join(glob.escape(d), f"{pre}_*_{kind}.txt")
        return {os.path.basename(q)[len(pre) + 1:-6] for q in glob.glob(pat)}

    names = sorted(found("v"))
    orphans = sorted(found("i") - set(names))
    if orphans:
        raise MeasureError(f"no voltage run ({pre}_NAME_v.txt) for " + ", ".join(orphans))
    if not names:
        raise MeasureError(f"no {pre}_*_v.txt in {d}")
    rep = cli.Report()
    results = []
    for name in names:
        f, t = read_loop(d, name, pre)
        pm, crossings = phase_margin(f, t)
        results.append((pm, name, crossings, float(f[0]), complex(t[0])))
    for pm, name, crossings, f0, t0 in results:
        rep.figure(f"pm_{name}_deg", pm)
        rep.comment(f"loop {name}: T = {20 * np.log10(abs(t0)):.4g} dB at "
                    f"{np.degrees(np.angle(t0)):.4g} deg at the lowest frequency {f0:.4g} Hz")
        if pm == -180.0:
            rep.comment(f"loop {name}: positive feedback with |T| > 1 at the lowest frequency: "
                        "the loop latches")
        if not crossings:
            rep.comment(f"loop {name}: |T| below 0 dB over the sweep, PM taken as 180")
        for fc, pmc in crossings:
            rep.comment(f"loop {name}: 0 dB crossing at {fc:.6g} Hz, PM {pmc:.4g} deg")
    pm, name, crossings, _, _ = min(results, key=lambda r: r[0])
    rep.figure(args.worst_name, pm)
    if crossings:
        fc = min(crossings, key=lambda c: c[1])[0]
        rep.comment(f"worst: loop {name} at {fc:.6g} Hz")
    else:
        rep.comment(f"worst: loop {name}, no 0 dB crossing")
    return rep


if __name__ == "__main__":
    sys.exit(cli.main("measure.loop", body))
