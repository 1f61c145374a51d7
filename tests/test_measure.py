"""The measurements of suivo.measure on waveforms with known answers."""

import numpy as np
import pytest
from scipy.optimize import brentq

from suivo import measure as m

US = 1e-6


# Windows and the operating state


def test_window_mean_weights_samples_by_time():
    # Samples crowd near the window's start; y = t has the mean (t0 + t1) / 2,
    # which a plain average of the samples would miss by far.
    t = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1.5e-6, 4e-6, 6)))
    got = m.window_mean(t, t, 0.5e-6, 4e-6)
    assert got == pytest.approx(2.25e-6, rel=1e-9)
    assert abs(np.mean(t[t >= 0.5e-6]) - 2.25e-6) > 0.3e-6


def test_window_mean_interpolates_the_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 0.0, 2.0, 4.0])
    assert m.window_mean(t, y, 0.5, 2.5) == pytest.approx((0.25 + 1.0 + 1.0) / 2.0)


@pytest.mark.parametrize("t0, t1", [(-1.0, 2.0), (1.0, 3.5), (2.0, 1.0)])
def test_window_mean_outside_the_record(t0, t1):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(m.Undecidable):
        m.window_mean(t, t, t0, t1)


def test_window_mean_too_few_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(m.Undecidable, match="holds 1 samples"):
        m.window_mean(t, t, 0.5, 1.5)


def test_last_window():
    t = np.linspace(1e-6, 5e-6, 41)
    assert m.last_window(t, 2e-6) == pytest.approx((3e-6, 5e-6))
    with pytest.raises(m.Undecidable):
        m.last_window(t, 5e-6)


def test_alive_limits():
    assert m.alive_faults(vout=1.2, iref=1e-6) == []
    assert m.alive_faults(vout=1.1645, iref=0.5e-6) == []
    assert m.alive_faults(vout=1.2355, iref=0.5e-6) == []
    assert len(m.alive_faults(vout=1.1635, iref=1e-6)) == 1
    assert len(m.alive_faults(vout=1.2365, iref=1e-6)) == 1
    assert len(m.alive_faults(vout=0.0, iref=1e-9)) == 2
    assert "iref" in m.alive_faults(vout=1.2, iref=0.49e-6)[0]


def test_alive_sink():
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=10.19e-3, iset=10e-3) == []
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=9.81e-3, iset=10e-3) == []
    assert "sink" in m.alive_faults(vout=1.2, iref=1e-6, isink=10.21e-3, iset=10e-3)[0]
    assert "sink" in m.alive_faults(vout=1.2, iref=1e-6, isink=9.79e-3, iset=10e-3)[0]
    # a sink current of the wrong sign is off its setting
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=-10e-3, iset=10e-3)
    # a sourcing load: both negative, within 2% of the setting's magnitude
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=-20.39e-6, iset=-20e-6) == []
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=-19.61e-6, iset=-20e-6) == []
    assert "sink" in m.alive_faults(vout=1.2, iref=1e-6, isink=-20.41e-6, iset=-20e-6)[0]
    assert "sink" in m.alive_faults(vout=1.2, iref=1e-6, isink=-19.59e-6, iset=-20e-6)[0]
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=20e-6, iset=-20e-6)
    # set to 0 A: the sink must be off, its leakage aside
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=3e-6, iset=0.0) == []
    assert m.alive_faults(vout=1.2, iref=1e-6, isink=-9.9e-6, iset=0.0) == []
    assert "not off" in m.alive_faults(vout=1.2, iref=1e-6, isink=10.1e-6, iset=0.0)[0]
    assert "not off" in m.alive_faults(vout=1.2, iref=1e-6, isink=-0.1e-3, iset=0.0)[0]
    # sink check alone, and the bias alone
    assert m.alive_faults(isink=5e-3, iset=10e-3)
    assert m.alive_faults(iref=1e-6) == []


def test_alive_wide_band():
    assert m.alive_faults(vout=1.15, iref=1e-6, vout_tol=m.VOUT_WIDE) == []
    assert m.alive_faults(vout=1.31, iref=1e-6, vout_tol=m.VOUT_WIDE) == []
    assert m.alive_faults(vout=1.07, iref=1e-6, vout_tol=m.VOUT_WIDE)
    assert m.alive_faults(vout=1.33, iref=1e-6, vout_tol=m.VOUT_WIDE)


