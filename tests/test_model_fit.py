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
from model import bench, fit, readouts  # noqa: E402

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
        "Vvt vtune 0 0.9", "Vtest test 0 0", "Valc alc 0 0", "Vclk clk 0 0", "Vlvl lvl 0 0",
        "Ratest atest 0 1meg",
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


# ---- level mode: detector fit, read-out files, the search in the compiled model ----

K_D, RAIL = 6.0, 0.8
A_LOUD = np.array([0.02, 0.05, 0.08, 0.1, 0.15, 0.2, 0.3, 0.4])


def test_detector_fit_gives_back_k_d_and_rail_in_any_order():
    rise = fit.rise_of(A_LOUD, K_D, RAIL)
    for order in (np.arange(len(A_LOUD)), np.arange(len(A_LOUD))[::-1]):
        k_d, rail, worst = fit.fit_detector(A_LOUD[order], rise[order])
        assert k_d == pytest.approx(K_D, rel=1e-6) and rail == pytest.approx(RAIL, rel=1e-6)
        assert worst < 1e-6
    # a factor of 2 in the rise is a factor of 2 in k_d, not in the rail
    assert fit.fit_detector(A_LOUD, 2 * rise)[0] == pytest.approx(2 * K_D, rel=1e-6)
    assert fit.rise_of(np.array([0.01]), K_D, RAIL)[0] == pytest.approx(K_D * 1e-4, rel=1e-6)
    # readings far below the rail: k_d alone, and no rail, when none is needed
    quiet = A_LOUD[:3]
    k_d, rail, _ = fit.fit_detector(quiet, K_D * quiet ** 2, need_rail=False)
    assert k_d == pytest.approx(K_D, rel=1e-9) and rail == float("inf")


@pytest.mark.parametrize("case", ["nan", "short", "length", "no_rise", "quiet", "outlier"])
def test_garbled_readouts_fail(case):
    a, r = A_LOUD.copy(), fit.rise_of(A_LOUD, K_D, RAIL)
    if case == "nan":
        r[2] = np.nan
    elif case == "short":
        a, r = a[:2], r[:2]
    elif case == "length":
        r = r[:-1]
    elif case == "no_rise":
        r[0] = 0
    elif case == "outlier":  # one reading three times the law, as a read-out that has not settled
        r[1] *= 3
    else:  # every reading far below the rail: the rail is not pinned
        a = a[:3]
        r = fit.rise_of(a, K_D, RAIL)
    with pytest.raises(fit.FitError):
        fit.fit_detector(a, r)


def test_readout_file_round_trip_and_bad_files(tmp_path):
    rows = [(3, 0.1, 0.06), (0, 0.02, 0.0024)]
    good = tmp_path / "good.csv"
    readouts.write(str(good), rows, "known rows")
    assert readouts.read(str(good)) == rows
    for name, text in (("header", "a_out_v,rise_v\n0.1,0.06\n"), ("empty", ""),
                       ("row", "code,a_out_v,rise_v\n3,0.1\n"), ("code", "code,a_out_v,rise_v\n5,0.1,0.06\n"),
                       ("nan", "code,a_out_v,rise_v\n3,nan,0.06\n")):
        bad = tmp_path / f"{name}.csv"
        bad.write_text(text)
        with pytest.raises(readouts.MeasureError):
            readouts.read(str(bad))
    with pytest.raises(readouts.MeasureError):
        readouts.read(str(tmp_path / "missing.csv"))


