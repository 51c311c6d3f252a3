"""measure.compress: output 1 dB compression from stepped levels named in the file names."""

import numpy as np
import pytest

from test_measure_helpers import (assert_fails, comments, figures, nonuniform_time, run_cli,
                                  write_wrdata)
from measure.compress import level_of

F0 = 2.45e9


def amplitude(pout_dbm, rload=50.0):
    return np.sqrt(2 * rload * 1e-3 * 10 ** (pout_dbm / 10))


def write_levels(d, table, rload=50.0):
    t = nonuniform_time(12e-9, 20e-12, seed=3)
    for name, pin, gain in table:
        a = amplitude(pin + gain, rload)
        v = 0.8 + a * np.sin(2 * np.pi * F0 * t) - 0.1 * a * np.cos(6 * np.pi * F0 * t)
        write_wrdata(d / f"comp_{name}.txt", t, [v])


# gain 10 dB, 9.5 dB at -5 dBm and 8.5 dB at 0 dBm: 9 dB at -2.5 dBm, OP1dB = 6.5 dBm
TABLE = [("m30", -30, 10.0), ("m20", -20, 10.0), ("m10", -10, 9.8), ("m5", -5, 9.5),
         ("p0", 0, 8.5), ("p3", 3, 6.0)]


def test_op1db(tmp_path):
    write_levels(tmp_path, TABLE)
    proc = run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9")
    assert proc.returncode == 0, proc.stderr
    assert abs(figures(proc.stdout)["op1db_dbm"] - 6.5) < 0.01
    assert any("input 1 dB point -2.5 dBm" in c for c in comments(proc.stdout))


def test_load_resistance(tmp_path):
    write_levels(tmp_path, TABLE, rload=100.0)
    proc = run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9", "--rload", 100)
    assert abs(figures(proc.stdout)["op1db_dbm"] - 6.5) < 0.01
    proc = run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9")   # read as 50 ohm
    assert abs(figures(proc.stdout)["op1db_dbm"] - (6.5 + 10 * np.log10(2))) < 0.01


def test_level_names():
    assert level_of("comp_m20.txt") == -20
    assert level_of("comp_m12p5.txt") == -12.5
    assert level_of("comp_p3.txt") == 3
    for bad in ("comp_-20.txt", "comp_m20.dat", "comp_20.txt", "comp_m2x.txt"):
        with pytest.raises(Exception):
            level_of(bad)


def test_failures(tmp_path):
    assert_fails(run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9"))   # no file
    write_levels(tmp_path, [(n, p, 10.0 - 0.1 * i) for i, (n, p, g) in enumerate(TABLE)])
    proc = run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9")         # never 1 dB
    assert_fails(proc)
    assert "no 1 dB compression" in proc.stderr
    for q in tmp_path.glob("comp_*"):
        q.unlink()
    write_levels(tmp_path, TABLE[:2])
    assert_fails(run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9"))   # two levels
    write_levels(tmp_path, TABLE)
    (tmp_path / "comp_minus5.txt").write_text("")
    assert_fails(run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9"))   # bad name
    (tmp_path / "comp_minus5.txt").unlink()
    (tmp_path / "comp_m10.txt").write_text(" 0.0 nan\n 1e-9 0.0\n")
    assert_fails(run_cli("compress", "--dir", tmp_path, "--window", "2e-9:12e-9"))
