"""measure.quiet: greatest peak-to-peak at the end of a run, worst node in any column."""

import numpy as np
import pytest

from test_measure_helpers import (assert_fails, comments, figures, nonuniform_time, run_cli,
                                  write_wrdata)

T_END = 500e-9


def nodes(t, worst):
    """Three nodes; a decaying ring on each; the one named by worst holds 3 mV pp at the end."""
    cols = []
    for j in range(3):
        ring = 0.2 * np.exp(-t / 10e-9) * np.sin(2 * np.pi * 1e9 * t)   # nil by 300 ns
        late = (1.5e-3 if j == worst else 0.2e-3) * np.sign(np.sin(2 * np.pi * 37e6 * t))
        cols.append(0.6 + 0.1 * j + ring + np.where(t > 250e-9, late, 0.0))
    return cols


@pytest.mark.parametrize("worst", [0, 2])
def test_worst_node(tmp_path, worst):
    t = nonuniform_time(T_END, 20e-12, seed=2)
    write_wrdata(tmp_path / "quiet.txt", t, nodes(t, worst))
    proc = run_cli("quiet", "--dir", tmp_path, "--names", "a,b,c")
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["pp_mv"] - 3.0) < 1e-3
    text = comments(proc.stdout)
    assert f"# {'abc'[worst]} pp = 3 mV" in text
    assert "# b pp = 0.4 mV" in text


def test_window_option_and_header_names(tmp_path):
    t = nonuniform_time(T_END, 20e-12, seed=2)
    write_wrdata(tmp_path / "q.txt", t, nodes(t, 1), singlescale=True, names=["v(x)", "v(y)", "v(z)"])
    # a window reaching back to 20 ns takes in the ring (27 mV there)
    proc = run_cli("quiet", "--dir", tmp_path, "--file", "q.txt", "--window", 480e-9)
    assert proc.returncode == 0, proc.stderr
    assert figures(proc.stdout)["pp_mv"] > 20
    assert any(c.startswith("# v(y) pp") for c in comments(proc.stdout))
    proc = run_cli("quiet", "--dir", tmp_path, "--file", "q.txt")
    assert abs(figures(proc.stdout)["pp_mv"] - 3.0) < 1e-3


def test_failures(tmp_path):
    assert_fails(run_cli("quiet", "--dir", tmp_path))                       # missing
    t = nonuniform_time(T_END, 20e-12)
    write_wrdata(tmp_path / "quiet.txt", t, nodes(t, 0))
    assert_fails(run_cli("quiet", "--dir", tmp_path, "--names", "a,b"))     # wrong count
    assert_fails(run_cli("quiet", "--dir", tmp_path, "--window", 600e-9))   # longer than the run
    p = tmp_path / "quiet.txt"
    p.write_text(p.read_text().replace("e-07 ", "e-0? ", 3))
    assert_fails(run_cli("quiet", "--dir", tmp_path, "--names", "a,b,c"))
