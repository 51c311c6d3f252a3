"""measure.edges: the output pulse at the PD edges."""

import numpy as np

from test_measure_helpers import assert_fails, figures, nonuniform_time, run_cli, write_wrdata

F0 = 2.45e9
FALL = 100e-9
RISE = 600e-9
T_END = 900e-9
A = 0.1


def pulse(t, at, height, width=5e-9):
    """A Gaussian pulse of the given height (V) centred at `at`."""
    return height * np.exp(-0.5 * ((t - at) / width) ** 2)


def tone_on(t):
    """Envelope: zero until 200 ns, A by 300 ns, off 10 ns after RISE."""
    ramp = np.clip((t - 200e-9) / 100e-9, 0, 1)
    return A * ramp * (t < RISE + 10e-9)


def run(tmp_path, extra_wave, *args, amp=tone_on):
    t = nonuniform_time(T_END, 10e-12, seed=3)
    v = amp(t) * np.sin(2 * np.pi * F0 * t + 0.4) + extra_wave(t)
    write_wrdata(tmp_path / "wake.txt", t, [v])
    return run_cli("edges", "--dir", tmp_path, "--fall", FALL, "--rise", RISE, *args)


def test_pulse_before_the_tone(tmp_path):
    # -0.3 V at 150 ns, while the tone is off: 20 log10(0.3/0.1) = 9.54 dB; nothing at the rise
    proc = run(tmp_path, lambda t: pulse(t, 150e-9, -0.3))
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert abs(fig["fall_peak_db"] - 9.542) < 0.05
    assert 0 <= fig["rise_excess_mv"] < 1.0


def test_pulse_on_the_tone(tmp_path):
    # a slow +30 mV bump at 400 ns rides on the settled tone: (0.1 + 0.03)/0.1 = 2.28 dB
    proc = run(tmp_path, lambda t: pulse(t, 400e-9, 0.03, 20e-9))
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["fall_peak_db"] - 2.279) < 0.05


def test_rise_pulse(tmp_path):
    # +0.16 V at 640 ns, after the tone has gone: 160 - 100 = 60 mV; nothing at the fall
    proc = run(tmp_path, lambda t: pulse(t, 640e-9, 0.16))
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert abs(fig["rise_excess_mv"] - 60) < 0.5
    assert 0 <= fig["fall_peak_db"] < 0.05


def test_negative_rise_pulse_counts(tmp_path):
    proc = run(tmp_path, lambda t: pulse(t, 640e-9, -0.16))
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["rise_excess_mv"] - 60) < 0.5


def test_greatest_in_either_order(tmp_path):
    # two pulses at each edge, the larger first and then second: the larger counts both ways
    for first, second in ((-0.3, -0.2), (-0.2, -0.3)):
        proc = run(tmp_path, lambda t: pulse(t, 120e-9, first) + pulse(t, 170e-9, second)
                   + pulse(t, 630e-9, -first / 2) + pulse(t, 700e-9, -second / 2))
        assert proc.returncode == 0, proc.stderr
        fig = figures(proc.stdout)
        assert abs(fig["fall_peak_db"] - 9.542) < 0.05
        assert abs(fig["rise_excess_mv"] - 50) < 0.5


def test_edges_not_swapped(tmp_path):
    # the settled envelope is read before the rising edge: with the edges swapped the run fails
    t = nonuniform_time(T_END, 10e-12, seed=3)
    write_wrdata(tmp_path / "wake.txt", t, [tone_on(t) * np.sin(2 * np.pi * F0 * t)])
    assert_fails(run_cli("edges", "--dir", tmp_path, "--fall", RISE, "--rise", FALL))


def test_failures(tmp_path):
    assert_fails(run_cli("edges", "--dir", tmp_path, "--fall", FALL, "--rise", RISE))  # missing
    (tmp_path / "wake.txt").write_text("0 0.1\n1e-9 garbled\n")
    assert_fails(run_cli("edges", "--dir", tmp_path, "--fall", FALL, "--rise", RISE))
    # no tone
    assert_fails(run(tmp_path, lambda t: pulse(t, 150e-9, -0.3), amp=lambda t: 0 * t))
    # a rising edge too near the end of the run
    t = nonuniform_time(T_END, 10e-12, seed=3)
    write_wrdata(tmp_path / "wake.txt", t, [tone_on(t) * np.sin(2 * np.pi * F0 * t)])
    assert_fails(run_cli("edges", "--dir", tmp_path, "--fall", FALL, "--rise", T_END - 1e-9))
    # coarse steps
    t = np.linspace(0, T_END, 11251)
    write_wrdata(tmp_path / "wake.txt", t, [tone_on(t) * np.sin(2 * np.pi * F0 * t)])
    assert_fails(run_cli("edges", "--dir", tmp_path, "--fall", FALL, "--rise", RISE))
