"""Fit of the NEEDA Verilog-A model

From the transistor runs at one corner to the parameters of model/needa.va. The model is a
unilateral two-port (Y12 = 0) with, at the reference impedance z0,

    Y11 = 1/R_in + jw C_in,   Y22 = 1/R_out + jw C_out   (each port an R and a C, C_out per code)
    Y21 = (a + b s/w0) AP(s) BP(s) M(u)                   (a, b real, per code)
    AP(s) = (1 - s tau_ap)/(1 + s tau_ap)
    BP(s) = (s tau/Q) / (s^2 tau^2 + s tau/Q + 1),  tau = 1/(2 pi f_res)
    S21 = -2 z0 Y21 / ((1 + z0 Y11)(1 + z0 Y22))

Y11 and Y22 come from S11 and S22. Y21 is then the transadmittance that gives the measured S21
with the fitted port admittances, so the model's S21 error is the error of the Y21 fit alone.
M(u) = 10^((d1 u + d2 u^2)/20) exp(j (p1 u + p2 u^2)), u = V(vtune)/V(vdd) - 1/2, passes through
S21 at VTUNE = 0, VDD/2 and VDD. The soft limit I_sat tanh(i/I_sat) is set so that the
output 1 dB point is the transistors'. The wake-up envelope is fitted as a delay then one
exponential, 1 - exp(-(t - t_delay)/tau_wake).
"""

import numpy as np
from scipy.optimize import brentq, least_squares

F0 = 2.45e9
Z0 = 50.0
CODES = (0, 1, 2, 3)
ONE_DB = 10 ** (-1 / 20)


class FitError(Exception):
    """A fit that cannot be made: missing, garbled or unphysical input."""


def _check(f, *arrays):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 3:
        raise FitError(f"need at least three frequencies, got {f.shape}")
    if np.any(np.diff(f) <= 0):
        raise FitError("frequencies do not increase")
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=complex)
        if a.shape != f.shape:
            raise FitError(f"data of shape {a.shape} against {f.shape} frequencies")
        if not np.all(np.isfinite(a)):
            raise FitError("NaN or infinity in the data")
        out.append(a)
    return f, out


# ---- port admittances ----------------------------------------------------------------------

def admittance_from_reflection(s, z0=Z0):
    """Port admittance of a unilateral two-port from its reflection coefficient."""
    s = np.asarray(s, dtype=complex)
    if np.any(np.abs(1 + s) < 1e-9):
        raise FitError("reflection coefficient of -1: a short, no admittance")
    return (1 - s) / (1 + s) / z0


def fit_rc(f, y):
    """(R, C) of a parallel R and C that fits the admittance y(f) in least squares."""
    f, (y,) = _check(f, y)
    w = 2 * np.pi * f
    g = float(np.mean(y.real))
    if g <= 0:
        raise FitError(f"conductance {g:.4g} S is not positive: no resistor fits")
    c = float(np.sum(y.imag * w) / np.sum(w * w))
    if c < 0:
        raise FitError(f"capacitance {c:.4g} F is negative: the port is inductive, no R and C fit")
    return 1 / g, c


def rc_admittance(f, r, c):
    return 1 / r + 2j * np.pi * np.asarray(f, dtype=float) * c


# ---- transadmittance -----------------------------------------------------------------------

