"""measure.sparam: known dB values between grid points, the worst S11 in band, code steps."""

import numpy as np

from test_measure_helpers import assert_fails, figures, run_cli, write_s2p

F = np.arange(2.30e9, 2.60e9 + 1, 0.07e9)   # 2.45 GHz and the band edges fall between points


def mag(db):
    return 10 ** (np.asarray(db) / 20)


def write_codes(d, s21_at_f0, f=F, s11_db=None):
    """S21 linear in dB against f (slope 5 dB/GHz), so interpolation at 2.45 GHz is exact."""
    for k, g in enumerate(s21_at_f0):
        s = np.zeros((len(f), 2, 2), complex)
        s[:, 1, 0] = mag(g + 5 * (f - 2.45e9) / 1e9) * np.exp(-1j * f / 1e9)
        s[:, 0, 1] = 0.01                      # S12 -40 dB: a swapped port order reads -40 dB
        s[:, 0, 0] = mag(s11_db if s11_db is not None else -20 * np.ones(len(f)))
        s[:, 1, 1] = mag(-15 + 10 * (f - 2.45e9) / 1e9)
        write_s2p(d / f"sparam_code{k}.s2p", f, s)


def test_figures(tmp_path):
    # S11: -12 dB at 2.37 (outside the band), rising inside to -14 at 2.44 and -16 at 2.51
    s11 = np.array([-5.0, -12.0, -14.0, -16.0, -30.0])
    write_codes(tmp_path, [2.0, 6.0, 8.0, 11.0], s11_db=s11)
    proc = run_cli("sparam", "--dir", tmp_path)
    assert proc.returncode == 0, proc.stderr
    fig = figures(proc.stdout)
    assert abs(fig["s21_db"] - 11.0) < 1e-4
    assert abs(fig["s22_db"] + 15.0) < 1e-4
    # worst in band is the 2.40 GHz edge: -12 + (-14 + 12) * (0.03 / 0.07)
    assert abs(fig["s11_max_db"] - (-12 - 2 * 3 / 7)) < 1e-4
    for k, g in enumerate([2.0, 6.0, 8.0, 11.0]):
        assert abs(fig[f"s21_code{k}_db"] - g) < 1e-4
    assert abs(fig["step_db"] - 9.0) < 1e-4
    assert abs(fig["min_step_db"] - 2.0) < 1e-4


def test_worst_step_in_either_place_and_sign(tmp_path):
    write_codes(tmp_path, [2.0, 3.0, 8.0, 11.0])
    assert abs(figures(run_cli("sparam", "--dir", tmp_path).stdout)["min_step_db"] - 1.0) < 1e-4
    write_codes(tmp_path, [2.0, 6.0, 9.0, 8.5])      # non-monotonic at the top
    fig = figures(run_cli("sparam", env_dir=tmp_path).stdout)   # folder from SIGNOFF_DIR
    assert abs(fig["min_step_db"] + 0.5) < 1e-4
    assert abs(fig["step_db"] - 6.5) < 1e-4


def test_s11_worst_inside_band(tmp_path):
    s11 = np.array([-5.0, -20.0, -9.5, -20.0, -5.0])  # peak at 2.44 GHz, ends outside are worse
    write_codes(tmp_path, [0, 3, 6, 9], s11_db=s11)
    fig = figures(run_cli("sparam", "--dir", tmp_path).stdout)
    assert abs(fig["s11_max_db"] + 9.5) < 1e-4


def test_failures(tmp_path):
    assert_fails(run_cli("sparam"))                              # no folder
    assert_fails(run_cli("sparam", "--dir", tmp_path / "nope"))
    write_codes(tmp_path, [0, 3, 6, 9])
    (tmp_path / "sparam_code2.s2p").unlink()
    assert_fails(run_cli("sparam", "--dir", tmp_path))
    write_codes(tmp_path, [0, 3, 6, 9])
    p = tmp_path / "sparam_code1.s2p"
    p.write_text(p.read_text().replace("e+09", "e+0x", 1))
    assert_fails(run_cli("sparam", "--dir", tmp_path))
    write_codes(tmp_path, [0, 3, 6, 9], f=np.linspace(2.3e9, 2.48e9, 4))  # band edge not swept
    proc = run_cli("sparam", "--dir", tmp_path)
    assert_fails(proc)
    assert "outside the sweep" in proc.stderr
