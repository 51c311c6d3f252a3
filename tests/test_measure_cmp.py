"""measure.cmp: the level comparator's offset, decision time and kickback."""

import numpy as np

from test_measure_helpers import assert_fails, figures, run_cli, write_wrdata

VDD = 1.8
T_AZ = 100e-9
PERIOD = 50e-9
T_S0 = 150e-9
N = 40
RO = 0.9
EDGE = 0.2e-9
# dec steps within a 0.05 ns sample and strobe crosses half VDD EDGE/2 after its start
LAG = 0.125e-9


def schedule(offset, t_up=1e-9, t_down=2e-9, kick=0.0, kick_at=None):
    """Ideal comparator: dec = (rise - inn > offset), decided t_up or t_down after each strobe.

    Strobes in pairs, a far value and then a test value: the first half sweeps the test values up
    from -2.5 mV (far value -10 mV), the second down from +2.5 mV (far value +10 mV).
    """
    half = N // 2
    up = [v for pair in zip([-10e-3] * (half // 2), np.linspace(-2.5e-3, 2.5e-3, half // 2)) for v in pair]
    down = [v for pair in zip([10e-3] * (half // 2), np.linspace(2.5e-3, -2.5e-3, half // 2)) for v in pair]
    inn = up + down
    t = np.arange(0, T_S0 + N * PERIOD + 20e-9, 0.05e-9)
    strobe = np.zeros_like(t)
    inn_w = np.full_like(t, inn[0])
    dec = np.zeros_like(t)
    state = 0.0
    for k, x in enumerate(inn):
        r = T_S0 + k * PERIOD
        strobe += VDD * np.clip((t - r) / EDGE, 0, 1) * np.clip((r + PERIOD / 2 - t) / EDGE, 0, 1)
        inn_w[t >= r - 35e-9] = x
        new = VDD if (0.0 - x) > offset else 0.0
        delay = t_up if new > state else t_down
        dec[t >= r] = np.where(t[t >= r] < r + delay, state, new)
        state = new
    az = VDD * np.clip((T_AZ - t) / EDGE, 0, 1)
    ro = np.full_like(t, RO)
    if kick:
        ro += kick * np.exp(-((t - kick_at) / 0.3e-9) ** 2)
    return t, [strobe, az, inn_w, ro, dec]


def run(tmp_path, t, cols, *extra):
    write_wrdata(tmp_path / "cmp.txt", t, cols)
    half = T_S0 + (N // 2) * PERIOD - 1e-9
    return run_cli("cmp", "--dir", tmp_path, "--up", f"{T_S0 - 1e-9}:{half}",
                   "--down", f"{half}:{T_S0 + N * PERIOD - 1e-9}", *extra)


def test_known_offset_and_time(tmp_path):
    # trip point +0.6 mV: u = -inn, so decisions split between test values; 1.5 ns decisions
    t, cols = schedule(0.6e-3, t_up=1.5e-9, t_down=1.5e-9)
    proc = run(tmp_path, t, cols)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert abs(fig["offset_up_mv"] - 0.6) < 0.2
    assert abs(fig["offset_down_mv"] - 0.6) < 0.2
    assert abs(fig["offset_mv"] - 0.6) < 0.2
    assert abs(fig["t_dec_ns"] - (1.5e-9 - LAG) * 1e9) < 0.02
    assert fig["kick_mv"] < 1e-6


def test_negative_offset_is_a_magnitude(tmp_path):
    t, cols = schedule(-1.2e-3)
    proc = run(tmp_path, t, cols)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert fig["offset_up_mv"] < -1.0
    assert abs(fig["offset_mv"] - 1.2) < 0.2


def test_slower_edge_counts_in_either_order(tmp_path):
    # the slower of the rising and falling decisions is the figure, whichever it is
    for t_up, t_down in ((1e-9, 4e-9), (4e-9, 1e-9)):
        t, cols = schedule(0.3e-3, t_up=t_up, t_down=t_down)
        proc = run(tmp_path, t, cols)
        assert proc.returncode == 0, proc.stderr
        assert abs(figures(proc.stdout)["t_dec_ns"] - (4e-9 - LAG) * 1e9) < 0.02


def test_kick(tmp_path):
    # a 2 mV spike on the read-out 0.5 ns after a strobe's rising edge
    t, cols = schedule(0.3e-3, kick=2e-3, kick_at=T_S0 + 7 * PERIOD + 0.5e-9)
    proc = run(tmp_path, t, cols)
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["kick_mv"] - 2.0) < 0.05


def test_failures(tmp_path):
    # missing and garbled files
    half = f"{T_S0}:{T_S0 + 10 * PERIOD}"
    assert_fails(run_cli("cmp", "--dir", tmp_path, "--up", half, "--down", half))
    (tmp_path / "cmp.txt").write_text("0 0 0 0 0 0 0 0 0 0\n1e-9 1 x 1 0 0 0 0 0 0\n")
    assert_fails(run_cli("cmp", "--dir", tmp_path, "--up", half, "--down", half))
    # a trip point outside the sweep: every decision the same
    t, cols = schedule(20e-3)
    assert_fails(run(tmp_path, t, cols))
    # no auto-zero
    t, cols = schedule(0.3e-3)
    cols[1] = np.zeros_like(t)
    assert_fails(run(tmp_path, t, cols))
    # decisions that do not split at one point
    t, cols = schedule(0.3e-3)
    dec = cols[4]
    r = T_S0 + 5 * PERIOD
    dec[(t > r + 2e-9) & (t < r + PERIOD)] = VDD - dec[(t > r + 2e-9) & (t < r + PERIOD)]
    assert_fails(run(tmp_path, t, cols))
