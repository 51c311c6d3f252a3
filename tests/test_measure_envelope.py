"""measure.envelope: settling of a tone's envelope after the PD edge."""

import numpy as np

from test_measure_helpers import assert_fails, figures, nonuniform_time, run_cli, write_wrdata

F0 = 2.45e9
EDGE = 100e-9
T_END = 800e-9


def waveform(t, amp, offset=None):
    """A tone with envelope amp(t) on a moving DC level, with a 2nd harmonic."""
    off = 0.9 - 0.2 * np.exp(-np.maximum(t - EDGE, 0) / 50e-9) if offset is None else offset
    return off + amp * np.sin(2 * np.pi * F0 * t + 0.3) + 0.2 * amp * np.sin(4 * np.pi * F0 * t)


def rising(t, delay=50e-9, tau=100e-9, a=0.05):
    x = np.maximum(t - EDGE - delay, 0) / tau
    return a * (1 - np.exp(-x))


def expected_ns(amp_fn, last=20, t_end=T_END):
    """Closed-form answer on a fine grid: the final value is the mean over the last periods."""
    t = np.linspace(EDGE, t_end, 2_000_001)
    a = amp_fn(t)
    final = np.mean(amp_fn(t_end - (np.arange(last * 64) + 0.5) / (64 * F0)))
    out = np.flatnonzero(np.abs(20 * np.log10(np.maximum(a, 1e-30) / final)) > 1.0)
    return (t[out[-1]] - EDGE) / 1e-9


def run(tmp_path, amp_fn, *extra, offset=None):
    t = nonuniform_time(T_END, 10e-12, seed=5)
    write_wrdata(tmp_path / "wake.txt", t, [waveform(t, amp_fn(t), offset)])
    return run_cli("envelope", "--dir", tmp_path, "--edge", EDGE, *extra)


def test_exponential_rise(tmp_path):
    # 20 log10(1 - exp(-x)) = -1 dB near x = 2.2: about 50 ns + 2.2 tau = 270 ns
    proc = run(tmp_path, rising)
    assert proc.returncode == 0, proc.stderr
    expect = expected_ns(rising)
    assert abs(expect - 270.65) < 0.1
    assert abs(figures(proc.stdout)["t_ns"] - expect) < 0.5


def test_overshoot_counts_until_last_entry(tmp_path):
    # rises within 20 ns, overshoots by 3 dB, and falls back into the band near 220 ns
    def amp(t):
        x = np.maximum(t - EDGE, 0)
        return 0.05 * (1 - np.exp(-x / 5e-9)) * (1 + 0.4125 * np.exp(-x / 200e-9))
    proc = run(tmp_path, amp)
    assert proc.returncode == 0, proc.stderr
    expect = expected_ns(amp)
    assert 215 < expect < 225
    assert abs(figures(proc.stdout)["t_ns"] - expect) < 0.5


def test_unsettled_reads_late(tmp_path):
    # a slow 3 dB ripple on the envelope never settles: the last excursion is near the end
    proc = run(tmp_path, lambda t: rising(t, 0, 10e-9) * (1 + 0.35 * np.sin(2 * np.pi * t / 60e-9)))
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["t_ns"] > (T_END - EDGE) / 1e-9 - 60


def test_edge_is_subtracted(tmp_path):
    a = figures(run(tmp_path, rising).stdout)["t_ns"]
    t = nonuniform_time(T_END, 10e-12, seed=5)
    write_wrdata(tmp_path / "wake.txt", t, [waveform(t, rising(t))])
    b = figures(run_cli("envelope", "--dir", tmp_path, "--edge", 0).stdout)["t_ns"]
    assert abs(b - a - 100) < 1e-6


def test_absent_tone_fails(tmp_path):
    proc = run(tmp_path, lambda t: 1e-4 * np.ones_like(t))
    assert_fails(proc)
    assert "no tone" in proc.stderr


def test_failures(tmp_path):
    assert_fails(run_cli("envelope", "--dir", tmp_path, "--edge", EDGE))    # missing file
    t = np.linspace(0, T_END, 10001)       # 80 ps steps: coarser than T/8 = 51 ps
    write_wrdata(tmp_path / "wake.txt", t, [np.sin(2 * np.pi * F0 * t)])
    assert_fails(run_cli("envelope", "--dir", tmp_path, "--edge", EDGE))
    t = nonuniform_time(T_END, 10e-12)
    write_wrdata(tmp_path / "wake.txt", t, [waveform(t, rising(t))])
    assert_fails(run_cli("envelope", "--dir", tmp_path, "--edge", 2e-6))   # edge after the run


def test_end_cuts_the_run(tmp_path):
    # the tone stops at 600 ns: measured to the end it never settles, with --end 550 ns it does
    def amp(t):
        return rising(t) * (t < 600e-9)
    t = nonuniform_time(T_END, 10e-12, seed=5)
    write_wrdata(tmp_path / "wake.txt", t, [waveform(t, amp(t))])
    whole = run_cli("envelope", "--dir", tmp_path, "--edge", EDGE)
    assert_fails(whole)
    cut = run_cli("envelope", "--dir", tmp_path, "--edge", EDGE, "--end", 550e-9)
    assert cut.returncode == 0, cut.stderr
    expect = expected_ns(amp, t_end=550e-9)
    assert abs(expect - 257.4) < 0.5
    assert abs(figures(cut.stdout)["t_ns"] - expect) < 0.5
    assert_fails(run_cli("envelope", "--dir", tmp_path, "--edge", EDGE, "--end", 50e-9))
    assert_fails(run_cli("envelope", "--dir", tmp_path, "--edge", EDGE, "--end", 2e-6))
