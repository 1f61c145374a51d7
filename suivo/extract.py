"""Fits of the model's parameters to block simulations of the transistors."""

from __future__ import annotations

import numpy as np
from scipy.optimize import brentq, least_squares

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


# LIGHT-LOAD RECOVERY


def clean_falling(current, factor: float = 2.0) -> int:
    """How many leading points of a falling I-V sweep come before a sink on
    the same node shows: the sweep stops at the first current at or below
    zero, or at the first step that falls more than ``factor`` times as
    steeply in log current as any step before it. The point before that
    step is dropped too (the sink is partly on there)."""
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or not np.all(np.isfinite(current)):
        raise ExtractError("inputs hold NaN or infinite values")
    if current.size < 5 or not current[0] > 0:
        raise ExtractError("the sweep does not start with a current")
    positive = current > 0
    end = current.size if positive.all() else int(np.argmin(positive))
    fall = -np.diff(np.log(current[:end]))
    for k in range(3, fall.size):
        if fall[k] > factor * max(float(fall[:k].max()), 1e-3):
            end = k + 1
            break
    if end < current.size:
        end -= 1
    if end < 5:
        raise ExtractError(f"only {end} points come before the sink")
    return end


def fit_sinks(i18, shortfall_current) -> dict[str, float]:
    """The sinks' DC current on VOUT against M18's current, past the
    holding sink's onset: hold + kf * smax(if_ref - i18, w), the holding
    sink at its top and the fast sink K times M20's copy short of its
    reference."""
    i18, s = _finite(i18, shortfall_current)
    if not np.all(s > 0):
        raise ExtractError("the sinks' current is not positive past their onset")
    order = np.argsort(i18)
    i18, s = i18[order], s[order]
    span = float(s.max() - s.min())
    if not span > 0.1 * s.max():
        raise ExtractError("the fast sink does not move across the sweep")
    if np.corrcoef(i18, s)[0, 1] >= 0:
        raise ExtractError("the sinks' current rises with M18's current")
    hold0 = float(s[-1])
    half = np.nonzero(s < hold0 + 0.5 * (float(s[0]) - hold0))[0]
    ref0 = 2 * float(i18[half[0]]) if half.size and i18[half[0]] > 0 else float(np.median(i18))
    k0 = max(float(s[0]) - hold0, 1e-12) / ref0

    def model(p):
        hold, kf, ref, w = p
        return hold + kf * w * softplus((ref - i18) / w)

    def residual(p):
        return (model(p) - s) / span

    lower = [0.0, 0.0, ref0 * 1e-2, ref0 * 1e-4]
    upper = [2 * s.max(), 1e3 * k0, ref0 * 1e2, ref0]
    p0 = [hold0, k0, ref0, 0.1 * ref0]
    result = least_squares(residual, p0, bounds=(lower, upper), x_scale=[span, k0, ref0, ref0])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.05:
        raise ExtractError(f"sink fit leaves {rms * 100:.3g}% rms error of its span")
    hold, kf, ref, w = (float(v) for v in result.x)
    if np.count_nonzero(i18 < 0.5 * ref) < 3 or np.count_nonzero(i18 > 1.2 * ref) < 2:
        raise ExtractError("the sweep does not reach both sides of the fast sink's reference")
    return {"hold": hold, "kf": kf, "if_ref": ref, "w": w, "rms": rms}


def _implicit(t, rate, slope, state0: float) -> np.ndarray:
    """x(t) of dx/dt = rate(k, x) from state0 at t[0], by backward Euler on
    t's own points (Newton on each step, slope = d rate / dx); rate(k, x)
    is the right side at t[k]."""
    x = np.empty(t.size)
    x[0] = state0
    for k in range(1, t.size):
        h, prev = float(t[k] - t[k - 1]), x[k - 1]
        u = prev
        for _ in range(30):
            g = u - prev - h * rate(k, u)
            step = g / (1 - h * slope(k, u))
            u -= step
            if abs(step) < 1e-9 * (1 + abs(u)):
                break
        x[k] = u
    return x