def test_testmode_rows_from_a_known_run(tmp_path):
    # ATEST steps 10, 20, 30, 40 mV over its RF-off value while RF_OUT's peak steps 0.1 to 0.4 V
    off, outs = readouts.testmode_windows()
    t = np.arange(0, 2.86e-6, 20e-12)
    atest = np.full_like(t, 0.9)
    rf_out = np.zeros_like(t)
    for code, (t0, t1) in outs.items():
        inside = (t >= t0 - 50e-9) & (t <= t1)
        atest[inside] += 0.01 * (code + 1)
        rf_out[inside] = 0.1 * (code + 1) * np.sin(2 * np.pi * 2.45e9 * t[inside])
    data = np.column_stack([t, atest, t, rf_out, t, rf_out])
    np.savetxt(tmp_path / "testmode.txt", data)
    rows = readouts.from_testmode(str(tmp_path), (off, outs))
    for code, a_out, rise in rows:
        assert a_out == pytest.approx(0.1 * (code + 1), rel=1e-3)
        assert rise == pytest.approx(0.01 * (code + 1), abs=1e-6)
    assert [r[0] for r in readouts.from_testmode(str(tmp_path), (off, outs), (1, 3))] == [1, 3]
    (tmp_path / "testmode.txt").write_text("0 1 2\n")
    with pytest.raises(readouts.MeasureError):
        readouts.from_testmode(str(tmp_path), (off, outs))


def level_deck(osdi, params, lvl, extra=(), alc_high=True, tone=True):
    alc = "pwl(0 0 100n 0 100.2n 1.8)" if alc_high else "0"
    sources = {"vpd": "Vpd pd 0 0", "vg1": "Vg1 g1 0 0", "vg0": "Vg0 g0 0 0", "vtest": "Vtest test 0 0"}
    for line in extra:
        sources[line.split()[0].lower()] = line
    return "\n".join([
        "level mode", ".model needa_model needa",
        fit.instance_line("N1", bench.MODEL_NODES, "needa_model", params).rstrip(),
        "Vdd vdd 0 1.8", "Vss vss 0 0", "Vvt vtune 0 0.9", f"Valc alc 0 {alc}",
        "Vclk clk 0 pulse(0 1.8 10n 200p 200p 31.05n 62.5n)", f"Vlvl lvl 0 {lvl}",
        "Ratest atest 0 1meg", *sources.values(),
        f"Vrf src 0 dc 0 sin(0 {0.4 if tone else 0} 2.45e9)", "Rsrc src rf_in 50", "Rload rf_out 0 50",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", "tran 20p 1.8u 0 20p",
        "wrdata out.txt v(rf_out)", ".endc", ".end", ""])


