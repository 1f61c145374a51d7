"""Measurements on bench waveforms, as functions on numpy arrays.

Times are in seconds, frequencies in hertz, voltages in volts, currents in
amperes; each function returns SI values and the caller scales them for
printing. A measurement that cannot be decided from the data (a window
outside the record, no crossing, an edge not found, not settled) raises
Undecidable: it never returns a default in place of a figure.
"""

from __future__ import annotations

import numpy as np

VOUT_NOM = 1.2        # V, the regulated output
VOUT_TOL = 0.03       # alive: mean VOUT within 3% of VOUT_NOM
VOUT_WIDE = 0.10      # alive where a row judges that VOUT itself
IREF_MIN = 0.5e-6     # A, alive: bias reference branch at least this
SINK_TOL = 0.02       # alive: sink current within 2% of its setting
SINK_OFF = 10e-6      # A, alive: a sink set to 0 A carries less than this
SET_TOL = 0.005       # programmed sink current within 0.5% of the row's load
SET_FLOOR = 1e-9      # A, what a load of exactly 0 A may read
EDGE_TOL = 1e-3       # an edge starts where iset leaves 0.1% of the step size
MIN_WINDOW_POINTS = 2  # samples that a window must hold


class Undecidable(ValueError):
    """The figure cannot be decided from the data."""


# Windows and the operating state


def last_window(t: np.ndarray, width: float) -> tuple[float, float]:
    """The window [t_end - width, t_end] at the end of the record."""
    t0, t1 = t[-1] - width, t[-1]
    if t0 < t[0]:
        raise Undecidable(f"record of {(t[-1] - t[0]) * 1e6:.3g} us is shorter than a {width * 1e6:.3g} us window")
    return t0, t1


