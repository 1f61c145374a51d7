import numpy as np
import pytest

from suivo import extract as ex

UT = ex.thermal_voltage(27.0)


def mos_grid(isp, vt, n, lam, ut, vsd_values=(0.1, 0.6, 1.2)):
    vsg, vsd = np.meshgrid(np.linspace(0.0, 1.2, 61), vsd_values)
    vsg, vsd = vsg.ravel(), vsd.ravel()
    return vsg, vsd, ex.ekv(vsg, vsd, isp, vt, n, lam, ut)


def cascode(vs, isp, vx, n, ut):
    return isp * ex.softplus((vx - vs) / (2 * n * ut)) ** 2


def with_nan(a, k=7):
    a = np.array(a, dtype=float)
    a[k] = np.nan
    return a


# MOS LAW


def test_ekv_known_points():
    isp, vt, n, lam = 5e-6, 0.45, 1.35, 0.08
    assert ex.ekv(0.8, 0.0, isp, vt, n, lam, UT) == 0.0

    # at threshold in saturation the forward term is isp ln(2)^2
    assert ex.ekv(vt, 1.0, isp, vt, n, lam, UT) == pytest.approx(isp * np.log(2) ** 2 * (1 + lam), rel=1e-6)

    # strong inversion in saturation
    x = 0.5 / (2 * n * UT)
    assert ex.ekv(vt + 0.5, 1.2, isp, vt, n, 0.0, UT) == pytest.approx(isp * x * x, rel=1e-3)

    # weak inversion: one e-fold of current per n ut of gate drive
    low = ex.ekv(vt - 0.40, 1.0, isp, vt, n, 0.0, UT)
    high = ex.ekv(vt - 0.35, 1.0, isp, vt, n, 0.0, UT)
    assert np.log(high / low) / 0.05 == pytest.approx(1 / (n * UT), rel=1e-2)

    # output conductance in saturation
    ratio = ex.ekv(0.9, 1.2, isp, vt, n, lam, UT) / ex.ekv(0.9, 0.6, isp, vt, n, lam, UT)
    assert ratio == pytest.approx((1 + 1.2 * lam) / (1 + 0.6 * lam), rel=1e-6)

    # drain below source: the current reverses
    assert ex.ekv(0.9, -0.3, isp, vt, n, 0.0, UT) < 0


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
@pytest.mark.parametrize("isp, vt, n, lam", [
    (5e-6, 0.45, 1.35, 0.08),
    (2e-7, 0.70, 1.20, 0.30),
    (1e-5, 0.30, 1.60, 0.02),
])
def test_fit_ekv_recovers(temp, isp, vt, n, lam):
    ut = ex.thermal_voltage(temp)
    got = ex.fit_ekv(*mos_grid(isp, vt, n, lam, ut), ut)
    assert got["isp"] == pytest.approx(isp, rel=0.02)
    assert got["vt"] == pytest.approx(vt, abs=5e-3)
    assert got["n"] == pytest.approx(n, rel=0.01)
    assert got["lam"] == pytest.approx(lam, abs=5e-3)
    assert got["rms"] < 1e-3


def test_fit_ekv_without_lam():
    isp, vt, n = 3e-6, 0.5, 1.3
    got = ex.fit_ekv(*mos_grid(isp, vt, n, 0.0, UT, vsd_values=(0.6,)), UT, fit_lam=False)
    assert got["isp"] == pytest.approx(isp, rel=0.02)
    assert got["vt"] == pytest.approx(vt, abs=5e-3)
    assert got["n"] == pytest.approx(n, rel=0.01)
    assert got["lam"] == 0.0


def test_fit_ekv_scales_with_current():
    vsg, vsd, current = mos_grid(5e-6, 0.45, 1.35, 0.08, UT)
    one = ex.fit_ekv(vsg, vsd, current, UT)
    two = ex.fit_ekv(vsg, vsd, 2 * current, UT)
    assert two["isp"] == pytest.approx(2 * one["isp"], rel=1e-3)
    assert two["vt"] == pytest.approx(one["vt"], abs=1e-4)
    assert two["n"] == pytest.approx(one["n"], rel=1e-4)


