"""measure.stab: Rollett K and |Delta| against closed forms and scikit-rf, worst in either file."""

import numpy as np
import skrf

from test_measure_helpers import assert_fails, comments, figures, run_cli, write_s2p
from measure.stab import rollett

F = np.array([0.05e9, 0.1e9, 1e9, 5e9, 10e9, 20e9, 30e9])


def matched(s21, s12, f=F):
    """S11 = S22 = 0: K = (1 + |S12 S21|^2) / (2 |S12 S21|), |Delta| = |S12 S21|."""
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    return s


def k_of(x):
    return (1 + x * x) / (2 * x)


def test_rollett_matches_scikit_rf():
    rng = np.random.default_rng(3)
    s = (rng.normal(size=(20, 2, 2)) + 1j * rng.normal(size=(20, 2, 2))) * 0.5
    k, d, nzero = rollett(s)
    net = skrf.Network(frequency=skrf.Frequency.from_f(np.arange(1, 21), unit="GHz"), s=s)
    assert nzero == 0
    assert np.allclose(k, net.stability)
    assert np.allclose(d, np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]))


def test_worst_in_band_and_over_the_whole_sweep(tmp_path):
    # file a: |S12 S21| = 0.2 in band, 0.9 at 20 GHz (counts only for the _30g figures)
    sa = matched(2.0, 0.1)
    sa[5, 0, 1] = 0.45
    # file b: |S12 S21| = 0.5 at 1 GHz
    sb = matched(2.0, 0.1)
    sb[2, 0, 1] = 0.25
    for first, second in (("a", "b"), ("b", "a")):   # the worse file first, then second
        for q in tmp_path.glob("stab_*"):
            q.unlink()
        write_s2p(tmp_path / f"stab_{first}.s2p", F, sa)
        write_s2p(tmp_path / f"stab_{second}.s2p", F, sb)
        proc = run_cli("stab", "--dir", tmp_path)
        assert proc.returncode == 0, proc.stderr
        fig = figures(proc.stdout)
        assert abs(fig["k_min"] - k_of(0.5)) < 1e-6
        assert abs(fig["delta_max"] - 0.5) < 1e-6
        assert abs(fig["k_min_30g"] - k_of(0.9)) < 1e-5   # printed to 6 digits
        assert abs(fig["delta_max_30g"] - 0.9) < 1e-5
        text = "\n".join(comments(proc.stdout))
        assert f"k_min = {k_of(0.5):.6g} from stab_{second}.s2p at 1 GHz" in text
        assert f"k_min_30g = {k_of(0.9):.6g} from stab_{first}.s2p at 20 GHz" in text


def test_below_one_and_mismatch(tmp_path):
    s = matched(3.0, 0.1)
    s[:, 0, 0] = 0.9   # S22 = 0, so Delta = -S12 S21 and K = (1 - 0.81 + 0.09) / (2 * 0.3)
    write_s2p(tmp_path / "stab_x.s2p", F, s)
    fig = figures(run_cli("stab", "--dir", tmp_path).stdout)
    assert abs(fig["k_min"] - 0.28 / 0.6) < 1e-5
    assert fig["k_min"] < 1


def test_unilateral_is_large_and_said(tmp_path):
    write_s2p(tmp_path / "stab_u.s2p", F, matched(3.0, 0.0))
    proc = run_cli("stab", "--dir", tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["k_min"] == 1e9
    assert any("unbounded" in c for c in comments(proc.stdout))
    s = matched(3.0, 0.0)
    s[:, 1, 1] = 1.2   # unilateral with |S22| > 1: unstable, K = -1e9
    write_s2p(tmp_path / "stab_u.s2p", F, s)
    assert figures(run_cli("stab", "--dir", tmp_path).stdout)["k_min"] == -1e9


def test_failures(tmp_path):
    assert_fails(run_cli("stab", "--dir", tmp_path))        # no file
    write_s2p(tmp_path / "stab_a.s2p", F[2:], matched(2, 0.1, F[2:]))   # starts at 1 GHz
    assert_fails(run_cli("stab", "--dir", tmp_path))
    write_s2p(tmp_path / "stab_a.s2p", F, matched(2, 0.1))
    write_s2p(tmp_path / "stab_b.s2p", F, matched(2, 0.1))
    p = tmp_path / "stab_b.s2p"
    p.write_text(p.read_text().replace("1.000000e-01", "nan", 1))
    assert_fails(run_cli("stab", "--dir", tmp_path))