def held_peak(tmp_path, deck, window=(1.6e-6, 1.8e-6)):
    (tmp_path / "lv.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "lv.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    d = np.loadtxt(tmp_path / "out.txt")
    keep = (d[:, 0] > window[0]) & (d[:, 0] < window[1])
    return float(np.max(np.abs(d[keep, 1])))


def test_search_in_the_compiled_model(tmp_path):
    """A search against the model's own equations, its timing, no carrier, TEST's priority, PD, ALC."""
    print("model: search in the compiled model", flush=True)
    osdi = tmp_path / "needa.osdi"
    proc = subprocess.run(["openvaf", os.path.join(ROOT, "model", "needa.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    params = {"r_in": 50.0, "f0": fit.F0, "f_res": fit.F0, "q_res": 1.0, "i_sat": 1.0,
              "tau_wake": 1e-9, "t_delay": 1e-9, "k_d": K_D, "rail": RAIL}
    # Y21 of -10, -20, -30, -40 mS into 25 ohm from 0.2 V: peaks of 50 to 200 mV at RF_OUT
    for k in fit.CODES:
        params[f"r_out{k}"] = 50.0
        params[f"y21_mag{k}"] = 0.01 * (k + 1)
        params[f"y21_ph{k}"] = 180.0
    peak = {k: 0.05 * (k + 1) for k in fit.CODES}
    rise = {k: float(fit.rise_of(peak[k], K_D, RAIL)) for k in fit.CODES}
    cases = [
        # LVL between the rises of codes 2 and 3: code 2; above code 3's: code 3
        ((rise[2] + rise[3]) / 2, {}, 2),
        (rise[3] * 1.2, {}, 3),
        # below code 2's and above code 1's: code 1; below code 1's: code 0
        ((rise[1] + rise[2]) / 2, {}, 1),
        (rise[1] / 2, {}, 0),
    ]
    for lvl, kw, want in cases:
        got = held_peak(tmp_path, level_deck(str(osdi), params, lvl, **kw))
        assert got == pytest.approx(peak[want], rel=0.02), (lvl, want, got)

    # counts: ALC rises at 100 ns, CLK's n-th rising edge after it at 135 + 62.5 (n - 1) ns. G1 is
    # taken at n = 15 (1010 ns) with G0 on for the trial, G0's strobe is CLK's fall in n = 20
    # (1353.75 ns), and the code holds from n = 21 (1385 ns)
    lvl = (rise[2] + rise[3]) / 2
    deck = level_deck(str(osdi), params, lvl)
    assert held_peak(tmp_path, deck, (1.03e-6, 1.375e-6)) == pytest.approx(peak[3], rel=0.02)
    assert held_peak(tmp_path, deck, (0.71e-6, 1.005e-6)) == pytest.approx(peak[2], rel=0.02)
    assert held_peak(tmp_path, deck, (1.395e-6, 1.8e-6)) == pytest.approx(peak[2], rel=0.02)
    assert held_peak(tmp_path, deck, (0.11e-6, 0.69e-6)) == pytest.approx(peak[0], rel=0.02)

    # G0's strobe at CLK's fall: LVL moved between the rising edge and the fall counts, after the
    # fall it does not
    high, low = rise[3] * 1.2, (rise[2] + rise[3]) / 2
    for step, want in ((1.3375e-6, 2), (1.3675e-6, 3)):
        moved = f"pwl(0 {high:.6g} {step:g} {high:.6g} {step + 0.2e-9:g} {low:.6g})"
        got = held_peak(tmp_path, level_deck(str(osdi), params, moved))
        assert got == pytest.approx(peak[want], rel=0.02), (step, want, got)

    # no carrier at code 2 ends at code 0 (a tone after the search shows the code)
    no_carrier = level_deck(str(osdi), params, rise[3] * 1.2, tone=False).replace(
        "Vrf src 0 dc 0 sin(0 0 2.45e9)",
        "Vgate gate 0 pwl(0 0 1.55u 0 1.551u 1)\nBrf src 0 v = v(gate)*0.4*sin(2*pi*2.45e9*time)")
    assert held_peak(tmp_path, no_carrier) == pytest.approx(peak[0], rel=0.02)

    # TEST high, ALC low: the pins' code 3 whatever LVL
    for extra, alc_high in ((["Vtest test 0 1.8", "Vg1 g1 0 1.8", "Vg0 g0 0 1.8"], True),
                            (["Vg1 g1 0 1.8", "Vg0 g0 0 1.8"], False)):
        got = held_peak(tmp_path, level_deck(str(osdi), params, 0.0, extra=extra, alc_high=alc_high))
        assert got == pytest.approx(peak[3], rel=0.02)

    # after a search to code 3 with the pins at code 1: a PD or TEST pulse with ALC still high
    # leaves code 0 (no ALC rise, no search); ALC falling gives the pins' code 1
    pulse = "pwl(0 0 1.45u 0 1.4502u 1.8 1.5u 1.8 1.5002u 0)"
    for extra, want in (([f"Vpd pd 0 {pulse}"], 0), ([f"Vtest test 0 {pulse}"], 0), ([], 3)):
        got = held_peak(tmp_path, level_deck(str(osdi), params, rise[3] * 1.2,
                                             extra=extra + ["Vg0 g0 0 1.8"]))
        assert got == pytest.approx(peak[want], rel=0.02), (extra, want, got)
    falls = level_deck(str(osdi), params, rise[3] * 1.2, extra=["Vg0 g0 0 1.8"]).replace(
        "pwl(0 0 100n 0 100.2n 1.8)", "pwl(0 0 100n 0 100.2n 1.8 1.5u 1.8 1.5002u 0)")
    assert held_peak(tmp_path, falls) == pytest.approx(peak[1], rel=0.02)

    # ALC rising while PD is high starts no search: code 0 once PD falls
    late_pd = level_deck(str(osdi), params, rise[3] * 1.2,
                         extra=["Vpd pd 0 pwl(0 1.8 200n 1.8 200.2n 0)", "Vg0 g0 0 1.8"])
    assert held_peak(tmp_path, late_pd) == pytest.approx(peak[0], rel=0.02)
