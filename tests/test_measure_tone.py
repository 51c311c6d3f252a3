"""measure.tone on a non-uniform grid, and the gain and power CLIs built on it."""

import numpy as np
import pytest

from test_measure_helpers import assert_fails, figures, nonuniform_time, run_cli, write_wrdata
from measure import tone
from measure.readers import MeasureError

F0 = 2.45e9


def test_fit_recovers_amplitude_phase_offset():
    t = nonuniform_time(40e-9, 20e-12, seed=7)
    # steps cluster where a real simulator would put them: finer around the fast 3rd harmonic
    v = 0.7 + 0.123 * np.cos(2 * np.pi * F0 * t + 0.4) + 0.08 * np.cos(6 * np.pi * F0 * t + 1.0)
    amp, phi, off = tone.fit(t, v, 5e-9, 5e-9 + 40 / F0)
    assert abs(amp - 0.123) < 1e-4 and abs(phi - 0.4) < 1e-3 and abs(off - 0.7) < 1e-4


def test_fit_weights_time_not_samples():
    # dense samples in the first half period only: an unweighted fit would favour them
    period = 1 / F0
    t = np.concatenate([np.linspace(0, period / 2, 400, endpoint=False),
                        np.linspace(period / 2, 20 * period, 1000)])
    v = 0.1 * np.sin(2 * np.pi * F0 * t) + 0.05 * np.sin(4 * np.pi * F0 * t)
    assert abs(tone.fit(t, v, 0, 20 * period)[0] - 0.1) < 5e-4


def test_mean_is_time_weighted():
    t = np.array([0, 1, 1.001, 1.002, 1.003, 4.0])
    y = np.array([0, 0, 1, 1, 1, 1.0])   # 0 until 1, ramp, then 1
    assert abs(tone.mean(t, y, 0, 4) - (0.0005 + 2.999) / 4) < 1e-12
    assert abs(tone.mean(t, y, 2, 3) - 1) < 1e-12


def test_fit_refuses_coarse_steps_and_short_windows():
    t = np.linspace(0, 10e-9, 301)      # 33 ps steps pass (T/8 = 51 ps), 67 ps do not
    v = np.sin(2 * np.pi * F0 * t)
    tone.fit(t, v, 0, 10e-9)
    with pytest.raises(MeasureError, match="coarser"):
        tone.fit(t[::2], v[::2], 0, 10e-9)
    with pytest.raises(MeasureError, match="shorter"):
        tone.fit(t, v, 0, 0.5 / F0)
    with pytest.raises(MeasureError, match="outside"):
        tone.fit(t, v, 0, 11e-9)


def gain_file(d, a_in, a_out, name="gain.txt"):
    t = nonuniform_time(30e-9, 15e-12, seed=11)
    vin = 0.9 + a_in * np.sin(2 * np.pi * F0 * t)
    vout = 1.1 + a_out * np.sin(2 * np.pi * F0 * t - 2.0) + 0.3 * a_out * np.sin(4 * np.pi * F0 * t)
    write_wrdata(d / name, t, [vin, vout])


def test_gain(tmp_path):
    gain_file(tmp_path, 17.8e-3, 17.8e-3 * 10 ** (12.3 / 20))
    proc = run_cli("gain", "--dir", tmp_path, "--window", "10e-9:30e-9")
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["gain_db"] - 12.3) < 0.01
    gain_file(tmp_path, 17.8e-3, 17.8e-3 * 10 ** (-4 / 20), name="g2.txt")
    proc = run_cli("gain", "--dir", tmp_path, "--file", "g2.txt", "--window", "10e-9:30e-9",
                   "--name", "system_gain_db")
    assert abs(figures(proc.stdout)["system_gain_db"] + 4) < 0.01


def test_gain_failures(tmp_path):
    assert_fails(run_cli("gain", "--dir", tmp_path, "--window", "1e-9:2e-9"))   # missing file
    gain_file(tmp_path, 0.0, 0.1)
    assert_fails(run_cli("gain", "--dir", tmp_path, "--window", "10e-9:30e-9"))  # no input tone
    gain_file(tmp_path, 0.01, 0.1)
    assert_fails(run_cli("gain", "--dir", tmp_path, "--window", "10e-9:40e-9"))  # past the end
    p = tmp_path / "gain.txt"
    p.write_text(p.read_text().replace("e-09 ", "e-09  0.5 ", 1))                # extra column
    assert_fails(run_cli("gain", "--dir", tmp_path, "--window", "10e-9:30e-9"))


def supply_file(d, pairs):
    t = nonuniform_time(20e-9, 15e-12, seed=4)
    cols = []
    for vdd, i_draw in pairs:
        ripple = 0.3 * i_draw * np.sin(2 * np.pi * F0 * t)
        cols += [vdd + 1e-3 * np.sin(2 * np.pi * F0 * t + 1), -(i_draw + ripple)]  # ngspice sign
    write_wrdata(d / "power.txt", t, cols)


def test_power_sign_and_sum(tmp_path):
    supply_file(tmp_path, [(1.8, 10e-3)])
    proc = run_cli("power", "--dir", tmp_path, "--window", "2e-9:18e-9")
    assert proc.returncode == 0, proc.stderr
    # mean of (1.8 + a sin(x+1)) (i + 0.3 i sin x) = 1.8 i + 0.5 a 0.3 i cos 1
    expect = (1.8 * 10e-3 + 0.5 * 1e-3 * 3e-3 * np.cos(1)) * 1e3
    assert abs(figures(proc.stdout)["p_mw"] - expect) < 2e-3
    supply_file(tmp_path, [(1.8, 10e-3), (3.3, 2e-3)])
    fig = figures(run_cli("power", "--dir", tmp_path, "--window", "2e-9:18e-9",
                          "--current-name", "idd_ua").stdout)
    assert abs(fig["p_mw"] - (18 + 6.6)) < 5e-3
    assert abs(fig["idd_ua"] - 12000) < 1


def test_power_failures(tmp_path):
    assert_fails(run_cli("power", "--dir", tmp_path, "--window", "2e-9:18e-9"))
    t = np.linspace(0, 20e-9, 100)
    write_wrdata(tmp_path / "power.txt", t, [t + 1, t + 2, t + 3], singlescale=True)  # 3 vectors
    assert_fails(run_cli("power", "--dir", tmp_path, "--window", "2e-9:18e-9"))
    assert run_cli("power", "--dir", tmp_path).returncode == 2               # no window
