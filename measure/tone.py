"""Tone fit and window means on a non-uniform grid"""

import numpy as np

from .readers import MeasureError

F_RF = 2.45e9          # Hz, the product's carrier
STEPS_PER_PERIOD = 8   # least samples per RF period: a coarser grid does not hold the tone


def window(t, y, t0, t1):
    """Samples of y (1-D or points x columns) in [t0, t1] with interpolated end points."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    span = t[-1] - t[0]
    tol = 1e-9 * span
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(
            f"window {t0:.6g}:{t1:.6g} s is outside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    if t1 <= t0:
        raise MeasureError(f"window {t0:.6g}:{t1:.6g} s is empty")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    cols = y if y.ndim == 2 else y[:, None]
    ends = [np.array([np.interp(x, t, cols[:, j]) for j in range(cols.shape[1])]) for x in (t0, t1)]
    yw = np.vstack([ends[0], cols[inside], ends[1]])
    return tw, (yw if y.ndim == 2 else yw[:, 0])


def trapezoid_weights(tw):
    dt = np.diff(tw)
    w = np.zeros_like(tw)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    return w


def mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1] (trapezoid rule; per column if 2-D)."""
    tw, yw = window(t, y, t0, t1)
    w = trapezoid_weights(tw)
    return np.tensordot(w, yw, axes=(0, 0)) / (tw[-1] - tw[0])


def fit(t, v, t0, t1, f=F_RF):
    """(amplitude, phase in radians, offset) of the tone at f in v over [t0, t1].

    ngspice's transient steps are not uniform, so a tone is found by a weighted least-squares
    fit of
            v(t) ~ a cos(2 pi f t) + b sin(2 pi f t) + c          over t0 <= t <= t1,
    each sample weighted by the time it stands for (trapezoid rule), which makes the fit the
    continuous one,  min over a, b, c of  integral (v - fit)^2 dt. The waveform is taken
    piecewise linear between samples, and values at t0 and t1 are interpolated and added.
    Amplitude A = hypot(a, b); phase phi from v = A cos(2 pi f t + phi), so phi = atan2(-b, a).
    """
    tw, vw = window(t, v, t0, t1)
    period = 1.0 / f
    if tw[-1] - tw[0] < period * (1 - 1e-9):
        raise MeasureError(f"window {tw[-1] - tw[0]:.3g} s is shorter than one period of {f:.6g} Hz")
    step = np.max(np.diff(tw))
    if step > period / STEPS_PER_PERIOD:
        raise MeasureError(
            f"time step {step:.3g} s in the window is coarser than 1/{STEPS_PER_PERIOD} of a "
            f"period of {f:.6g} Hz: limit the transient's maximum step")
    w = np.sqrt(trapezoid_weights(tw))
    arg = 2 * np.pi * f * tw
    basis = np.column_stack([np.cos(arg), np.sin(arg), np.ones_like(tw)])
    coef, *_ = np.linalg.lstsq(basis * w[:, None], vw * w, rcond=None)
    a, b, c = coef
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c)
