"""Fits of the model's parameters to block simulations of the transistors."""

from __future__ import annotations

import numpy as np
from scipy.optimize import least_squares

K_OVER_Q = 8.617333262e-5  # V/K


class ExtractError(ValueError):
    """The block simulation does not give the parameter. Every fit raises it
    rather than return a default in place of a parameter."""


def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + 273.15)


def softplus(x: np.ndarray) -> np.ndarray:
    return np.logaddexp(0.0, x)


def _finite(*arrays: np.ndarray) -> list[np.ndarray]:
    out = [np.asarray(a, dtype=float) for a in arrays]
    n = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != n:
            raise ExtractError("inputs of unequal length")
        if not np.all(np.isfinite(a)):
            raise ExtractError("inputs hold NaN or infinite values")
    if n < 5:
        raise ExtractError(f"{n} points are too few for a fit")
    return out


# MOS LAW


def ekv(vsg, vsd, isp, vt, n, lam, ut):
    """EKV drain current of a PMOS with source and bulk together, forward
    minus reverse, continuous from cut-off through weak to strong inversion
    and from triode to saturation (the model's ekv())."""
    f = softplus((vsg - vt) / (2 * n * ut))
    r = softplus((vsg - vt - n * vsd) / (2 * n * ut))
    return isp * (f * f - r * r) * (1 + lam * vsd)