def garbled_mos(case):
    vsg, vsd, current = mos_grid(5e-6, 0.45, 1.35, 0.08, UT)
    if case == "nan":
        return with_nan(vsg), vsd, current
    if case == "unequal":
        return vsg, vsd[:-1], current
    if case == "too few":
        return vsg[50:54], vsd[50:54], current[50:54]
    if case == "below floor":
        return vsg, vsd, current * 1e-6
    if case == "wrong sign":
        return vsg, vsd, -current
    if case == "falling":
        return vsg, vsd, current[::-1]
    if case == "flat":
        return vsg, vsd, np.full_like(current, 1e-6)
    if case == "noise":
        return vsg, vsd, current * np.exp(np.random.default_rng(1).normal(0.0, 0.5, current.size))
    raise KeyError(case)


@pytest.mark.parametrize("case", ["nan", "unequal", "too few", "below floor", "wrong sign", "falling", "flat",
                                  "noise"])
def test_fit_ekv_refuses(case):
    with pytest.raises(ex.ExtractError):
        ex.fit_ekv(*garbled_mos(case), UT)


@pytest.mark.parametrize("n", [1.3, 1.5])
def test_fit_cascode_recovers(n):
    vs = np.linspace(0.0, 1.0, 51)
    got = ex.fit_cascode(vs, cascode(vs, 1e-5, 0.6, n, UT), UT, n=n)
    assert got["isp"] == pytest.approx(1e-5, rel=0.02)
    assert got["vx"] == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("case", ["nan", "unequal", "too few", "no current", "rising", "flat", "straight"])
def test_fit_cascode_refuses(case):
    vs = np.linspace(0.0, 1.0, 51)
    current = cascode(vs, 1e-5, 0.6, 1.3, UT)
    args = {
        "nan": (vs, with_nan(current)),
        "unequal": (vs[:-1], current),
        "too few": (vs[:4], current[:4]),
        "no current": (vs, current * 1e-6),
        "rising": (vs, current[::-1]),
        "flat": (vs, np.full_like(vs, 1e-5)),
        "straight": (vs, 1e-5 * (1.0 - vs) + 1e-7),
    }[case]
    with pytest.raises(ex.ExtractError):
        ex.fit_cascode(*args, UT)


# AMPLIFIER


def pair(v, itail, n, v0, ut):
    return itail * np.tanh((v - v0) / (2 * n * ut))


@pytest.mark.parametrize("itail, n, v0", [(2e-6, 1.4, 3e-3), (5e-7, 1.2, -8e-3)])
def test_fit_pair_recovers(itail, n, v0):
    v = np.linspace(-0.2, 0.2, 81)
    got = ex.fit_pair(v, pair(v, itail, n, v0, UT), UT)
    assert got["itail"] == pytest.approx(itail, rel=0.01)
    assert got["n"] == pytest.approx(n, rel=0.01)
    assert got["v0"] == pytest.approx(v0, abs=2e-4)