def band_shape(f, f_res, q_res, tau_ap):
    """AP(jw) BP(jw) at the frequencies f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    tau = 1 / (2 * np.pi * f_res)
    bp = (s * tau / q_res) / (s * s * tau * tau + s * tau / q_res + 1)
    ap = (1 - s * tau_ap) / (1 + s * tau_ap)
    return ap * bp


def y21_model(f, coef, f_res, q_res, tau_ap, f0=F0):
    """(a + b s/w0) AP BP at f, coef = a + jb."""
    s_norm = np.asarray(f, dtype=float) / f0 * 1j
    return (coef.real + coef.imag * s_norm) * band_shape(f, f_res, q_res, tau_ap)


def target_y21(s21, y11, y22, z0=Z0):
    """Y21 that gives S21 between ports of admittance y11 and y22."""
    return -s21 * (1 + z0 * y11) * (1 + z0 * y22) / (2 * z0)


def _coefficients(f, y21s, shape, f0):
    """Real (a, b) per code in least squares, for a fixed band shape."""
    basis = np.column_stack([shape, shape * 1j * f / f0])
    real_basis = np.vstack([basis.real, basis.imag])
    coefs, resid = [], []
    for y in y21s:
        scale = np.max(np.abs(y))
        rhs = np.concatenate([y.real, y.imag]) / scale
        ab, *_ = np.linalg.lstsq(real_basis, rhs, rcond=None)
        coefs.append(complex(ab[0], ab[1]) * scale)
        resid.append((real_basis @ ab - rhs))
    return coefs, np.concatenate(resid)


def fit_transfer(f, y21_by_code, f0=F0, prior=0.01):
    """Band shape (f_res, q_res, tau_ap) shared by the codes and Y21(f0) per code.

    Over a narrow band many shapes fit equally well, so a weak prior (weight `prior` on
    ln Q and ln(f_res/f0), against residuals relative to |Y21|) holds the resonance near f0
    and Q near 1 where the data do not pin them; prior=0 fits the data alone.

    Returns dict with f_res, q_res, tau_ap, coef (list of a + jb), y21 (list of complex Y21 at
    f0) and rel_err (greatest |Y21 fit - Y21| / |Y21| over the sweep and the codes).
    """
    if len(y21_by_code) < 1:
        raise FitError("no code to fit")
    checked = [_check(f, y)[1][0] for y in y21_by_code]
    f = np.asarray(f, dtype=float)
    if not (f[0] <= f0 <= f[-1]):
        raise FitError(f"f0 = {f0:.6g} Hz is outside the sweep")
    for y in checked:
        if np.min(np.abs(y)) <= 0:
            raise FitError("a code has no transadmittance")

    def residual(p):
        shape = band_shape(f, np.exp(p[0]), np.exp(p[1]), np.exp(p[2]))
        data = _coefficients(f, checked, shape, f0)[1]
        return np.concatenate([data, [prior * p[1], prior * (p[0] - np.log(f0))]])

    # start from several resonances and all-pass delays; keep the best
    lower = np.log([f0 / 4, 0.05, 1e-13])
    upper = np.log([f0 * 4, 20.0, 1e-9])
    best = None
    for fr in (0.7, 1.0, 1.4):
        for tap in (2e-12, 3e-11, 1e-10):
            p0 = np.log([f0 * fr, 1.0, tap])
            sol = least_squares(residual, p0, bounds=(lower, upper), x_scale=1.0,
                                xtol=1e-12, ftol=1e-12, gtol=1e-12)
            if best is None or sol.cost < best.cost:
                best = sol
    f_res, q_res, tau_ap = (float(v) for v in np.exp(best.x))
    shape = band_shape(f, f_res, q_res, tau_ap)
    coefs, _ = _coefficients(f, checked, shape, f0)
    h0 = band_shape(np.array([f0]), f_res, q_res, tau_ap)[0]
    rel = max(float(np.max(np.abs(y21_model(f, c, f_res, q_res, tau_ap, f0) - y) / np.abs(y)))
              for c, y in zip(coefs, checked))
    return {"f_res": f_res, "q_res": q_res, "tau_ap": tau_ap, "coef": coefs,
            "y21": [c * h0 for c in coefs], "rel_err": rel}


def unilateral_s(f, r_in, c_in, r_out, c_out, y21, z0=Z0):
    """(S11, S21, S22) of the unilateral two-port."""
    y11 = rc_admittance(f, r_in, c_in)
    y22 = rc_admittance(f, r_out, c_out)
    s11 = (1 - z0 * y11) / (1 + z0 * y11)
    s22 = (1 - z0 * y22) / (1 + z0 * y22)
    s21 = -2 * z0 * y21 / ((1 + z0 * y11) * (1 + z0 * y22))
    return s11, s21, s22


# ---- VTUNE ---------------------------------------------------------------------------------

def fit_vtune(s21_low, s21_mid, s21_high):
    """Quadratic in u = -1/2, 0, +1/2 through the gain (dB) and phase (deg) ratios to mid-scale.

    Returns (d1, d2, p1, p2): dB(u) = d1 u + d2 u^2, deg(u) = p1 u + p2 u^2.
    """
    vals = np.array([s21_low, s21_mid, s21_high], dtype=complex)
    if not np.all(np.isfinite(vals)) or np.any(np.abs(vals) <= 0):
        raise FitError("VTUNE fit needs three finite, nonzero S21 values")
    ratio = vals / vals[1]
    db = 20 * np.log10(np.abs(ratio))
    deg = np.degrees(np.angle(ratio))
    d1, d2 = db[2] - db[0], 2 * (db[2] + db[0])
    p1, p2 = deg[2] - deg[0], 2 * (deg[2] + deg[0])
    return float(d1), float(d2), float(p1), float(p2)


# ---- compression ---------------------------------------------------------------------------

def tanh_fundamental(drive, points=512):
    """Amplitude of the fundamental of tanh(drive sin(theta))."""
    theta = 2 * np.pi * (np.arange(points) + 0.5) / points
    return float(2 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta)))


def tanh_1db_drive():
    """Drive (peak over I_sat) at which tanh's fundamental is 1 dB below linear."""
    return brentq(lambda x: tanh_fundamental(x) / x - ONE_DB, 0.1, 5.0, xtol=1e-12)


