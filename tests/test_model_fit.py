"""model.fit and model.bench: known two-ports, a known tanh, a known exponential, bad input."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:  # so that "import model" works under a bare "pytest" too
    sys.path.insert(0, ROOT)

from measure import compress  # noqa: E402
from model import bench, fit  # noqa: E402

F_NARROW = np.linspace(2.3e9, 2.6e9, 31)
F_WIDE = np.linspace(0.5e9, 8e9, 151)
SHAPE = {"f_res": 2.8e9, "q_res": 1.5, "tau_ap": 20e-12}
COEFS = [0.05 - 0.02j, -0.12 + 0.05j, 0.18 + 0.01j, -0.2 - 0.08j]
R_IN, C_IN = 55.0, 300e-15
OUTS = [(60.0, 450e-15), (52.0, 600e-15), (46.0, 720e-15), (41.0, 840e-15)]


def synthetic(f):
    """S-parameters per code of a unilateral two-port with known R, C, poles and gain."""
    out = {}
    for k, (coef, (r_out, c_out)) in enumerate(zip(COEFS, OUTS)):
        y21 = fit.y21_model(f, coef, **SHAPE)
        s11, s21, s22 = fit.unilateral_s(f, R_IN, C_IN, r_out, c_out, y21)
        s = np.zeros((len(f), 2, 2), dtype=complex)
        s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = s11, s21, s22
        out[k] = s
    return out


def y21_targets(f, s):
    y11 = fit.rc_admittance(f, *fit.fit_rc(f, fit.admittance_from_reflection(s[3][:, 0, 0])))
    return [fit.target_y21(s[k][:, 1, 0], y11,
                           fit.rc_admittance(f, *fit.fit_rc(f, fit.admittance_from_reflection(
                               s[k][:, 1, 1])))) for k in fit.CODES]


def test_port_rc_back():
    s = synthetic(F_NARROW)
    r, c = fit.fit_rc(F_NARROW, fit.admittance_from_reflection(s[3][:, 0, 0]))
    assert r == pytest.approx(R_IN, rel=1e-9) and c == pytest.approx(C_IN, rel=1e-9)
    for k, (r_out, c_out) in enumerate(OUTS):
        r, c = fit.fit_rc(F_NARROW, fit.admittance_from_reflection(s[k][:, 1, 1]))
        assert r == pytest.approx(r_out, rel=1e-9) and c == pytest.approx(c_out, rel=1e-9)


def test_poles_and_gain_back_over_a_wide_sweep():
    s = synthetic(F_WIDE)
    tr = fit.fit_transfer(F_WIDE, y21_targets(F_WIDE, s), prior=0)
    assert tr["f_res"] == pytest.approx(SHAPE["f_res"], rel=1e-4)
    assert tr["q_res"] == pytest.approx(SHAPE["q_res"], rel=1e-4)
    assert tr["tau_ap"] == pytest.approx(SHAPE["tau_ap"], rel=1e-3)
    for coef, got in zip(COEFS, tr["coef"]):
        assert abs(got - coef) < 1e-5 * abs(coef)


def test_gain_and_phase_per_code_over_the_band():
    s = synthetic(F_NARROW)
    tr = fit.fit_transfer(F_NARROW, y21_targets(F_NARROW, s))
    h0 = fit.band_shape(np.array([fit.F0]), **SHAPE)[0]
    for k, coef in enumerate(COEFS):
        want = coef * h0
        assert abs(tr["y21"][k]) == pytest.approx(abs(want), rel=1e-3)
        assert np.degrees(np.angle(tr["y21"][k] / want)) == pytest.approx(0, abs=0.05)
    assert tr["rel_err"] < 1e-3


def test_vtune_quadratic_back():
    d1, d2, p1, p2 = 2.2, -1.6, 3.0, -4.0
    u = np.array([-0.5, 0.0, 0.5])
    s21 = (4 - 3j) * 10 ** ((d1 * u + d2 * u * u) / 20) * np.exp(1j * np.radians(p1 * u + p2 * u * u))
    got = fit.fit_vtune(*s21)
    assert got == pytest.approx((d1, d2, p1, p2), abs=1e-9)
    # both ends swapped: the slope changes sign
    assert fit.fit_vtune(s21[2], s21[1], s21[0])[0] == pytest.approx(-d1, abs=1e-9)


def test_tanh_compression_gives_back_its_1db_point():
    # a known limit: I_sat = 20 mA into 50 ohm || (45 ohm, 0.8 pF); output power from its fundamental
    i_sat, y22 = 20e-3, complex(fit.rc_admittance(np.array([fit.F0]), 45.0, 0.8e-12)[0])
    z = abs(1 / (y22 + 1 / 50))
    gm = 0.1  # A per V of available input amplitude
    pin = np.arange(-30.0, 6.0, 1.0)
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    i_fund = np.array([i_sat * fit.tanh_fundamental(gm * v / i_sat) for v in vin])
    pout = 10 * np.log10((i_fund * z) ** 2 / (2 * 50) / 1e-3)
    op1db = compress.op1db(pin, pout)[0]
    assert fit.fit_isat(op1db, y22) == pytest.approx(i_sat, rel=2e-3)
    assert fit.op1db_of_tanh(fit.fit_isat(3.0, y22), y22) == pytest.approx(3.0, abs=1e-9)
    assert fit.fit_isat(6.0, y22) == pytest.approx(fit.fit_isat(0.0, y22) * 10 ** (6 / 20), rel=1e-9)


def test_known_exponential_gives_back_its_tau():
    edge, delay, tau = 20e-9, 35e-9, 8e-9
    t = np.arange(0, 320e-9, 0.408e-9)
    e = 0.1 * np.where(t > edge + delay, 1 - np.exp(-(t - edge - delay) / tau), 0.0)
    # a glitch of the bias start above the final value, before the rise
    e[(t > edge + 24e-9) & (t < edge + 25e-9)] = 0.102
    d, ta, final = fit.fit_wake(t, e, edge)
    assert d == pytest.approx(delay, rel=0.01)
    assert ta == pytest.approx(tau, rel=0.01)
    assert final == pytest.approx(0.1, rel=1e-6)
    assert fit.wake_1db_time(d, ta) == pytest.approx(delay + tau * np.log(1 / (1 - fit.ONE_DB)),
                                                     rel=0.01)


@pytest.mark.parametrize("case", ["nan", "short", "length", "negative_g", "inductive"])
def test_garbled_port_data_fails(case):
    f = F_NARROW.copy()
    y = fit.rc_admittance(f, 50, 1e-13)
    if case == "nan":
        y[3] = np.nan
    elif case == "short":
        f, y = f[:2], y[:2]
    elif case == "length":
        y = y[:-1]
    elif case == "inductive":
        y = y.conj()
    else:
        y = -y
    with pytest.raises(fit.FitError):
        fit.fit_rc(f, y)


def test_wake_without_a_rise_fails():
    t = np.arange(0, 320e-9, 0.408e-9)
    with pytest.raises(fit.FitError):
        fit.fit_wake(t, np.full_like(t, 0.1), 20e-9)      # on from the edge
    with pytest.raises(fit.FitError):
        fit.fit_wake(t, np.zeros_like(t), 20e-9)          # no tone
    with pytest.raises(fit.FitError):
        fit.fit_wake(t[:10], np.zeros(10), 1e-9)          # too short


def test_missing_code_fails():
    s = synthetic(F_NARROW)
    del s[1]
    with pytest.raises(fit.FitError):
        fit.fit_corner(F_NARROW, s, (1, 1, 1), 0.0, None, {k: 0.0 for k in fit.CODES}, 0.0)


def test_echoed_lines():
    log = "idd_code3 = 2.5e-02\nother = 1\n"
    assert bench.echoed(log, "idd_code3") == 0.025
    for bad in ("", "idd_code3 = x\n", "idd_code3 = 1\nidd_code3 = 2\n", "idd_code3 = nan\n"):
        with pytest.raises(bench.BenchError):
            bench.echoed(bad, "idd_code3")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(bench.MeasureError):
        bench.read_sweeps(str(tmp_path), "tr")


def test_bench_without_run_folder_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 1 and "SIGNOFF_DIR is not set" in proc.stderr
    assert " = " not in proc.stdout


def test_verilog_a_matches_the_fit_equations(tmp_path):
    """The compiled model's S-parameters in ngspice against fit.unilateral_s, at code 3 and 1."""
    osdi = tmp_path / "needa.osdi"
    proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "needa.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    params = {"r_in": R_IN, "c_in": C_IN, "f0": fit.F0, "i_sat": 1.0, "tau_wake": 1e-9,
              "t_delay": 1e-9, **SHAPE}
    h0 = fit.band_shape(np.array([fit.F0]), **SHAPE)[0]
    for k, (coef, (r_out, c_out)) in enumerate(zip(COEFS, OUTS)):
        params[f"r_out{k}"], params[f"c_out{k}"] = r_out, c_out
        params[f"y21_mag{k}"] = abs(coef * h0)
        params[f"y21_ph{k}"] = float(np.degrees(np.angle(coef * h0)))
    deck = "\n".join([
        "model equations", ".param vdd=1.8", ".model needa_model needa",
        fit.instance_line("N1", bench.MODEL_NODES, "needa_model", params).rstrip(),
        "Vdd vdd 0 1.8", "Vss vss 0 0", "Vpd pd 0 0", "Vg1 g1 0 1.8", "Vg0 g0 0 1.8",
        "Vvt vtune 0 0.9",
        "V1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "V2 rf_out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        "sp lin 31 2.3e9 2.6e9", "let Rbase = 50", "wrs2p code3.s2p",
        "alter vg1 dc=0", "sp lin 31 2.3e9 2.6e9", "let Rbase = 50", "wrs2p code1.s2p",
        ".endc", ".end", ""])
    (tmp_path / "eq.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "eq.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for k in (3, 1):
        net = bench.read_s2p(str(tmp_path / f"code{k}.s2p"))
        want = synthetic(net.f)[k]
        for i, j in ((0, 0), (1, 0), (1, 1)):
            assert np.max(np.abs(net.s[:, i, j] - want[:, i, j])) < 1e-6, (k, i, j)