@pytest.mark.parametrize("case, match", [
    ("nan", "NaN"),
    ("unequal", "unequal"),
    ("too few", "too few"),
    ("falling", "falls"),
    ("flat", "does not move"),
    ("step", "rms"),
])
def test_fit_pair_refuses(case, match):
    v = np.linspace(-0.2, 0.2, 81)
    iout = pair(v, 2e-6, 1.4, 3e-3, UT)
    args = {
        "nan": (v, with_nan(iout)),
        "unequal": (v, iout[1:]),
        "too few": (v[38:42], iout[38:42]),
        "falling": (v, -iout),
        "flat": (v, np.zeros_like(v)),
        "step": (v, 1e-6 * np.sign(v - 0.01)),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_pair(*args, UT)


def test_fit_pair_refuses_straight_line():
    v = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(ex.ExtractError):
        ex.fit_pair(v, 1e-5 * v, UT)


def test_slope_at():
    x = np.linspace(0.0, 2.0, 41)
    assert ex.slope_at(x, 3.0 - 2.0 * x, 0.7, 0.12) == pytest.approx(-2.0, rel=1e-9)
    # a parabola's chord through symmetric points has its tangent's slope
    assert ex.slope_at(x, x * x, 1.0, 0.12) == pytest.approx(2.0, rel=1e-9)
    assert ex.slope_at(x, -x * x, 0.5, 0.12) == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("x0, half_width", [(1.0, 0.04), (3.0, 0.12)])
def test_slope_at_too_few_points(x0, half_width):
    x = np.linspace(0.0, 2.0, 41)
    with pytest.raises(ex.ExtractError, match="fewer than 3"):
        ex.slope_at(x, x * x, x0, half_width)


def test_slope_at_refuses_garbled():
    x = np.linspace(0.0, 2.0, 41)
    with pytest.raises(ex.ExtractError):
        ex.slope_at(x, with_nan(x * x, 20), 1.0, 0.12)
    with pytest.raises(ex.ExtractError):
        ex.slope_at(x, x[:-1], 1.0, 0.12)


@pytest.mark.parametrize("offset", [0.0, 1e-6, -2e-6])
def test_fold_limit(offset):
    v = np.linspace(-1.0, 1.0, 201)
    assert ex.fold_limit(offset + 3e-6 * np.tanh(v / 0.05)) == pytest.approx(3e-6, rel=1e-6)


@pytest.mark.parametrize("case, match", [
    ("ramp", "not flat"),
    ("one end", "not flat"),
    ("falling", "does not rise"),
    ("flat", "does not rise"),
    ("too few", "too few"),
    ("nan", None),
])
def test_fold_limit_refuses(case, match):
    v = np.linspace(-1.0, 1.0, 201)
    iout = {
        "ramp": 3e-6 * v,
        "one end": 3e-6 * np.tanh(v / 0.05) + 2e-6 * np.maximum(v, 0.0),
        "falling": -3e-6 * np.tanh(v / 0.05),
        "flat": np.full_like(v, 1e-6),
        "too few": 3e-6 * np.tanh(np.linspace(-1.0, 1.0, 19) / 0.05),
        "nan": with_nan(3e-6 * np.tanh(v / 0.05), 100),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fold_limit(iout)


def test_fit_line():
    x = np.array([0.0, 1e-4, 2e-4, 5e-4])
    assert ex.fit_line(x, 1.5e-6 - 0.3 * x) == pytest.approx((1.5e-6, -0.3), rel=1e-9)
    assert ex.fit_line([1.0, 3.0], [2.0, 2.0]) == pytest.approx((2.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("x, y", [
    ([1.0], [2.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, np.nan, 3.0]),
    ([1.0, np.inf, 3.0], [1.0, 2.0, 3.0]),
])
def test_fit_line_refuses(x, y):
    with pytest.raises(ex.ExtractError):
        ex.fit_line(x, y)


def test_fit_line_refuses_a_single_abscissa():
    with pytest.raises(ex.ExtractError):
        ex.fit_line([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])


# PUSH-PULL STAGE


@pytest.mark.parametrize("knee", [0.05, 0.12, 0.4])
def test_fit_tanh_knee(knee):
    vsd = np.linspace(0.0, 1.2, 121)
    assert ex.fit_tanh_knee(vsd, 5e-3 * np.tanh(vsd / knee), 5e-3) == pytest.approx(knee, rel=0.01)


@pytest.mark.parametrize("isat", [40e-6, 1e-9])
def test_fit_tanh_knee_at_small_currents(isat):
    # a feedforward device's tens of uA: the fit must not stop at its start
    vsd = np.linspace(0.0, 1.2, 241)
    assert ex.fit_tanh_knee(vsd, isat * np.tanh(vsd / 0.15), isat) == pytest.approx(0.15, rel=0.01)


@pytest.mark.parametrize("case, isat, match", [
    ("nan", 5e-3, "NaN"),
    ("good", 10e-3, "rms"),              # the curve saturates at half the isat given
    ("good", -5e-3, "positive"),
    ("good", np.nan, "positive"),
    ("negative", 5e-3, "below the knee"),
    ("saturated", 5e-3, "below the knee"),
    ("falling", 5e-3, "rms"),
    ("flat", 5e-3, "rms"),
])
def test_fit_tanh_knee_refuses(case, isat, match):
    vsd = np.linspace(0.0, 1.2, 121)
    good = 5e-3 * np.tanh(vsd / 0.12)
    current = {
        "nan": with_nan(good, 10),
        "good": good,
        "negative": -good,
        "saturated": np.full_like(vsd, 5e-3),
        "falling": 5e-3 - good,
        "flat": np.full_like(vsd, 2.5e-3),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_tanh_knee(vsd, current, isat)


def pulldown(i_ref, k, imax):
    return imax * np.tanh(i_ref / (k * imax))


@pytest.mark.parametrize("k, imax", [(50.0, 2e-3), (20.0, 5e-3)])
def test_fit_pulldown(k, imax):
    i_ref = np.logspace(-4, np.log10(0.3), 41)
    got = ex.fit_pulldown(i_ref, pulldown(i_ref, k, imax))
    assert got["k"] == pytest.approx(k, rel=0.01)
    assert got["imax"] == pytest.approx(imax, rel=0.01)


def test_fit_pulldown_from_zero_drive():
    # the points at no drive carry no current and drop out
    i_ref = np.linspace(0.0, 0.3, 41)
    got = ex.fit_pulldown(i_ref, pulldown(i_ref, 50.0, 2e-3))
    assert got["k"] == pytest.approx(50.0, rel=0.01)
    assert got["imax"] == pytest.approx(2e-3, rel=0.01)


@pytest.mark.parametrize("case, match", [
    ("nan", "NaN"),
    ("unequal", "unequal"),
    ("too few", "too few"),
    ("no current", "no current"),
    ("falling", "does not rise"),
])
def test_fit_pulldown_refuses(case, match):
    i_ref = np.logspace(-4, np.log10(0.3), 41)
    current = pulldown(i_ref, 50.0, 2e-3)
    args = {
        "nan": (with_nan(i_ref), current),
        "unequal": (i_ref, current[:-1]),
        "too few": (i_ref[:4], current[:4]),
        "no current": (i_ref, np.full_like(i_ref, 1e-9)),
        "falling": (i_ref, current[::-1]),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_pulldown(*args)


def test_fit_pulldown_refuses_flat():
    i_ref = np.logspace(-4, np.log10(0.3), 41)
    with pytest.raises(ex.ExtractError):
        ex.fit_pulldown(i_ref, np.full_like(i_ref, 1e-3))


def test_fit_pulldown_refuses_unsaturated():
    i_ref = np.logspace(-4, np.log10(0.3), 41)
    with pytest.raises(ex.ExtractError):
        ex.fit_pulldown(i_ref, i_ref / 50.0)


def test_fit_pulldown_refuses_negative_drive():
    i_ref = np.linspace(-1e-3, 0.3, 41)
    with pytest.raises(ex.ExtractError):
        ex.fit_pulldown(i_ref, np.abs(pulldown(i_ref, 50.0, 2e-3)) + 1e-7)


# NODES


def node(f, g, c):
    y = g + 2j * np.pi * f * c
    return y.real, y.imag


def test_node_admittance():
    f = np.logspace(1, 9, 161)
    cap, cond = ex.node_admittance(f, *node(f, 2e-6, 3e-12), 1e6, 100.0)
    assert cap == pytest.approx(3e-12, rel=1e-9)
    assert cond == pytest.approx(2e-6, rel=1e-9)

    # between two points of the sweep
    cap, cond = ex.node_admittance(f, *node(f, 2e-6, 3e-12), 1.5e6, 150.0)
    assert cap == pytest.approx(3e-12, rel=0.01)
    assert cond == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("case, f_cap, f_cond, match", [
    ("good", 2e9, 100.0, "outside the sweep"),
    ("good", 1e6, 1.0, "outside the sweep"),
    ("falling", 1e6, 100.0, "must rise"),
    ("inductive", 1e6, 100.0, "not positive"),
    ("nan", 1e6, 100.0, "NaN"),
    ("unequal", 1e6, 100.0, "unequal"),
])
def test_node_admittance_refuses(case, f_cap, f_cond, match):
    f = np.logspace(1, 9, 161)
    y_re, y_im = node(f, 2e-6, 3e-12)
    args = {
        "good": (f, y_re, y_im),
        "falling": (f[::-1], y_re[::-1], y_im[::-1]),
        "inductive": (f, y_re, -y_im),
        "nan": (f, y_re, with_nan(y_im, 80)),
        "unequal": (f, y_re, y_im[:-1]),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.node_admittance(*args, f_cap, f_cond)


C_NODE = 2e-12


def static_current(v):
    # a diode and a soft switch: larger than the slow ramp's charging current
    return 1e-7 * (np.exp(v / 0.3) - 1.0) + 2e-7 * np.tanh((v - 0.6) / 0.1)


def linear_ramp(duration, points, v0=0.0, v1=1.2, cap=lambda v: C_NODE):
    t = np.linspace(0.0, duration, points)
    v = v0 + (v1 - v0) * t / duration
    return t, v, cap(v) * (v1 - v0) / duration + static_current(v)


def test_ramp_capacitance_linear():
    fast = linear_ramp(1e-6, 401)
    slow = linear_ramp(100e-6, 301)
    assert ex.ramp_capacitance(*fast, *slow) == pytest.approx(C_NODE, rel=0.01)
    assert ex.ramp_capacitance(*slow, *fast) == pytest.approx(C_NODE, rel=0.01)


def test_ramp_capacitance_curved():
    t_fast = np.linspace(0.0, 1e-6, 401)
    phase = np.pi / 2 * t_fast / 1e-6
    v_fast = 1.2 * np.sin(phase) ** 2
    i_fast = C_NODE * 1.2 * np.pi / 1e-6 * np.sin(phase) * np.cos(phase) + static_current(v_fast)
    t_slow = np.linspace(0.0, 100e-6, 301)
    phase = np.pi / 2 * t_slow / 100e-6
    v_slow = 1.2 * (1.0 - np.cos(phase))
    i_slow = C_NODE * 1.2 * np.pi / 2 / 100e-6 * np.sin(phase) + static_current(v_slow)
    got = ex.ramp_capacitance(t_fast, v_fast, i_fast, t_slow, v_slow, i_slow)
    assert got == pytest.approx(C_NODE, rel=0.01)


def test_ramp_capacitance_falling_fast_ramp():
    fast = linear_ramp(1e-6, 401, v0=1.2, v1=0.0)
    slow = linear_ramp(100e-6, 301)
    assert ex.ramp_capacitance(*fast, *slow) == pytest.approx(C_NODE, rel=0.01)


def test_ramp_capacitance_averages_over_the_range():
    # C rises linearly with v, so its average over the range is its value at mid-range
    def cap(v):
        return C_NODE * (1.0 + 0.5 * v)

    fast = linear_ramp(1e-6, 401, cap=cap)
    slow = linear_ramp(100e-6, 301, cap=cap)
    assert ex.ramp_capacitance(*fast, *slow) == pytest.approx(cap(0.6), rel=0.01)


@pytest.mark.parametrize("case, match", [
    ("same rate", None),
    ("disjoint", "share no range"),
    ("wrong sign", "not positive"),
    ("nan", "NaN"),
    ("unequal", "unequal"),
    ("too few", "too few"),
])
def test_ramp_capacitance_refuses(case, match):
    fast = linear_ramp(1e-6, 401)
    slow = linear_ramp(100e-6, 301)
    t, v, i = fast
    args = {
        "same rate": (*fast, *fast),
        "disjoint": (*linear_ramp(1e-6, 401, v1=0.5), *linear_ramp(100e-6, 301, v0=0.6)),
        "wrong sign": (t, v, -i, slow[0], slow[1], -slow[2]),
        "nan": (t, with_nan(v, 200), i, *slow),
        "unequal": (t, v[:-1], i, *slow),
        "too few": (t[:4], v[:4], i[:4], *slow),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.ramp_capacitance(*args)


# LIGHT-LOAD RECOVERY


def falling_sweep(points=60, sink_at=None, drop=30.0):
    # an exponential fall of one decade over the sweep, and past sink_at a
    # sink that takes the current down much faster
    x = np.arange(points)
    current = 1e-4 * 10 ** (-x / points)
    if sink_at is not None:
        current = current * np.exp(-drop * np.clip(x - sink_at, 0, None) / points)
    return current


def test_clean_falling_whole_sweep():
    assert ex.clean_falling(falling_sweep()) == 60


def test_clean_falling_stops_before_a_sink():
    # the step into the sink's range and the point before it are dropped
    assert ex.clean_falling(falling_sweep(sink_at=40)) == 40


def test_clean_falling_stops_at_zero():
    current = falling_sweep()
    current[30:] = -1e-6
    assert ex.clean_falling(current) == 29


@pytest.mark.parametrize("case, match", [
    ("nan", "NaN"),
    ("short", "does not start|only"),
    ("negative start", "does not start"),
    ("early sink", "only"),
])
def test_clean_falling_refuses(case, match):
    current = {
        "nan": with_nan(falling_sweep()),
        "short": falling_sweep()[:4],
        "negative start": -falling_sweep(),
        "early sink": falling_sweep(sink_at=4, drop=300.0),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.clean_falling(current)


def sinks_curve(i18, hold=60e-6, kf=800.0, ref=0.2e-6, w=0.01e-6):
    return hold + kf * w * ex.softplus((ref - i18) / w)


@pytest.mark.parametrize("hold, kf, ref", [(60e-6, 800.0, 0.2e-6), (20e-6, 300.0, 0.5e-6)])
def test_fit_sinks_recovers(hold, kf, ref):
    i18 = np.geomspace(ref / 100, ref * 20, 80)
    got = ex.fit_sinks(i18, sinks_curve(i18, hold, kf, ref, 0.05 * ref))
    assert got["hold"] == pytest.approx(hold, rel=0.02)
    assert got["kf"] == pytest.approx(kf, rel=0.02)
    assert got["if_ref"] == pytest.approx(ref, rel=0.02)


@pytest.mark.parametrize("case, match", [
    ("flat", "does not move"),
    ("rising", "rises"),
    ("one side", "both sides"),
    ("off", "not positive"),
])
def test_fit_sinks_refuses(case, match):
    i18 = np.geomspace(2e-9, 4e-6, 80)
    s = sinks_curve(i18)
    args = {
        "flat": (i18, np.full_like(i18, 60e-6)),
        "rising": (i18, s[::-1]),
        "one side": (i18[i18 > 0.11e-6], s[i18 > 0.11e-6]),
        "off": (i18, s - 70e-6),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_sinks(*args)


def cut_off(stop, points, edge=0.1e-6, level=2e-6):
    # M18's current falls from level to 0 over 10 ns at edge
    t = np.linspace(0.0, stop, points)
    return t, level * np.clip(1 - (t - edge) / 10e-9, 0, 1)


def test_sx_state_rests_low_and_charges_at_its_reference():
    t, i18 = cut_off(0.4e-6, 4001)
    u = ex.sx_state(t, i18, 0.2e-6, 20e-15, 0.03)
    assert 0 < u[0] < 0.02
    # below the diode's turn-on SX charges at if_ref / q_sx
    mid = (t > 0.15e-6) & (u < 0.6)
    slope = np.polyfit(t[mid], u[mid], 1)[0]
    assert slope == pytest.approx(0.2e-6 / 20e-15, rel=0.03)
    # and then rests where the diode takes the whole reference
    assert ex.fast_current(u[-1], 800.0, 0.2e-6, 0.03) == pytest.approx(800 * 0.2e-6, rel=0.03)


@pytest.mark.parametrize("q_sx, w_sx", [(20e-15, 0.03), (50e-15, 0.08)])
def test_fit_fast_sink_recovers(q_sx, w_sx):
    t, i18 = cut_off(0.6e-6, 1201)
    current = ex.fast_current(ex.sx_state(t, i18, 0.2e-6, q_sx, w_sx), 800.0, 0.2e-6, w_sx)
    got = ex.fit_fast_sink(t, current, i18, 800.0, 0.2e-6)
    assert got["q_sx"] == pytest.approx(q_sx, rel=0.02)
    assert got["w_sx"] == pytest.approx(w_sx, rel=0.05)


@pytest.mark.parametrize("case, match", [
    ("never on", "does not turn on"),
    ("on from the start", "does not turn on|from the record's start"),
    ("no gain", "must be positive"),
    ("backwards", "times must rise"),
])
def test_fit_fast_sink_refuses(case, match):
    t, i18 = cut_off(0.6e-6, 1201)
    current = ex.fast_current(ex.sx_state(t, i18, 0.2e-6, 20e-15, 0.03), 800.0, 0.2e-6, 0.03)
    args = {
        "never on": (t, 0.1 * current, i18, 800.0, 0.2e-6),
        "on from the start": (t, np.full_like(t, 160e-6), i18, 800.0, 0.2e-6),
        "no gain": (t, current, i18, 0.0, 0.2e-6),
        "backwards": (t[::-1], current, i18, 800.0, 0.2e-6),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_fast_sink(*args)


def holding_record(c_si=50e-12, h_lo=-0.07, h_w=0.01, ih_ref=0.4e-6, h_hi=0.12):
    t, i18 = cut_off(40e-6, 2001, edge=0.2e-6)
    h = ex.hs_state(t, i18, ih_ref, c_si, h_lo, h_hi)
    return t, 1e-3 * h_w * ex.softplus(h / h_w), i18, h


def test_hs_state_ramps_from_its_bottom_rail():
    t, _, _, h = holding_record()
    assert h[0] == pytest.approx(-0.07, abs=0.01)
    mid = (t > 5e-6) & (h > -0.05) & (h < 0.1)
    slope = np.polyfit(t[mid], h[mid], 1)[0]
    assert slope == pytest.approx(0.4e-6 / 50e-12, rel=0.03)
    assert h[-1] == pytest.approx(0.12, abs=0.01)


@pytest.mark.parametrize("c_si, h_lo, h_w", [(50e-12, -0.07, 0.01), (80e-12, -0.03, 0.004)])
def test_fit_holding_recovers(c_si, h_lo, h_w):
    t, current, i18, _ = holding_record(c_si, h_lo, h_w)
    got = ex.fit_holding(t, current, i18, 0.4e-6, 0.12)
    assert got["c_si"] == pytest.approx(c_si, rel=0.03)
    assert got["h_lo"] == pytest.approx(h_lo, rel=0.05)
    assert got["h_w"] == pytest.approx(h_w, rel=0.1)


@pytest.mark.parametrize("case, match", [
    ("never on", "does not turn on"),
    ("no reference", "must be positive"),
    ("nan", "NaN"),
])
def test_fit_holding_refuses(case, match):
    t, current, i18, _ = holding_record()
    args = {
        "never on": (t, 0.01 * current, i18, 0.4e-6, 0.12),
        "no reference": (t, current, i18, 0.0, 0.12),
        "nan": (t, with_nan(current, 500), i18, 0.4e-6, 0.12),
    }[case]
    with pytest.raises(ex.ExtractError, match=match):
        ex.fit_holding(*args)


def both_record(k_ki, stop=3e-6, points=1501):
    p = {"kf": 550.0, "if_ref": 0.23e-6, "q_sx": 30e-15, "w_sx": 0.02, "ih_ref": 0.42e-6, "c_si": 130e-12,
         "h_lo": -0.07, "h_hi": 0.14, "h_w": 0.012}
    t, i18 = cut_off(stop, points, edge=0.2e-6)
    u = ex.sx_state(t, i18, p["if_ref"], p["q_sx"], p["w_sx"])
    i_dx = p["if_ref"] * ex.softplus((u - 1) / p["w_sx"])
    h = ex.hs_state(t, i18, p["ih_ref"], p["c_si"], p["h_lo"], p["h_hi"], k_ki * i_dx)
    return t, p["kf"] * i_dx + ex.holding_current(h, p["h_w"]), i18, p


def test_hs_state_charges_faster_with_the_transfer():
    t, i18 = cut_off(3e-6, 1501, edge=0.2e-6)
    slow = ex.hs_state(t, i18, 0.42e-6, 130e-12, -0.07, 0.14)
    fast = ex.hs_state(t, i18, 0.42e-6, 130e-12, -0.07, 0.14, np.where(t > 0.3e-6, 20e-6, 0.0))
    assert fast[0] == pytest.approx(slow[0])
    assert fast[-1] > 0.13 > slow[-1]


@pytest.mark.parametrize("k_ki", [300.0, 900.0])
def test_fit_transfer_recovers(k_ki):
    t, current, i18, p = both_record(k_ki)
    assert ex.fit_transfer(t, current, i18, p)["k_ki"] == pytest.approx(k_ki, rel=0.03)


def test_fit_transfer_refuses_a_holding_sink_that_stays_off():
    t, current, i18, p = both_record(0.0)
    with pytest.raises(ex.ExtractError, match="does not follow"):
        ex.fit_transfer(t, current, i18, p)
