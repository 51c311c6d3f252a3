"""measure.loop: Tian's probe on an ngspice loop of known phase margin, and the PM rules."""

import os
import shutil
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from test_measure_helpers import (CASES, assert_fails, comments, figures, run_cli,
                                  write_wrdata)
from measure.loop import phase_margin


def two_pole(f):
    """The loop of tests/cases/measure/loop_twopole.cir, closed form."""
    s = 2j * np.pi * np.asarray(f)
    return (1e-3 * 10e3 / (1 + s * 10e3 * 15.9155e-12)) * (10e-3 * 1e3 / (1 + s * 1e3 * 1.59155e-12))


def test_ngspice_two_pole_loop(tmp_path):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    proc = subprocess.run([exe, "-b", os.path.join(CASES, "loop_twopole.cir")], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    fc = brentq(lambda f: abs(two_pole(f)) - 1, 1e6, 1e9)
    pm = 180 + np.degrees(np.angle(two_pole(fc)))
    assert 50 < pm < 55
    out = run_cli("loop", "--dir", tmp_path)
    assert out.returncode == 0, out.stderr
    fig = figures(out.stdout)
    assert abs(fig["pm_twopole_deg"] - pm) < 0.2
    assert fig["pm_deg"] == fig["pm_twopole_deg"]
    line = [c for c in comments(out.stdout) if "crossing" in c][0]
    assert abs(float(line.split(" at ")[1].split()[0]) / fc - 1) < 0.005


def write_loop(d, name, f, t, prefix="loop"):
    """Probe files for loop gain t: with v(x)A = 0, i(vprobe)B = T / (1 + T)."""
    zero = np.zeros(len(f), complex)
    write_wrdata(d / f"{prefix}_{name}_v.txt", f, [zero, 0.1 * np.ones(len(f))], complex_values=True)
    write_wrdata(d / f"{prefix}_{name}_i.txt", f, [0.3 * np.ones(len(f)), t / (1 + t)],
                 complex_values=True)


F = np.logspace(3, 11, 801)


def pole_fn(a0, *fp):
    """T(f) = a0 / prod(1 + j f / fp), as a function."""
    def t(f):
        out = a0 * np.ones(np.shape(f), complex)
        for p in fp:
            out = out / (1 + 1j * np.asarray(f) / p)
        return out
    return t


def poles(a0, *fp):
    return pole_fn(a0, *fp)(F)


def exact_pm(a0, *fp):
    """Closed form: the crossing by root finding, the phase as the sum of the poles' lags."""
    t = pole_fn(a0, *fp)
    fc = brentq(lambda x: abs(t(x)) - 1, F[0], F[-1])
    return 180 - sum(np.degrees(np.arctan(fc / p)) for p in fp) + (180 if a0 < 0 else 0)


def test_worst_loop_in_either_order(tmp_path):
    good = poles(1000, 1e4, 1e9)            # PM near 90
    bad = poles(1000, 1e4, 3e6, 3e7)        # three poles: a small margin
    for first, second in ((bad, good), (good, bad)):
        for q in tmp_path.glob("loop_*"):
            q.unlink()
        write_loop(tmp_path, "a", F, first)
        write_loop(tmp_path, "b", F, second)
        proc = run_cli("loop", "--dir", tmp_path)
        assert proc.returncode == 0, proc.stderr
        fig = figures(proc.stdout)
        pm_bad = phase_margin(F, bad)[0]
        assert fig["pm_deg"] == min(fig["pm_a_deg"], fig["pm_b_deg"])
        assert abs(fig["pm_deg"] - pm_bad) < 1e-3
        assert pm_bad < 40 and phase_margin(F, good)[0] > 80


def test_pm_rules():
    # two poles: PM against the sampled closed form
    assert abs(phase_margin(F, poles(100, 1e6, 1e8))[0] - exact_pm(100, 1e6, 1e8)) < 0.05
    # beyond -180 at the crossing: a negative margin, not its mirror
    pm = phase_margin(F, poles(1000, 1e5, 1e6, 2e6))[0]
    assert pm < -10 and abs(pm - exact_pm(1000, 1e5, 1e6, 2e6)) < 0.1
    # below 0 dB everywhere
    assert phase_margin(F, poles(0.5, 1e6, 1e7)) == (180.0, [])
    # positive feedback at low frequency with |T| > 1 latches, whatever the crossing says
    assert phase_margin(F, -poles(1.5, 1e6))[0] == -180
    # positive feedback below 0 dB: no crossing
    assert phase_margin(F, -poles(0.9, 1e6))[0] == 180


@pytest.mark.parametrize("worst", [1, 2])
def test_every_crossing_counts(worst):
    # |T| falls through 0 dB at 10^5.4 Hz, rises through it at 10^6.333 and falls at 10^8.667;
    # the phase is -150 deg at the rising crossing (worst = 1) or at the last one (worst = 2)
    mag_db = np.interp(np.log10(F), [3, 6, 7, 8, 9, 11], [20, -5, 10, 10, -5, -40])
    knots = [3, 5.4, 6 + 1 / 3, 7.5, 8 + 2 / 3, 11]
    phase = np.interp(np.log10(F), knots, [-90, -98, -150 if worst == 1 else -110,
                                           -120, -150 if worst == 2 else -110, -200])
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase))
    pm, crossings = phase_margin(F, t)
    assert len(crossings) == 3
    assert abs(pm - 30) < 0.5
    assert min(crossings, key=lambda c: c[1]) is crossings[worst]


