"""measure.level: level-mode searches against their own read-outs."""

import numpy as np

from test_measure_helpers import assert_fails, figures, nonuniform_time, run_cli, write_wrdata

F0 = 2.45e9
VDD = 1.8
RO_OFF = 0.9
# read-out rise over its RF-off value at each code, V, and RF_OUT's amplitude there
RISE = {0: 2e-3, 1: 8e-3, 2: 20e-3, 3: 30e-3}
FLOOR = 5e-3
NONE = {0: 0.2e-3, 1: 0.3e-3, 2: 0.5e-3, 3: 0.6e-3}
AMP = {0: 0.02, 1: 0.05, 2: 0.1, 3: 0.14}


def step(t, at):
    return (t >= at).astype(float)


def search(t, t_on, lvl, rises=RISE, found=None, g1_kept=True, end=1250e-9, carrier=True, trial=None):
    """Columns of one search from t_on, as the logic runs it: auto-zero to 600 ns, code 2,
    floor strobe at 800 ns, G1 strobe at 850 ns, G0 trial from 880 ns, G0 strobe at 1200 ns,
    detector off at `end` (None: never). found: the code held after the search; trial: the code
    at the G0 strobe, if not the one the G1 strobe calls for."""
    r = lambda x: t_on + x
    on = step(t, t_on)
    az = step(t, r(20e-9)) - step(t, r(600e-9))
    pulse = lambda at: step(t, r(at)) - step(t, r(at + 10e-9))
    strobe = pulse(800e-9) + (pulse(850e-9) + pulse(1200e-9) if carrier else 0)
    flr = step(t, r(790e-9)) - step(t, r(830e-9))
    trial = 2 * int(g1_kept) + 1 if trial is None else trial
    code = np.where(t < r(600e-9), 0, 2)
    if carrier:
        code = np.where(t >= r(880e-9), trial, code)
        code = np.where(t >= r(1230e-9), found, code)
    else:
        code = np.where(t >= r(830e-9), found, code)
    g1 = (code >= 2).astype(float)
    g0 = (code % 2).astype(float)
    rise = np.vectorize(lambda c: rises[int(c)])(code)
    # the read-out moves 10 ns after the auto-zero ends, off its 5 ns reference window
    ro = RO_OFF + np.where(t >= r(610e-9), rise, 0.0)
    det = step(t, r(20e-9)) - (step(t, r(end)) if end is not None else 0)
    amp = np.vectorize(lambda c: AMP[int(c)] if carrier else 0.0)(code)
    rf = amp * np.sin(2 * np.pi * F0 * t)
    return {"alc": on, "strobe": strobe, "az": az, "flr": flr, "ro": ro, "en_g1": g1, "en_g0": g0,
            "det_en": det, "lvl": np.full_like(t, lvl), "rf_out": rf, "vflr": np.full_like(t, FLOOR)}


def write(tmp_path, parts, t_end):
    """Each part (t_on, t_off, kwargs) within [0, t_end]; outside them every line is low."""
    t = nonuniform_time(t_end, 40e-12, seed=5)
    names = ("alc", "strobe", "az", "flr", "ro", "en_g1", "en_g0", "det_en", "lvl", "rf_out", "vflr")
    cols = {n: np.zeros_like(t) for n in names}
    cols["ro"] += RO_OFF
    for t_on, t_off, kw in parts:
        s = search(t, t_on, **kw)
        inside = (t >= t_on) & (t < t_off)
        for n in names:
            cols[n][inside] = s[n][inside]
    write_wrdata(tmp_path / "level.txt", t, [cols[n] * (VDD if n not in ("ro", "lvl", "rf_out", "vflr") else 1)
                                             for n in names])


def run(tmp_path, parts, t_end, *args):
    write(tmp_path, parts, t_end)
    return run_cli("level", "--dir", tmp_path, "--searches", len(parts), *args)