def fit_ekv(vsg, vsd, current, ut: float, floor: float = 1e-9, fit_lam: bool = True) -> dict[str, float]:
    """isp, vt, n and lam of ekv() fitted to a MOS I-V in log current.

    Points below ``floor`` are dropped (leakage and noise). The fit must
    come out within 10% rms of the data."""
    vsg, vsd, current = _finite(vsg, vsd, current)
    keep = current > floor
    if np.count_nonzero(keep) < 5:
        raise ExtractError(f"fewer than 5 points carry more than {floor:.3g} A")
    vsg, vsd, current = vsg[keep], vsd[keep], current[keep]
    log_i = np.log(current)

    def model(p):
        lam = p[3] if fit_lam else 0.0
        return ekv(vsg, vsd, np.exp(p[0]), p[1], p[2], lam, ut)

    def residual(p):
        return np.log(np.maximum(model(p), 1e-30)) - log_i

    top = int(np.argmax(current))
    n0, vt0 = 1.3, 0.5
    x0 = (vsg[top] - vt0) / (2 * n0 * ut)
    isp0 = current[top] / max(softplus(x0) ** 2, 1e-12)
    p0 = [np.log(isp0), vt0, n0, 0.1]
    lower = [np.log(isp0) - 20, -0.5, 1.0, -0.5]
    upper = [np.log(isp0) + 20, 1.5, 3.0, 3.0]
    k = 4 if fit_lam else 3
    result = least_squares(residual, p0[:k], bounds=(lower[:k], upper[:k]), x_scale=[1, 0.1, 0.1, 0.1][:k],
                           max_nfev=2000)
    if not result.success:
        raise ExtractError(f"EKV fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > 0.1:
        raise ExtractError(f"EKV fit leaves {rms * 100:.3g}% rms error")
    isp, vt, n = result.x[:3]
    lam = result.x[3] if fit_lam else 0.0
    return {"isp": float(np.exp(isp)), "vt": float(vt), "n": float(n), "lam": float(lam), "rms": rms}


def fit_cascode(vs, current, ut: float, n: float = 1.3, floor: float = 1e-8) -> dict[str, float]:
    """isp and vx of a cascode's law isp * softplus((vx - vs) / (2 n ut))^2,
    the current against its source voltage vs at a fixed gate."""
    vs, current = _finite(vs, current)
    keep = current > floor
    if np.count_nonzero(keep) < 5:
        raise ExtractError("the cascode carries no current")
    vs, current = vs[keep], current[keep]
    if not np.ptp(current) > 0:
        raise ExtractError("the cascode's current does not move")
    if np.polyfit(vs, current, 1)[0] >= 0:
        raise ExtractError("the cascode's current rises with its source voltage")

    def residual(p):
        x = (p[1] - vs) / (2 * n * ut)
        return np.log(np.exp(p[0]) * softplus(x) ** 2) - np.log(current)

    p0 = [np.log(current.max()), float(vs.min())]
    result = least_squares(residual, p0)
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.15:
        raise ExtractError(f"cascode fit leaves {rms * 100:.3g}% rms error")
    return {"isp": float(np.exp(result.x[0])), "vx": float(result.x[1]), "rms": rms}


# AMPLIFIER


def fit_pair(v, iout, ut: float) -> dict[str, float]:
    """A weak-inversion pair's output against its differential input:
    iout = itail * tanh((v - v0) / (2 n ut)). Gives itail, n and v0; the
    output must rise with v."""
    v, iout = _finite(v, iout)
    span = float(iout.max() - iout.min())
    if not span > 0:
        raise ExtractError("the pair's output does not move")
    if np.corrcoef(v, iout)[0, 1] <= 0:
        raise ExtractError("the pair's output falls as its input rises")
    mid = float(v[np.argmin(np.abs(iout))])

    def residual(p):
        return (p[0] * np.tanh((v - p[2]) / (2 * p[1] * ut)) - iout) / span

    p0 = [span / 2, 1.5, mid]
    result = least_squares(residual, p0, bounds=([0, 0.5, v.min()], [10 * span, 10, v.max()]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.05:
        raise ExtractError(f"pair fit leaves {rms * 100:.3g}% rms error of its span")
    if result.x[1] > 0.99 * 10 or result.x[0] > 0.99 * 10 * span:
        raise ExtractError("the pair's output does not saturate within the sweep")
    return {"itail": float(result.x[0]), "n": float(result.x[1]), "v0": float(result.x[2]), "rms": rms}


def slope_at(x, y, x0: float, half_width: float) -> float:
    """dy/dx at x0 by a straight line through the points within half_width."""
    x, y = _finite(x, y)
    near = np.abs(x - x0) <= half_width * (1 + 1e-9)
    if np.count_nonzero(near) < 3:
        raise ExtractError(f"fewer than 3 points within {half_width:.3g} of {x0:.4g}")
    return float(np.polyfit(x[near], y[near], 1)[0])


def fold_limit(iout) -> float:
    """The fold's sink current from an output that saturates at +-is_fold on
    both sides: half the span, once each end is flat within 2%."""
    iout = np.asarray(iout, dtype=float)
    if not np.all(np.isfinite(iout)):
        raise ExtractError("inputs hold NaN or infinite values")
    if iout.size < 20:
        raise ExtractError("too few points for the fold's limits")
    k = max(iout.size // 20, 2)
    low, high = iout[:k], iout[-k:]
    span = float(high.mean() - low.mean())
    if not span > 0:
        raise ExtractError("the output does not rise across the sweep")
    for end in (low, high):
        if end.max() - end.min() > 0.02 * span:
            raise ExtractError("the output is not flat at an end of the sweep")
    return span / 2


def fit_line(x, y) -> tuple[float, float]:
    """Intercept and slope of y = a + b x, least squares."""
    x, y = (np.asarray(a, dtype=float) for a in (x, y))
    if x.size < 2 or x.size != y.size or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ExtractError("a line needs two or more finite points")
    if not np.ptp(x) > 0:
        raise ExtractError("every point has the same abscissa")
    b, a = np.polyfit(x, y, 1)
    return float(a), float(b)


# PUSH-PULL STAGE


def fit_tanh_knee(vsd, current, isat: float) -> float:
    """v of current = isat * tanh(vsd / v): a device's triode knee, given
    its saturation current."""
    vsd, current = _finite(vsd, current)
    if not isat > 0:
        raise ExtractError("the saturation current must be positive")
    keep = (vsd > 0) & (current > 0.02 * isat) & (current < 0.95 * isat)
    if np.count_nonzero(keep) < 3:
        raise ExtractError("too few points below the knee")

    def residual(p):
        return np.tanh(vsd[keep] / p[0]) - current[keep] / isat

    result = least_squares(residual, [0.1], bounds=([1e-3], [2.0]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > 0.1:
        raise ExtractError(f"knee fit leaves {rms * 100:.3g}% rms error")
    return float(result.x[0])


def fit_pulldown(i_ref, current) -> dict[str, float]:
    """k and imax of current = imax * tanh(i_ref / (k imax)): a mirror fed
    from a 1/k replica of i_ref that can sink at most imax."""
    i_ref, current = _finite(i_ref, current)
    keep = current > 1e-8
    if np.count_nonzero(keep) < 5:
        raise ExtractError("the pull-down carries no current")
    i_ref, current = i_ref[keep], current[keep]
    if not np.all(i_ref > 0):
        raise ExtractError("the drive is not positive where the pull-down conducts")
    if not (np.ptp(current) > 0 and np.ptp(i_ref) > 0) or not np.corrcoef(i_ref, current)[0, 1] > 0:
        raise ExtractError("the pull-down does not rise with its drive")
    top = float(current.max())

    def residual(p):
        k, imax = np.exp(p)
        return np.log(imax * np.tanh(i_ref / (k * imax))) - np.log(current)

    k0 = float(np.median(i_ref / current))
    result = least_squares(residual, [np.log(k0), np.log(2 * top)])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.15:
        raise ExtractError(f"pull-down fit leaves {rms * 100:.3g}% rms error")
    k, imax = np.exp(result.x)
    if imax > 3 * top:
        raise ExtractError(f"the pull-down shows no limit (fitted {imax:.3g} A, largest {top:.3g} A)")
    return {"k": float(k), "imax": float(imax), "rms": rms}


# NODES


def node_admittance(f, y_re, y_im, f_cap: float, f_cond: float) -> tuple[float, float]:
    """Capacitance (imaginary part over omega at f_cap) and conductance (real
    part at f_cond) of a node's admittance to AC ground."""
    f, y_re, y_im = _finite(f, y_re, y_im)
    if np.any(np.diff(f) <= 0):
        raise ExtractError("frequencies must rise")
    for f0 in (f_cap, f_cond):
        if not f[0] <= f0 <= f[-1]:
            raise ExtractError(f"{f0:.3g} Hz lies outside the sweep")
    cap = float(np.interp(np.log(f_cap), np.log(f), y_im)) / (2 * np.pi * f_cap)
    cond = float(np.interp(np.log(f_cond), np.log(f), y_re))
    if not cap > 0:
        raise ExtractError(f"the node's capacitance at {f_cap:.3g} Hz is not positive")
    return cap, cond


def ramp_capacitance(t_fast, v_fast, i_fast, t_slow, v_slow, i_slow) -> float:
    """Charge-average capacitance of a node from two ramps over the same
    range, one fast and one slow: the static current cancels in their
    difference, i_fast - i_slow = C (dv_fast/dt - dv_slow/dt)."""
    arrays = _finite(t_fast, v_fast, i_fast)
    slow = _finite(t_slow, v_slow, i_slow)
    t_fast, v_fast, i_fast = arrays
    t_slow, v_slow, i_slow = slow
    rate_fast = np.gradient(v_fast, t_fast)
    rate_slow = np.gradient(v_slow, t_slow)
    lo = max(v_fast.min(), v_slow.min())
    hi = min(v_fast.max(), v_slow.max())
    if not hi - lo > 1e-3:
        raise ExtractError("the two ramps share no range")
    grid = np.linspace(lo + 0.02 * (hi - lo), hi - 0.02 * (hi - lo), 50)

    def on_grid(v, y):
        order = np.argsort(v)
        return np.interp(grid, v[order], y[order])

    di = on_grid(v_fast, i_fast) - on_grid(v_slow, i_slow)
    dr = on_grid(v_fast, rate_fast) - on_grid(v_slow, rate_slow)
    if not np.max(np.abs(dr)) > 0 or np.any(np.abs(dr) < 1e-3 * np.max(np.abs(dr))):
        raise ExtractError("the ramps' rates do not differ over the range")
    cap = float(np.mean(di / dr))
    if not cap > 0:
        raise ExtractError("the ramps give a capacitance that is not positive")
    return cap