def window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1]: the trapezoid integral / (t1 - t0).

    The simulator's steps are uneven, so samples are weighted by time; y is
    interpolated linearly at the window's ends. The window must lie inside the
    record and hold at least MIN_WINDOW_POINTS samples.
    """
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise Undecidable(f"window {t0 * 1e6:.4g}..{t1 * 1e6:.4g} us is not inside the record "
                          f"{t[0] * 1e6:.4g}..{t[-1] * 1e6:.4g} us")
    held = np.count_nonzero((t >= t0) & (t <= t1))
    if held < MIN_WINDOW_POINTS:
        raise Undecidable(f"window {t0 * 1e6:.4g}..{t1 * 1e6:.4g} us holds {held} samples")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def alive_faults(vout: float | None = None, iref: float | None = None,
                 isink: float | None = None, iset: float | None = None,
                 vout_tol: float = VOUT_TOL) -> list[str]:
    """Why the regulator is not alive, from mean values over its reference window.

    Alive means: vout within vout_tol of VOUT_NOM (VOUT_TOL: 1.164..1.236 V),
    iref at least IREF_MIN, and, where the bench has a load (isink given),
    |isink - iset| <= SINK_TOL * |iset| for iset other than 0, or
    |isink| <= SINK_OFF for iset = 0 (the load is off; its leakage is let
    through). A negative iset is a load that sources -iset into VOUT, and
    isink is then negative too. Each check applies where its values are
    given. Returns [] when alive.

    Where a row judges the same VOUT to 3% (main.vout_v, dc.vout_err_pct),
    the post passes vout_tol=VOUT_WIDE (1.08..1.32 V), so that a VOUT 3-10%
    off is printed for the row to fail; 0 V and any supply voltage stay out.
    """
    faults = []
    if vout is not None:
        lo, hi = VOUT_NOM * (1 - vout_tol), VOUT_NOM * (1 + vout_tol)
        if not lo <= vout <= hi:
            faults.append(f"vout {vout:.4f} V outside {lo:.3f}..{hi:.3f} V")
    if iref is not None and not iref >= IREF_MIN:
        faults.append(f"iref {iref * 1e6:.4g} uA below {IREF_MIN * 1e6:g} uA")
    if isink is not None and iset is not None and iset != 0:
        if not abs(isink - iset) <= SINK_TOL * abs(iset):
            faults.append(f"sink {isink * 1e3:.5g} mA off its setting {iset * 1e3:.5g} mA by more than "
                          f"{SINK_TOL * 100:g}%")
    if isink is not None and iset == 0 and not abs(isink) <= SINK_OFF:
        faults.append(f"sink {isink * 1e6:.4g} uA with its setting at 0 A, not off "
                      f"(at most {SINK_OFF * 1e6:g} uA)")
    return faults


def load_faults(iset: float, load: float) -> list[str]:
    """Why the programmed load current iset is not the row's load: [] if
    |iset - load| <= SET_TOL * |load| + SET_FLOOR (so a load of 0 A means
    exactly 0 A, to SET_FLOOR; a negative load is a sourcing one)."""
    if abs(iset - load) <= SET_TOL * abs(load) + SET_FLOOR:
        return []
    return [f"iset {iset * 1e3:.5g} mA, the row's load is {load * 1e3:.5g} mA"]


# Edges, excursions and settling


def edge_start(x: np.ndarray, level: float, size: float, i0: int = 0) -> int:
    """Index of an edge's start: the last sample, from i0 on, where x is still
    within EDGE_TOL * |size| of its pre-edge ``level``.

    Raises Undecidable if x never leaves that band, or leaves it at i0 (no
    pre-edge sample).
    """
    tol = EDGE_TOL * abs(size)
    out = np.nonzero(np.abs(x[i0:] - level) > tol)[0]
    if out.size == 0:
        raise Undecidable(f"no edge: stays within {tol:.3g} of {level:.4g}")
    if out[0] == 0:
        raise Undecidable(f"edge under way at the first sample searched (index {i0})")
    return i0 + int(out[0]) - 1


def step_edges(x: np.ndarray) -> tuple[int, int]:
    """Start indices of the rising and the falling edge of a low-high-low step.

    The low level is x[0] and the high level max(x). The rising edge starts at
    the last sample within EDGE_TOL of the step size of the low level; the
    falling edge at the last sample within it of the high level, searched from
    where x first reaches the high level. x must come back to the low level
    after the falling edge and stay there.
    """
    lo, hi = float(x[0]), float(np.max(x))
    size = hi - lo
    if not size > 0:
        raise Undecidable("no rising step")
    tol = EDGE_TOL * size
    rise = edge_start(x, lo, size)
    top = rise + int(np.argmax(x[rise:] >= hi - tol))
    try:
        fall = edge_start(x, hi, size, top)
    except Undecidable:
        raise Undecidable("falling edge not found") from None
    back = np.nonzero(np.abs(x[fall:] - lo) <= tol)[0]
    if back.size == 0:
        raise Undecidable("step does not come back to its low level")
    if np.any(np.abs(x[fall + back[0]:] - lo) > tol):
        raise Undecidable("more than two edges")
    return rise, fall


def staircase_edges(x: np.ndarray, levels: list[float]) -> list[int]:
    """Start indices of the edges of a staircase through ``levels`` in order.

    x starts at levels[0] and ends holding levels[-1]. The edge from
    levels[k] to levels[k + 1] starts at the last sample within EDGE_TOL of
    that edge's size of levels[k], searched from where x first comes within
    that band. Raises Undecidable if x misses a level, or leaves the last one.
    """
    edges: list[int] = []
    i = 0
    for k in range(len(levels) - 1):
        level, size = levels[k], levels[k + 1] - levels[k]
        near = np.nonzero(np.abs(x[i:] - level) <= EDGE_TOL * abs(size))[0]
        if near.size == 0 or (k == 0 and near[0] != 0):
            raise Undecidable(f"level {k + 1}, {level:.4g}, not reached")
        try:
            edges.append(edge_start(x, level, size, i + int(near[0])))
        except Undecidable:
            raise Undecidable(f"no edge from level {k + 1}, {level:.4g}, to {levels[k + 1]:.4g}") from None
        i = edges[-1] + 1
    level, tol = levels[-1], EDGE_TOL * abs(levels[-1] - levels[-2])
    near = np.nonzero(np.abs(x[i:] - level) <= tol)[0]
    if near.size == 0:
        raise Undecidable(f"last level, {level:.4g}, not reached")
    if np.any(np.abs(x[i + int(near[0]):] - level) > tol):
        raise Undecidable(f"leaves the last level, {level:.4g}, before the end")
    return edges


def fall_start(x: np.ndarray) -> int:
    """Index of the start of x's first fall from its first value: the last
    sample within EDGE_TOL of the fall's depth (x[0] - min x) of x[0]."""
    depth = float(x[0] - np.min(x))
    if not depth > 0:
        raise Undecidable("never falls below its first value")
    return edge_start(x, float(x[0]), depth)


