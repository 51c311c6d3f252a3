"""measure.testmode: the tester's estimate against the pin-to-pin gain, per code."""

import numpy as np
import pytest

from test_measure_helpers import (assert_fails, comments, figures, nonuniform_time, run_cli,
                                  write_wrdata)

F0 = 2.45e9
K_TAP = 0.25
A_IN = 17.8e-3
GAINS = [-1.0, 3.0, 6.5, 11.0]                 # pin-to-pin, dB, codes 0..3
WINDOWS = {"off": (10e-9, 30e-9), "in": (40e-9, 60e-9),
           "out0": (70e-9, 90e-9), "out1": (100e-9, 120e-9),
           "out2": (130e-9, 150e-9), "out3": (160e-9, 180e-9)}
R_OFF = 0.1
C_DET = 50.0                                   # detector: reading - R_off = C (tapped amplitude)^2


def write_case(d, errors, r_out_override=None):
    """ATEST readings made so that the estimate of code K is GAINS[K] + errors[K]."""
    t = nonuniform_time(190e-9, 30e-12, seed=9)
    atest = np.full(len(t), R_OFF)
    rf_out_amp = np.zeros(len(t))
    lo, hi = WINDOWS["in"]
    atest[(t >= lo - 5e-9) & (t <= hi + 5e-9)] = R_OFF + C_DET * A_IN ** 2
    for k, (g, e) in enumerate(zip(GAINS, errors)):
        lo, hi = WINDOWS[f"out{k}"]
        sel = (t >= lo - 5e-9) & (t <= hi + 5e-9)
        a_out = A_IN * 10 ** (g / 20)
        rf_out_amp[sel] = a_out
        reading = R_OFF + C_DET * (K_TAP * a_out) ** 2 * 10 ** (e / 10)   # output tapped by k
        if r_out_override and k in r_out_override:
            reading = r_out_override[k]
        atest[sel] = reading
    atest = atest + 1e-4 * np.sin(2 * np.pi * F0 * t)      # ripple of the detector
    rf_in = A_IN * np.sin(2 * np.pi * F0 * t)
    rf_out = 0.9 + rf_out_amp * np.sin(2 * np.pi * F0 * t + 1.1)
    write_wrdata(d / "testmode.txt", t, [atest, rf_in, rf_out])


def args(d):
    out = ["--dir", d, "--k", K_TAP]
    for name, (lo, hi) in WINDOWS.items():
        out += [f"--{name}", f"{lo}:{hi}"]
    return out


@pytest.mark.parametrize("errors, worst", [([0, 0.3, -0.7, 1.2], 3), ([-1.2, 0.7, -0.3, 0], 0)])
def test_estimate_reference_and_worst(tmp_path, errors, worst):
    write_case(tmp_path, errors)
    proc = run_cli("testmode", *args(tmp_path))
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    for k in range(4):
        assert abs(fig[f"ref_code{k}_db"] - GAINS[k]) < 0.01
        assert abs(fig[f"est_code{k}_db"] - (GAINS[k] + errors[k])) < 0.01
        assert abs(fig[f"err_code{k}_db"] - abs(errors[k])) < 0.02
    assert abs(fig["err_db"] - 1.2) < 0.02 and abs(fig[f"err_code{worst}_db"] - 1.2) < 0.02
    assert abs(fig["r_off_mv"] - 100) < 0.01
    assert abs(fig["r_in_mv"] - (R_OFF + C_DET * A_IN ** 2) * 1e3) < 0.01


def test_non_positive_difference_fails_loudly(tmp_path):
    write_case(tmp_path, [0, 0, 0, 0], r_out_override={1: R_OFF - 1e-3})
    proc = run_cli("testmode", *args(tmp_path))
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert fig["err_db"] == 99 and fig["err_code1_db"] == 99
    assert "est_code1_db" not in fig and fig["err_code2_db"] < 0.02
    assert any("code 1" in c and "not positive" in c for c in comments(proc.stdout))


def test_failures(tmp_path):
    assert_fails(run_cli("testmode", *args(tmp_path)))                # missing file
    write_case(tmp_path, [0, 0, 0, 0])
    bad = args(tmp_path)
    bad[bad.index("--out2") + 1] = "130e-9:200e-9"                    # past the end
    assert_fails(run_cli("testmode", *bad))
    p = tmp_path / "testmode.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:50] + [" ".join(lines[50].split()[:-2])] + lines[51:]))
    assert_fails(run_cli("testmode", *args(tmp_path)))
    assert run_cli("testmode", "--dir", tmp_path, "--k", K_TAP).returncode == 2   # no windows