def test_search_that_keeps_g1_only(tmp_path):
    # LVL 25 mV: code 2 reads 20 (G1 stays), the trial code 3 reads 30 (G0 off): code 2
    proc = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=25e-3, found=2))], 1600e-9)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert fig["level_code"] == 0
    assert fig["code_0"] == 2
    assert abs(fig["level_time_us"] - 1.25) < 0.5e-3
    assert abs(fig["lvl_0_mv"] - 25) < 1e-6
    assert abs(fig["floor_0_mv"] - 5) < 1e-6
    # the rise at each strobe: code 2 at the floor and G1 strobes, the trial code 3 at the G0 strobe
    assert np.allclose([fig[f"rise_0_{j}_mv"] for j in range(3)], [20, 20, 30], atol=1e-3)
    assert abs(fig["pout_0_dbm"] - 10 * np.log10(0.1 ** 2 / 100 / 1e-3)) < 0.05


def test_inverted_decision_is_wrong(tmp_path):
    proc = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=25e-3, found=3))], 1600e-9)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["level_code"] == 1
    assert "WRONG" in proc.stdout


def test_low_level_ends_at_code_1(tmp_path):
    # LVL 10 mV: code 2 reads 20 (G1 off), the trial code 1 reads 8 (G0 stays): code 1
    good = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=10e-3, found=1, g1_kept=False))], 1600e-9)
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["level_code"] == 0
    bad = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=10e-3, found=0, g1_kept=False))], 1600e-9)
    assert figures(bad.stdout)["level_code"] == 1


def test_no_carrier_ends_at_code_0(tmp_path):
    kw = dict(lvl=25e-3, rises=NONE, carrier=False, end=900e-9)
    good = run(tmp_path, [(100e-9, 1500e-9, dict(kw, found=0))], 1600e-9)
    assert good.returncode == 0, good.stderr
    fig = figures(good.stdout)
    assert fig["level_code"] == 0 and fig["code_0"] == 0
    assert fig["pout_0_dbm"] == -99
    bad = run(tmp_path, [(100e-9, 1500e-9, dict(kw, found=3))], 1600e-9)
    assert figures(bad.stdout)["level_code"] == 1


def test_within_the_band_either_decision(tmp_path):
    # LVL 21 mV against code 2's 20 mV, band 2 mV: G1 may stay (trial 3 reads 30: code 2) or go
    # (trial 1 reads 8: code 1)
    cases = [dict(lvl=21e-3, found=2), dict(lvl=21e-3, found=1, g1_kept=False)]
    for kw in cases:
        proc = run(tmp_path, [(100e-9, 1500e-9, kw)], 1600e-9)
        assert proc.returncode == 0, proc.stderr
        assert figures(proc.stdout)["level_code"] == 0, kw
    for kw, wrong in zip(cases, (0, 1)):
        proc = run(tmp_path, [(100e-9, 1500e-9, kw)], 1600e-9, "--band", "0")
        assert figures(proc.stdout)["level_code"] == wrong, kw


def test_greatest_time_in_both_orders(tmp_path):
    a = dict(lvl=25e-3, found=2, end=1250e-9)
    b = dict(lvl=25e-3, found=2, end=1400e-9)
    for first, second in ((a, b), (b, a)):
        proc = run(tmp_path, [(100e-9, 1550e-9, first), (1650e-9, 3100e-9, second)], 3200e-9)
        assert proc.returncode == 0, proc.stderr
        fig = figures(proc.stdout)
        assert abs(fig["level_time_us"] - 1.4) < 0.5e-3
        assert fig["level_code"] == 0


def test_search_that_never_ends(tmp_path):
    proc = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=25e-3, found=2, end=None))], 1600e-9)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert fig["level_code"] == 1
    assert abs(fig["level_time_us"] - 1.4) < 0.5e-3


def test_wrong_trial_code_is_wrong(tmp_path):
    # G1 stays (20 mV under 25 mV), so the G0 strobe must see code 3; code 1 there is a fault
    proc = run(tmp_path, [(100e-9, 1500e-9, dict(lvl=25e-3, found=2, trial=1))], 1600e-9)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["level_code"] == 1
    assert "G0 strobe" in proc.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    assert_fails(run_cli("level", "--dir", tmp_path, "--searches", 1))
    (tmp_path / "level.txt").write_text("0 1 2\n1 x 3\n")
    assert_fails(run_cli("level", "--dir", tmp_path, "--searches", 1))
    write(tmp_path, [(100e-9, 1500e-9, dict(lvl=25e-3, found=2))], 1600e-9)
    assert_fails(run_cli("level", "--dir", tmp_path, "--searches", 2))