def excursions(t: np.ndarray, v: np.ndarray, t0: float, t1: float, v_pre: float) -> tuple[float, float]:
    """(drop, rise) over [t0, t1]: max(v_pre - v) and max(v - v_pre)."""
    seg = (t >= t0) & (t <= t1)
    if np.count_nonzero(seg) < MIN_WINDOW_POINTS:
        raise Undecidable(f"segment {t0 * 1e6:.4g}..{t1 * 1e6:.4g} us holds too few samples")
    return float(np.max(v_pre - v[seg])), float(np.max(v[seg] - v_pre))


def settle_time(t: np.ndarray, v: np.ndarray, t0: float, t1: float, final_width: float,
                band: float, relative: bool = False) -> tuple[float, float]:
    """Settling after t0, within the segment [t0, t1]: (settle, v_final).

    v_final is the mean of v over the last final_width of the segment. The
    band is +-band around v_final (+-band * |v_final| if relative). settle is
    the time of the last sample in the segment outside the band, minus t0, or
    0 if no sample is outside. If that last sample lies in the final window
    the output has not settled inside the record: Undecidable.
    """
    if t1 - final_width < t0:
        raise Undecidable(f"segment of {(t1 - t0) * 1e6:.3g} us is shorter than its final window")
    v_final = window_mean(t, v, t1 - final_width, t1)
    if relative:
        band = band * abs(v_final)
    out = (t >= t0) & (t <= t1) & (np.abs(v - v_final) > band)
    if not np.any(out):
        return 0.0, v_final
    t_last = float(t[out][-1])
    if t_last >= t1 - final_width:
        raise Undecidable(f"not settled: outside +-{band * 1e3:.3g} mV of {v_final:.4f} V at "
                          f"{t_last * 1e6:.4g} us, in the final {final_width * 1e6:.3g} us")
    return t_last - t0, v_final


def first_above(t: np.ndarray, y: np.ndarray, level: float, t0: float, t1: float) -> float:
    """Time in [t0, t1] at which y first exceeds level, linearly interpolated
    between samples; t0 if y already exceeds it there. Undecidable if never."""
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    if idx.size == 0:
        raise Undecidable("empty search interval")
    above = np.nonzero(y[idx] > level)[0]
    if above.size == 0:
        raise Undecidable(f"never above {level:.4g} between {t0 * 1e6:.4g} and {t1 * 1e6:.4g} us")
    j = idx[above[0]]
    if above[0] == 0:
        return float(t[j])
    k = j - 1
    return float(t[k] + (level - y[k]) / (y[j] - y[k]) * (t[j] - t[k]))


def rise_start(t: np.ndarray, x: np.ndarray) -> float:
    """Start of a ramp from zero: the time of the last sample with x <= 0
    before x first exceeds 0; the record's start if x starts above 0."""
    above = np.nonzero(x > 0)[0]
    if above.size == 0:
        raise Undecidable("never rises above 0")
    return float(t[max(int(above[0]) - 1, 0)])


def first_fall(t: np.ndarray, x: np.ndarray, level: float) -> float:
    """Time of the first falling crossing of level (from >= level to < level),
    linearly interpolated. Undecidable if x never falls through it."""
    hits = np.nonzero((x[:-1] >= level) & (x[1:] < level))[0]
    if hits.size == 0:
        raise Undecidable(f"never falls below {level:.4g}")
    k = int(hits[0])
    return float(t[k] + (x[k] - level) / (x[k] - x[k + 1]) * (t[k + 1] - t[k]))