def fit_isat(op1db_dbm, y22_f0, z0=Z0):
    """I_sat that puts the output 1 dB point of I_sat tanh(i/I_sat) into z0 || Y22 at op1db."""
    if not np.isfinite(op1db_dbm):
        raise FitError("output 1 dB point is not a number")
    z_load = abs(1 / (y22_f0 + 1 / z0))
    v_peak = np.sqrt(2 * z0 * 1e-3 * 10 ** (op1db_dbm / 10))
    return float(v_peak / (z_load * tanh_fundamental(tanh_1db_drive())))


def op1db_of_tanh(i_sat, y22_f0, z0=Z0):
    """Output 1 dB point (dBm) of I_sat tanh(i/I_sat) into z0 || Y22 (the inverse of fit_isat)."""
    z_load = abs(1 / (y22_f0 + 1 / z0))
    v_peak = i_sat * tanh_fundamental(tanh_1db_drive()) * z_load
    return float(10 * np.log10(v_peak ** 2 / (2 * z0) / 1e-3))


# ---- wake-up -------------------------------------------------------------------------------

def fit_wake(t, envelope, edge, last=20):
    """(t_delay, tau_wake, final) of 1 - exp(-(t - edge - t_delay)/tau) fitted to the envelope.

    The final value is the mean of the last `last` points. The fit uses the points from the edge
    until the envelope first reaches the final value after its last point below 10%, so neither a
    glitch of the bias start nor an overshoot sets the delay.
    """
    t = np.asarray(t, dtype=float)
    e = np.asarray(envelope, dtype=float)
    if t.ndim != 1 or t.shape != e.shape or len(t) < last + 10:
        raise FitError(f"wake envelope of {len(t)} points; at least {last + 10} are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))) or np.any(np.diff(t) <= 0):
        raise FitError("wake envelope: times must increase and values be finite")
    if not (t[0] <= edge < t[-1]):
        raise FitError(f"edge {edge:.6g} s is outside the envelope")
    final = float(np.mean(e[-last:]))
    if final <= 0:
        raise FitError("wake envelope has no final tone")
    x = e / final

    # the rise that settles: from the last point below 10% to the first at the final value after it
    after = np.flatnonzero(t >= edge)
    low = after[x[after] < 0.1]
    if low.size == 0:
        raise FitError("wake envelope is above 10% of final from the edge on")
    reach = np.flatnonzero((np.arange(len(x)) > low[-1]) & (x >= 1.0))
    if reach.size == 0:
        raise FitError("wake envelope never reaches its final value")
    use = (t >= edge) & (t <= t[reach[0]])
    if reach[0] - low[-1] < 3:
        raise FitError("wake envelope rises in fewer than three points")
    tu, xu = t[use] - edge, x[use]
    t10 = t[low[-1]] - edge
    t90 = t[low[-1] + np.flatnonzero(x[low[-1]:] >= 0.9)[0]] - edge
    tau0 = max((t90 - t10) / np.log(9), 1e-12)
    d0 = max(t10 - tau0 * np.log(1 / 0.9), 0.0)

    def residual(p):
        return np.where(tu > p[0], 1 - np.exp(-(tu - p[0]) / p[1]), 0.0) - xu

    span = tu[-1]
    sol = least_squares(residual, [d0, tau0], bounds=([0, 1e-13], [span, span]),
                        xtol=1e-14, ftol=1e-14, gtol=1e-14)
    return float(sol.x[0]), float(sol.x[1]), final


def wake_1db_time(t_delay, tau_wake):
    """Time from the edge until 1 - exp(-(t - t_delay)/tau) is within 1 dB of 1."""
    return t_delay + tau_wake * np.log(1 / (1 - ONE_DB))


# ---- detector (level mode) -----------------------------------------------------------------

KNEE = 20


def rise_of(a_out, k_d, rail, knee=KNEE):
    """Read-out's rise for output tones of peak a_out: k_d A^2, limited softly at rail."""
    y = k_d * np.asarray(a_out, dtype=float) ** 2
    return y / (1 + (y / rail) ** knee) ** (1 / knee)


def fit_detector(a_out, rise, knee=KNEE, reach=0.9, tolerance=0.1, need_rail=True):
    """(k_d, rail, worst relative error) of rise = k_d A^2 limited at rail, in least squares of log(rise).

    The rail is only pinned by a reading near it: unless the loudest reading's k_d A^2 is at least
    `reach` times the rail, the fit fails, or with need_rail=False fits k_d alone and returns an
    infinite rail (the read-out does not clip within the readings). It also fails when a reading is
    further than `tolerance` (relative) from the fitted law.
    """
    a = np.asarray(a_out, dtype=float)
    r = np.asarray(rise, dtype=float)
    if a.ndim != 1 or a.shape != r.shape or len(a) < 3:
        raise FitError(f"need at least three read-outs of equal length, got {a.shape} and {r.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(r))):
        raise FitError("NaN or infinity in the read-outs")
    if np.any(a <= 0) or np.any(r <= 0):
        raise FitError("a read-out with no tone or no rise")

    def residual(p):
        return np.log(rise_of(a, np.exp(p[0]), np.exp(p[1]), knee)) - np.log(r)

    quiet = np.argsort(a)[:2]
    k0 = float(np.mean(r[quiet] / a[quiet] ** 2))
    sol = least_squares(residual, np.log([k0, 1.2 * np.max(r)]), xtol=1e-14, ftol=1e-14, gtol=1e-14,
                        bounds=(np.log([k0 / 100, np.max(r) / 10]), np.log([k0 * 100, np.max(r) * 1e3])))
    k_d, rail = (float(v) for v in np.exp(sol.x))
    if k_d * np.max(a) ** 2 < reach * rail:
        if need_rail:
            raise FitError(f"no read-out near the rail: the loudest is {k_d * np.max(a) ** 2 / rail:.2f} of it")
        k_d, rail = float(np.exp(np.mean(np.log(r / a ** 2)))), float("inf")
    worst = float(np.max(np.abs(rise_of(a, k_d, rail, knee) / r - 1)))
    if worst > tolerance:
        raise FitError(f"a read-out is {worst * 100:.3g}% off the fitted law (at most {tolerance * 100:g}%)")
    return k_d, rail, worst


# ---- one corner ----------------------------------------------------------------------------

def fit_corner(f, s_by_code, s21_vtune, op1db_dbm, wake, idd_by_code, idd_pd, z0=Z0, f0=F0):
    """All parameters of model/needa.va from the transistor data of one corner.

    f: sweep (Hz); s_by_code: dict code -> array (points, 2, 2) of S-parameters;
    s21_vtune: (S21 at VTUNE = 0, VDD/2, VDD) at f0, code 3; op1db_dbm at code 3;
    wake: (t, envelope, edge); idd_by_code: dict code -> supply current (A); idd_pd (A).
    Returns (params, info): params for the instance line, info the fit's own figures.
    """
    for k in CODES:
        if k not in s_by_code or k not in idd_by_code:
            raise FitError(f"code {k} is missing")
    f = np.asarray(f, dtype=float)
    s = {k: np.asarray(s_by_code[k], dtype=complex) for k in CODES}
    for k in CODES:
        if s[k].shape != (len(f), 2, 2):
            raise FitError(f"code {k}: S of shape {s[k].shape}, expected ({len(f)}, 2, 2)")

    # port admittances: input from code 3, output per code
    r_in, c_in = fit_rc(f, admittance_from_reflection(s[3][:, 0, 0], z0))
    y11 = rc_admittance(f, r_in, c_in)
    outs = {k: fit_rc(f, admittance_from_reflection(s[k][:, 1, 1], z0)) for k in CODES}

    # transadmittance per code against the fitted ports
    y21 = [target_y21(s[k][:, 1, 0], y11, rc_admittance(f, *outs[k]), z0) for k in CODES]
    tr = fit_transfer(f, y21, f0)

    d1, d2, p1, p2 = fit_vtune(*s21_vtune)
    i_sat = fit_isat(op1db_dbm, complex(rc_admittance(np.array([f0]), *outs[3])[0]), z0)
    t_delay, tau_wake, _ = fit_wake(*wake)

    params = {"r_in": r_in, "c_in": c_in, "f0": f0,
              "f_res": tr["f_res"], "q_res": tr["q_res"], "tau_ap": tr["tau_ap"],
              "vt_db1": d1, "vt_db2": d2, "vt_ph1": p1, "vt_ph2": p2,
              "i_sat": i_sat, "tau_wake": tau_wake, "t_delay": max(t_delay, 1e-12),
              "idd_pd": max(idd_pd, 0.0)}
    for k in CODES:
        params[f"r_out{k}"], params[f"c_out{k}"] = outs[k]
        params[f"y21_mag{k}"] = abs(tr["y21"][k])
        params[f"y21_ph{k}"] = float(np.degrees(np.angle(tr["y21"][k])))
        params[f"idd{k}"] = max(idd_by_code[k], 0.0)
    info = {"y21_rel_err": tr["rel_err"], "op1db_dbm": op1db_dbm,
            "wake_1db_ns": wake_1db_time(t_delay, tau_wake) / 1e-9}
    return params, info


def instance_line(name, nodes, model, params):
    """SPICE instance line of the OSDI device, continued every four parameters."""
    items = [f"{k}={params[k]:.10g}" for k in sorted(params)]
    lines = [f"{name} {' '.join(nodes)} {model}"]
    for i in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[i:i + 4]))
    return "\n".join(lines) + "\n"