def _rest(rate, low: float, high: float) -> float:
    """The state at which rate(0, state) is zero, between low and high."""
    if not rate(0, low) > 0 > rate(0, high):
        raise ExtractError("the sink's equation has no rest state in its range")
    return float(brentq(lambda x: rate(0, x), low, high, xtol=1e-12))


def _sigmoid(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def sx_state(t, i18, if_ref: float, q_sx: float, w_sx: float) -> np.ndarray:
    """The model's SX (1 at its diode's turn-on) under M18's current i18(t),
    from its rest at the first point: q_sx dSX/dt = if_ref - i18 tanh(SX /
    0.1) - if_ref softplus((SX - 1) / w_sx) - 0.01 if_ref SX."""
    t, i18 = (np.asarray(a, dtype=float) for a in (t, i18))

    def rate(k, u):
        return (if_ref - i18[k] * np.tanh(u / 0.1) - if_ref * softplus((u - 1) / w_sx) - 0.01 * if_ref * u) / q_sx

    def slope(k, u):
        return (-i18[k] * 10 * (1 - np.tanh(u / 0.1) ** 2) - if_ref / w_sx * _sigmoid((u - 1) / w_sx)
                - 0.01 * if_ref) / q_sx

    return _implicit(t, rate, slope, _rest(rate, -1.0, 1 + 200 * w_sx))


def fast_current(u, kf: float, if_ref: float, w_sx: float) -> np.ndarray:
    """The fast sink's current at SX = u."""
    return kf * if_ref * softplus((u - 1) / w_sx)


def fit_fast_sink(t, current, i18, kf: float, if_ref: float) -> dict[str, float]:
    """q_sx and w_sx of the fast sink from its current after M18 is cut
    off (``current``, positive, with kf and if_ref from fit_sinks): the
    charge that SX takes to its diode's turn-on sets the delay, and the
    diode's slope the rise."""
    t, current, i18 = _finite(t, current, i18)
    if np.any(np.diff(t) <= 0):
        raise ExtractError("times must rise")
    top = kf * if_ref
    if not (kf > 0 and if_ref > 0):
        raise ExtractError("the fast sink's gain and reference must be positive")
    if not current[-1] > 0.5 * top or not current[0] < 0.2 * top:
        raise ExtractError("the fast sink does not turn on within the record")
    t_half = float(t[np.argmax(current > 0.5 * top)] - t[0])
    if not t_half > 0:
        raise ExtractError("the fast sink is on from the record's start")

    def residual(p):
        u = sx_state(t, i18, if_ref, np.exp(p[0]), p[1])
        return (fast_current(u, kf, if_ref, p[1]) - current) / top

    best = None
    for w0 in (0.03, 0.1):
        p0 = [np.log(if_ref * t_half), w0]
        result = least_squares(residual, p0, bounds=([p0[0] - 5, 0.005], [p0[0] + 5, 0.5]), x_scale=[0.3, 0.02])
        if best is None or result.cost < best.cost:
            best = result
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    if not best.success or rms > 0.1:
        raise ExtractError(f"fast sink fit leaves {rms * 100:.3g}% rms error of its top")
    return {"q_sx": float(np.exp(best.x[0])), "w_sx": float(best.x[1]), "rms": rms}


def hs_state(t, i18, ih_ref: float, c_si: float, h_lo: float, h_hi: float, transfer=0.0) -> np.ndarray:
    """The model's holding drive hs (in mA) under M18's current i18(t), from
    its rest at the first point: c_si dhs/dt = (ih_ref + transfer) (1 -
    softplus((hs - h_hi) / hk)) - i18 (1 - softplus((h_lo - hs) / hk)) -
    0.01 ih_ref (hs - h_lo) / (h_hi - h_lo), hk = 0.02 (h_hi - h_lo);
    transfer (a number or an array on t) is the fast path's share that
    charges SI while it conducts."""
    t, i18 = (np.asarray(a, dtype=float) for a in (t, i18))
    charge = ih_ref + np.broadcast_to(np.asarray(transfer, dtype=float), t.shape)
    hk = 0.02 * (h_hi - h_lo)
    leak = 0.01 * ih_ref / (h_hi - h_lo)

    def rate(k, h):
        return (charge[k] * (1 - softplus((h - h_hi) / hk)) - i18[k] * (1 - softplus((h_lo - h) / hk))
                - leak * (h - h_lo)) / c_si

    def slope(k, h):
        return (-charge[k] / hk * _sigmoid((h - h_hi) / hk) - i18[k] / hk * _sigmoid((h_lo - h) / hk) - leak) / c_si

    return _implicit(t, rate, slope, _rest(rate, h_lo - 10 * hk, h_hi + 10 * hk))


def holding_current(h, h_w: float) -> np.ndarray:
    """The holding sink's current (A) at drive h (mA)."""
    return 1e-3 * h_w * softplus(np.asarray(h, dtype=float) / h_w)


def fit_holding(t, current, i18, ih_ref: float, h_hi: float) -> dict[str, float]:
    """c_si, h_lo and h_w of the holding sink from its current (positive, in
    A) while M18 is cut off and the fast path is held off, with its
    reference ih_ref and its top h_hi (in mA) from the DC sweep: the delay
    until the sink conducts gives h_lo, its ramp c_si and its turn-on the
    knee h_w."""
    t, current, i18 = _finite(t, current, i18)
    if np.any(np.diff(t) <= 0):
        raise ExtractError("times must rise")
    if not (ih_ref > 0 and h_hi > 0):
        raise ExtractError("the holding sink's reference and top must be positive")
    top = 1e-3 * h_hi
    rising = current > 0.1 * top
    if not np.any(rising) or current[0] > 0.05 * top or current[-1] < 0.3 * top:
        raise ExtractError("the holding sink does not turn on within the record")
    t_on = float(t[np.argmax(rising)] - t[0])
    later = current > 0.3 * top
    t_ramp = max(float(t[np.argmax(later)] - t[0]) - t_on, 1e-9)
    c0 = ih_ref * t_ramp / (0.2 * h_hi)
    lo0 = -ih_ref * t_on / c0

    def residual(p):
        h = hs_state(t, i18, ih_ref, np.exp(p[0]), p[1], h_hi)
        return (holding_current(h, p[2]) - current) / top

    p0 = [np.log(c0), lo0, 0.05 * h_hi]
    result = least_squares(residual, p0, bounds=([p0[0] - 3, 5 * lo0, 1e-3 * h_hi], [p0[0] + 3, 0.0, 0.5 * h_hi]),
                           x_scale=[0.1, 0.1 * abs(lo0), 0.01 * h_hi])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.05:
        raise ExtractError(f"holding sink fit leaves {rms * 100:.3g}% rms error of its top")
    return {"c_si": float(np.exp(result.x[0])), "h_lo": float(result.x[1]), "h_w": float(result.x[2]), "rms": rms}


def fit_transfer(t, current, i18, p: dict[str, float]) -> dict[str, float]:
    """k_ki, the fast path's share of its diode current that charges SI, from
    both sinks' current (positive, in A) after M18 is cut off with both
    free, and the card's other sink parameters (kf, if_ref, q_sx, w_sx,
    ih_ref, c_si, h_lo, h_hi, h_w)."""
    t, current, i18 = _finite(t, current, i18)
    if np.any(np.diff(t) <= 0):
        raise ExtractError("times must rise")
    u = sx_state(t, i18, p["if_ref"], p["q_sx"], p["w_sx"])
    i_dx = p["if_ref"] * softplus((u - 1) / p["w_sx"])
    fast = p["kf"] * i_dx
    top = float(fast.max()) + 1e-3 * p["h_hi"]
    if not float(current[-1]) > float(fast[-1]) + 0.2e-3 * p["h_hi"]:
        raise ExtractError("the holding sink does not follow the fast one within the record")

    def residual(x):
        h = hs_state(t, i18, p["ih_ref"], p["c_si"], p["h_lo"], p["h_hi"], x[0] * i_dx)
        return (fast + holding_current(h, p["h_w"]) - current) / top

    guess = 10 * p["ih_ref"] / p["if_ref"]
    result = least_squares(residual, [guess], bounds=([0.0], [1e4 * guess]), x_scale=[guess])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not result.success or rms > 0.1:
        raise ExtractError(f"fast-to-holding transfer fit leaves {rms * 100:.3g}% rms error of the top")
    return {"k_ki": float(result.x[0]), "rms": rms}