# Frequency response


def db(x: np.ndarray) -> np.ndarray:
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def db_at(f: np.ndarray, h: np.ndarray, f0: float) -> float:
    """20 log10 |h| at f0, interpolated linearly in dB against log f.
    f0 must lie inside the swept band."""
    if not f[0] <= f0 <= f[-1]:
        raise Undecidable(f"{f0:g} Hz outside the band {f[0]:g}..{f[-1]:g} Hz")
    i = min(int(np.searchsorted(f, f0, side="right")) - 1, len(f) - 2)
    pair = np.abs(h[i:i + 2])
    if np.any(pair == 0):
        raise Undecidable(f"zero magnitude next to {f0:g} Hz")
    d = db(pair)
    frac = (np.log(f0) - np.log(f[i])) / (np.log(f[i + 1]) - np.log(f[i]))
    return float(d[0] + frac * (d[1] - d[0]))


def loop_phase(f: np.ndarray, T: np.ndarray) -> np.ndarray:
    """Phase of the loop gain T in degrees, unwrapped from the lowest frequency.

    T is the loop gain: positive real and above 1 at low frequency. A loop
    gain below 1 or with a negative real part at the lowest frequency (a
    break of the wrong sign, or positive feedback) is Undecidable.
    """
    if not abs(T[0]) > 1:
        raise Undecidable(f"|T| = {abs(T[0]):.3g} at the lowest frequency {f[0]:g} Hz, not above 1")
    if not T[0].real > 0:
        raise Undecidable(f"T has phase {np.degrees(np.angle(T[0])):.1f} deg at {f[0]:g} Hz: "
                          "not a positive loop gain")
    return np.degrees(np.unwrap(np.angle(T)))


def unity_crossings(f: np.ndarray, T: np.ndarray) -> list[tuple[float, float]]:
    """Every crossing of |T| = 1 as (frequency, phase margin in degrees).

    Between two samples on either side of 0 dB the crossing is interpolated
    linearly in dB against log f, and the unwrapped phase at the same point;
    the phase margin there is 180 + phase. Undecidable if |T| is still at or
    above 1 at the highest frequency (a crossing may lie above the band) or
    if there is no crossing.
    """
    p = loop_phase(f, T)
    d = db(T)
    if d[-1] >= 0:
        raise Undecidable(f"|T| = {abs(T[-1]):.3g} at the highest frequency {f[-1]:g} Hz: no final unity crossing")
    out = []
    for i in np.nonzero((d[:-1] >= 0) != (d[1:] >= 0))[0]:
        frac = d[i] / (d[i] - d[i + 1])
        fc = np.exp(np.log(f[i]) + frac * (np.log(f[i + 1]) - np.log(f[i])))
        out.append((float(fc), float(180.0 + p[i] + frac * (p[i + 1] - p[i]))))
    if not out:
        raise Undecidable("no unity-gain crossing in band")
    return out


def phase_crossings(f: np.ndarray, T: np.ndarray) -> list[tuple[float, float]]:
    """Every crossing of the phase through -180 deg (mod 360) as (frequency,
    gain margin in dB), the margin being -20 log10 |T| there.

    The unwrapped phase is interpolated linearly against log f between
    samples, and the dB magnitude at the same point.
    """
    p = loop_phase(f, T)
    d = db(T)
    r = (p + 180.0) / 360.0          # an integer where the phase is -180 mod 360
    out = []
    for i in range(len(f) - 1):
        a, b = r[i], r[i + 1]
        n = np.floor(max(a, b))
        if n > min(a, b):
            frac = (n - a) / (b - a)
            fc = np.exp(np.log(f[i]) + frac * (np.log(f[i + 1]) - np.log(f[i])))
            out.append((float(fc), float(-(d[i] + frac * (d[i + 1] - d[i])))))
    return out