def test_load():
    assert m.load_faults(10e-3, 10e-3) == []
    assert m.load_faults(10.04e-3, 10e-3) == []
    assert m.load_faults(9.96e-3, 10e-3) == []
    assert m.load_faults(10.06e-3, 10e-3)
    assert m.load_faults(-10e-3, 10e-3)
    assert m.load_faults(0.0, 10e-3)
    # a sourcing load, to 0.5% of its magnitude
    assert m.load_faults(-20.09e-6, -20e-6) == []
    assert m.load_faults(-19.91e-6, -20e-6) == []
    assert m.load_faults(-20.12e-6, -20e-6)
    assert m.load_faults(20e-6, -20e-6)
    # 0 A means 0 A
    assert m.load_faults(0.5e-9, 0.0) == []
    assert m.load_faults(2e-9, 0.0)
    assert m.load_faults(-2e-9, 0.0)


# Edges, excursions and settling


def test_step_edges():
    x = np.array([1, 1, 1, 5, 10, 10, 10, 10, 6, 1, 1, 1], dtype=float)
    assert m.step_edges(x) == (2, 7)


def test_step_edge_tolerance_is_a_thousandth_of_the_step():
    # the low level wanders by 0.05% of the step before the edge: still the low level
    x = np.array([0, 0.0005, 0, 0.0005, 0.5, 1, 1, 1, 0.5, 0, 0], dtype=float)
    assert m.step_edges(x) == (3, 7)
    x[3] = 0.002
    assert m.step_edges(x) == (2, 7)


@pytest.mark.parametrize("x, match", [
    ([1, 1, 1, 1], "no rising step"),
    ([10, 10, 1, 1, 10, 10], "no rising step"),     # high-low-high: the wrong way round
    ([1, 1, 10, 10, 10], "falling edge not found"),
    ([1, 1, 10, 10, 5, 5], "does not come back"),
    ([1, 1, 10, 10, 1, 1, 10, 1], "more than two edges"),
])
def test_step_edges_refuses(x, match):
    with pytest.raises(m.Undecidable, match=match):
        m.step_edges(np.array(x, dtype=float))


def test_staircase_edges():
    # 0 -> 20 -> 1 -> 20, each edge over two samples
    x = np.array([0, 0, 0, 10, 20, 20, 20, 10.5, 1, 1, 1, 1, 10.5, 20, 20], dtype=float)
    assert m.staircase_edges(x, [0, 20, 1, 20]) == [2, 6, 11]
    # a sourcing staircase: 0 -> -20 -> -50
    y = np.array([0, 0, -10, -20, -20, -20, -35, -50, -50], dtype=float)
    assert m.staircase_edges(y, [0, -20, -50]) == [1, 5]


def test_staircase_edge_tolerance_is_a_thousandth_of_each_step():
    # the 1 level wanders by 0.05% of its 19 step, then by 0.2%
    x = np.array([0, 0, 20, 20, 20, 1, 1.0095, 1, 20, 20], dtype=float)
    assert m.staircase_edges(x, [0, 20, 1, 20]) == [1, 4, 7]
    x[6] = 1.038
    assert m.staircase_edges(x, [0, 20, 1, 20]) == [1, 4, 5]


@pytest.mark.parametrize("x, match", [
    ([5, 5, 20, 20, 1, 1, 20], "level 1, 0, not reached"),            # does not start at 0
    ([0, 0, 20, 20, 5, 5, 20], "level 3, 1, not reached"),            # 5 in place of 1
    ([0, 0, 10, 10, 1, 1, 10], "level 2, 20, not reached"),           # half the top
    ([0, 0, 20, 20, 1, 1, 1], "no edge from level 3, 1, to 20"),
    ([0, 0, 20, 20, 1, 1, 10, 10], "last level, 20, not reached"),
    ([0, 0, 20, 20, 1, 1, 20, 20, 1], "leaves the last level"),
    ([0, 0, 0, 0], "no edge from level 1"),
])
def test_staircase_edges_refuses(x, match):
    with pytest.raises(m.Undecidable, match=match):
        m.staircase_edges(np.array(x, dtype=float), [0, 20, 1, 20])