def test_failures(tmp_path):
    assert_fails(run_cli("loop", "--dir", tmp_path))                 # no loop
    write_loop(tmp_path, "a", F, poles(100, 1e6, 1e8))
    (tmp_path / "loop_a_i.txt").unlink()
    assert_fails(run_cli("loop", "--dir", tmp_path))                 # one run missing
    write_loop(tmp_path, "a", F, poles(100, 1e6, 1e8))
    (tmp_path / "loop_a_v.txt").unlink()
    assert_fails(run_cli("loop", "--dir", tmp_path))                 # the other missing
    write_loop(tmp_path, "a", F[:400], poles(100, 1e6, 1e8)[:400])   # sweep stops above 0 dB
    assert_fails(run_cli("loop", "--dir", tmp_path))
    write_loop(tmp_path, "a", F, poles(100, 1e6, 1e8))
    p = tmp_path / "loop_a_i.txt"
    p.write_text("\n".join(line.rsplit(" ", 2)[0] for line in p.read_text().splitlines()))
    assert_fails(run_cli("loop", "--dir", tmp_path))                 # a column short


def test_prefix_keeps_families_apart(tmp_path):
    # the input loop (family loop) and the AIs' own loops (family ailoop) share a run folder; each
    # family's worst is its own, in either order of which family holds the worse loop
    good = poles(1000, 1e4, 1e9)
    bad = poles(1000, 1e4, 3e6, 3e7)
    pm_good, pm_bad = phase_margin(F, good)[0], phase_margin(F, bad)[0]
    for in_loop, in_ai in ((good, bad), (bad, good)):
        for q in tmp_path.glob("*.txt"):
            q.unlink()
        write_loop(tmp_path, "in50", F, in_loop)
        write_loop(tmp_path, "ai1", F, in_ai, prefix="ailoop")
        fig = figures(run_cli("loop", "--dir", tmp_path).stdout)
        assert set(fig) == {"pm_in50_deg", "pm_deg"}
        assert abs(fig["pm_deg"] - phase_margin(F, in_loop)[0]) < 1e-3
        proc = run_cli("loop", "--dir", tmp_path, "--prefix", "ailoop", "--worst-name", "pm_ai_deg")
        assert proc.returncode == 0, proc.stderr
        fig = figures(proc.stdout)
        assert set(fig) == {"pm_ai1_deg", "pm_ai_deg"}
        assert abs(fig["pm_ai_deg"] - phase_margin(F, in_ai)[0]) < 1e-3
    assert pm_bad < 40 < 80 < pm_good
    # a family with no files, or a prefix that could match another family, fails
    assert_fails(run_cli("loop", "--dir", tmp_path, "--prefix", "nothere"))
    assert_fails(run_cli("loop", "--dir", tmp_path, "--prefix", "ai_loop"))