def test_fall_start():
    vdd = np.array([1.6, 1.6, 1.6, 1.2, 0.9, 0.9, 1.6, 1.6])
    assert m.fall_start(vdd) == 2
    # a wander of 0.05% of the 0.7 V depth is still the first level
    vdd[2] = 1.6 - 0.00035
    assert m.fall_start(vdd) == 2
    vdd[2] = 1.6 - 0.001
    assert m.fall_start(vdd) == 1
    with pytest.raises(m.Undecidable, match="never falls"):
        m.fall_start(np.array([1.6, 1.6, 1.7, 1.6]))
    # a fall from the first sample starts there
    assert m.fall_start(np.array([1.6, 1.2, 1.2, 1.6])) == 0


def test_excursions_sign():
    t = np.linspace(0, 1, 11)
    v = 1.2 + np.array([0, -0.05, 0.02, 0, 0, 0, 0, 0, 0, 0, -0.2])
    drop, rise = m.excursions(t, v, 0.0, 0.95, 1.2)
    assert drop == pytest.approx(0.05)
    assert rise == pytest.approx(0.02)


def test_settle_time_of_an_exponential():
    tau = 0.2e-6
    t = np.linspace(0, 5e-6, 50001)
    v = 1.2 - 0.1 * np.exp(-t / tau)
    settle, v_final = m.settle_time(t, v, 0.0, t[-1], 1e-6, 12e-3)
    assert v_final == pytest.approx(1.2, abs=1e-6)
    assert settle == pytest.approx(tau * np.log(0.1 / 12e-3), abs=2e-10)
    # the same band as 1% of the final value
    settle_rel, _ = m.settle_time(t, v, 0.0, t[-1], 1e-6, 0.01, relative=True)
    assert settle_rel == pytest.approx(settle, abs=2e-10)
    # measured from a later start
    later, _ = m.settle_time(t, v, 0.1e-6, t[-1], 1e-6, 12e-3)
    assert later == pytest.approx(settle - 0.1e-6, abs=2e-10)


def test_settle_time_never_outside_is_zero():
    t = np.linspace(0, 3e-6, 301)
    assert m.settle_time(t, np.full_like(t, 1.2), 0.0, t[-1], 1e-6, 12e-3)[0] == 0.0


def test_settle_time_not_settled():
    t = np.linspace(0, 3e-6, 301)
    v = 1.2 + 0.05 * np.sin(2 * np.pi * t / 0.5e-6)
    with pytest.raises(m.Undecidable, match="not settled"):
        m.settle_time(t, v, 0.0, t[-1], 1e-6, 12e-3)


def test_first_above_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([5.0, 0.0, 0.0, 4.0, 8.0])
    assert m.first_above(t, y, 1.0, 1.0, 4.0) == pytest.approx(2.25)
    assert m.first_above(t, y, 1.0, 0.0, 4.0) == 0.0
    with pytest.raises(m.Undecidable):
        m.first_above(t, y, 9.0, 1.0, 4.0)


def test_rise_start_and_first_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert m.rise_start(t, np.array([0, 0, 0.5, 1, 1, 1.0])) == 1.0
    assert m.rise_start(t, np.array([0.2, 0.4, 1, 1, 1, 1.0])) == 0.0
    en = np.array([0, 1.2, 1.2, 0.0, 0, 1.2])
    assert m.first_fall(t, en, 0.6) == pytest.approx(2.5)
    with pytest.raises(m.Undecidable):
        m.first_fall(t, np.array([0, 1.2, 1.2, 1.2, 1.2, 1.2]), 0.6)


# Frequency response


def test_db_at():
    f = np.array([1e3, 1e4, 1e5])
    h = np.array([1.0, 0.1, 0.01])
    assert m.db_at(f, h, 1e4) == pytest.approx(-20.0)
    assert m.db_at(f, h, 1e5) == pytest.approx(-40.0)
    assert m.db_at(f, h, np.sqrt(10) * 1e3) == pytest.approx(-10.0)
    for f0 in (999.0, 1.01e5):
        with pytest.raises(m.Undecidable, match="outside the band"):
            m.db_at(f, h, f0)


def poles(f, gain, *p):
    """gain / prod(1 + j f / p_k)."""
    T = np.full(f.shape, gain, dtype=complex)
    for pk in p:
        T /= 1 + 1j * f / pk
    return T


def exact_crossing(fn, lo, hi):
    """Frequency of |fn(f)| = 1 between lo and hi, found by root search."""
    return np.exp(brentq(lambda x: np.log(abs(fn(np.exp(x)))), np.log(lo), np.log(hi), xtol=1e-12))


def test_two_pole_phase_margin_and_ugf():
    f = np.logspace(0, 9, 9 * 50 + 1)
    A, p1, p2 = 1e4, 1e2, 1e6
    T = poles(f, A, p1, p2)
    fu = exact_crossing(lambda x: poles(np.array([x]), A, p1, p2)[0], 1e3, 1e8)
    pm = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    (fc, pm_got), = m.unity_crossings(f, T)
    assert fc == pytest.approx(fu, rel=2e-3)
    assert pm_got == pytest.approx(pm, abs=0.05)
    assert 50 < pm < 60
    assert m.phase_crossings(f, T) == []


def test_three_equal_poles_margins():
    # T = A / (1 + s/p)^3: the phase is -180 deg where f = sqrt(3) p, |T| = A / 8
    f = np.logspace(2, 8, 6 * 50 + 1)
    for A in (2.0, 4.0):
        T = poles(f, A, 1e5, 1e5, 1e5)
        (fc, pm), = m.unity_crossings(f, T)
        w = np.sqrt(A ** (2 / 3) - 1)
        assert fc == pytest.approx(w * 1e5, rel=2e-3)
        assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(w)), abs=0.05)
        (f180, gm), = m.phase_crossings(f, T)
        assert f180 == pytest.approx(np.sqrt(3) * 1e5, rel=2e-3)
        assert gm == pytest.approx(20 * np.log10(8 / A), abs=0.01)


def test_unstable_loop_has_a_negative_margin():
    # three equal poles with A = 10: the phase passes -180 before |T| = 1,
    # so the margin is negative, not 360 minus it
    f = np.logspace(2, 8, 301)
    (fc, pm), = m.unity_crossings(f, poles(f, 10.0, 1e5, 1e5, 1e5))
    w = np.sqrt(10 ** (2 / 3) - 1)
    assert pm == pytest.approx(180 - 3 * np.degrees(np.arctan(w)), abs=0.05)
    assert pm < 0
    (f180, gm), = m.phase_crossings(f, poles(f, 10.0, 1e5, 1e5, 1e5))
    assert gm == pytest.approx(20 * np.log10(8 / 10), abs=0.01)


def piecewise_loop(db_points, deg_points):
    """A loop gain given by its dB and phase at 1, 10, 100 ... Hz."""
    f = 10.0 ** np.arange(len(db_points))
    return f, 10 ** (np.array(db_points) / 20) * np.exp(1j * np.radians(deg_points))


@pytest.mark.parametrize("deg, margins", [
    # three unity crossings, each halfway between two points: margin = 180 +
    # the mean phase of its two points
    ([-10, -60, -120, -100, -150, -170], [90, 70, 55]),
    ([-10, -160, -120, -60, -100, -170], [40, 90, 100]),
])
def test_several_unity_crossings(deg, margins):
    f, T = piecewise_loop([40, 20, -20, 20, -20, -40], deg)
    got = m.unity_crossings(f, T)
    assert [fc for fc, _ in got] == pytest.approx([10 ** 1.5, 10 ** 2.5, 10 ** 3.5])
    assert [pm for _, pm in got] == pytest.approx(margins)


def test_phase_crossings_at_every_odd_half_turn():
    # the phase goes below -180 and back above it, then on to -540
    f, T = piecewise_loop([40, 20, 0, -10, -30, -50, -70, -90],
                          [-90, -170, -190, -170, -190, -360, -530, -550])
    got = m.phase_crossings(f, T)
    assert [fc for fc, _ in got] == pytest.approx([10 ** 1.5, 10 ** 2.5, 10 ** 3.5, 10 ** 6.5])
    assert [gm for _, gm in got] == pytest.approx([-10, 5, 20, 80])


@pytest.mark.parametrize("scale, match", [
    (-1.0, "not a positive loop gain"),      # a break of the wrong sign
    (1e-5, "not above 1"),                     # |T| < 1 at the lowest frequency
])
def test_loop_refuses_at_low_frequency(scale, match):
    f = np.logspace(0, 8, 161)
    with pytest.raises(m.Undecidable, match=match):
        m.unity_crossings(f, scale * poles(f, 1e4, 1e2, 2e6))


def test_loop_refuses_without_final_crossing():
    f = np.logspace(0, 4, 81)
    with pytest.raises(m.Undecidable, match="highest frequency"):
        m.unity_crossings(f, poles(f, 1e4, 1e2, 2e6))
