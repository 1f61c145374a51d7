"""Post script of the benches: ``python3 -m suivo.post BENCH [--dir DIR]``.

signoff runs each deck in its own folder and then this command from the
project's root, with SIGNOFF_DIR set to that folder (``--dir`` overrides it;
with neither the command fails). It reads the tables that the deck wrote there
and prints each figure on stdout as a line ``name = number``.

It prints all figures or none. A missing or garbled file, a missing column, a
record that does not end at its deck's stop (TSTOP, FSTOP), a load that is not
the row's, a figure that the data cannot decide, or a regulator that is not
alive in a window that it measures (review findings F7, L6) prints nothing on
stdout, one line on stderr, and exits 1. Usage errors exit 2. Lines on stderr
never take the ``name = number`` form, so that no diagnostic is read as a
figure.

Alive: mean VOUT within 3% of 1.2 V (10% where a row judges that VOUT
itself, in main and dc), mean iref >= 0.5 uA and, where the bench has a sink,
mean isink within 2% of the row's load, or under 10 uA where that load is
0 A, all over the window (suivo.measure.alive_faults). Load: the mean
programmed current iset within 0.5% of the row's load, or exactly 0 A
(suivo.measure.load_faults). A negative load sources current into VOUT.

Benches, files and figures (times in seconds in the files):

main        main.dat: time vout iref isink iset. Window (load, alive and
            figure): last 2 us, at 10 mA. vout_v: mean vout there.
dc          dc.dat: time vout isink iset iref g1 idd. iset holds 0, ramps,
            holds. Load: iset exactly 0 A and the sink off over the 2 us
            before iset last leaves 0 A (see held). Alive: the 2 us before the
            ramp's edge (where iset leaves 0.1% of its top), and the last
            2 us, at 20 mA. Over [ramp edge, end]: vout_err_pct,
            max |vout - 1.2| / 1.2 * 100; g1_min_v, min g1.
            load_reg_mv_per_ma: |vout(start window) - vout(end window)| in mV
            over mean iset in the end window in mA, a magnitude. idd (for
            the ground current's plot) must exceed isink in the end window.
loop        loop.dat: frequency t1_re t1_im t2_re t2_im (two loop gains);
            loop_op.dat: vout iref isink iset i_mp2 (isink needed if iset is
            not 0). Load: iset against SIGNOFF_ILOAD, the row's load, which
            must be set. Alive: at the op point. pm1_deg, pm2_deg: least
            phase margin over the unity crossings of each; pm_deg: the
            lesser; ugf_hz: first unity crossing of T1; gm_db: least gain
            margin over both at the -180 deg crossings (omitted with a note
            on stderr when there is none); i_mp2_ua.
step, step0 step.dat: time vout iset isink iref g1 vdd i_mp1 i_mp2. Edges
            from iset (suivo.measure.step_edges). Load and alive: the 1 us
            before the rising edge and the last 1 us of the record at the
            low level (0.1 mA for step, exactly 0 A with the sink off for
            step0), and the last 1 us before the falling edge at 20 mA (the load
            over each window up to its last sample at the load, see held).
            undershoot_mv, overshoot_mv: worst over both edges, against the
            mean of the 1 us before each edge; settle_us twice (rising edge,
            then falling), +-12 mV around the mean of the last 1 us of each
            edge's segment; t_dz_ns: rising edge start to i_mp1 > 1 mA;
            i_mp2_peak_ma: max i_mp2 from the rising edge on;
            g1_return_error_mv: |vout - the falling segment's final mean|
            where g1 first comes within 50 mV of vdd after the falling edge.
rebound     rebound.dat: time vout iset isink iref. iset climbs from 0, 0.1, 1
            and 5 mA to 20 mA in turn (suivo.measure.staircase_edges). Load,
            alive and settled (+-12 mV): the last 1 us of every level.
            rebound_mv: max over the rising edges of max vout up to the next
            edge less the mean of the 1 us before the edge.
source      source.dat: time vout iset isink iref, iset 0, -20 uA, -50 uA in
            turn. vout_v for each: the mean over its last 2 us, where load
            and alive are checked (VOUT to 10%).
psrr        psrr.dat: frequency vout_re vout_im vdd_re vdd_im g1_re g1_im;
            psrr_op.dat: vout iref isink iset. Load and alive: at the op
            point, 20 mA. psrr_10k_db, psrr_1m_db: -20 log10 |vout/vdd| at
            10 kHz and 1 MHz; g1_ripple_ratio: |g1/vdd| at 10 kHz.
startup     startup.dat: time vdd vout iref. vdd must start at 0 V. Window:
            last 2 us. settle_us: last sample outside +-2% of the mean
            there, from the ramp start (the last sample with vdd <= 0 before
            it rises); vout_peak_v: max vout over the record.
enable      enable_0ma.dat, enable_20ma.dat (+ isink iset, 20 mA),
            enable_toggle.dat: time vout iref. Alive: last 2 us of each.
            vout_peak_v: max vout.
brownout    brownout_0ma.dat, brownout_20ma.dat (+ isink iset, 20 mA): time
            vout iref vdd. Alive: last 2 us of each. vout_peak_v: max vout
            over both; peak_0ma_v, peak_20ma_v: each file's; vout_min_0a_v:
            min vout at 0 A from where vdd starts to fall.
dip         dip_07.dat, dip_09.dat, dip_11.dat, dip_09_20ma.dat (+ isink
            iset, 20 mA): time vout iref vdd. Alive: last 2 us of each.
            vout_peak_v: max vout over all four; peak_07_v, peak_09_v,
            peak_11_v, peak_09_20ma_v: each file's; vout_min_0a_v as for
            brownout, over the three at 0 A.
iq          iq.dat: time idd vout iref en ivref. Window (alive and figure):
            last 5 us. iq_ua: mean idd, which must be above 0. EN must be
            low from 0.2 to 0.9 us; vref_off_ua: mean |ivref| there.
bias_start  bias_start.dat: time vdd en iref (bias alone: no vout check).
            vdd must start at 0 V. iref_ua twice: mean iref over the 2 us
            before EN first falls through half its high level, then over the
            last 2 us (EN high again).
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from suivo import measure as m
from suivo.data import DataError, read_point, read_sweep

US = 1e-6

# Each deck's tran stop time and ac stop frequency; tests/test_decks.py reads
# them back from the decks.
TSTOP = {
    "main": 30e-6,
    "dc": 140e-6,
    "step": 40e-6,
    "step0": 40e-6,
    "rebound": 98e-6,
    "source": 260e-6,
    "startup": 40e-6,
    "enable": 45e-6,
    "brownout": 45e-6,
    "dip": 40e-6,
    "iq": 30e-6,
    "bias_start": 80e-6,
}
FSTOP = {
    "loop": 1e9,
    "psrr": 1e8,
}

# Loads the rows name
MAIN_LOAD = 10e-3
FULL_LOAD = 20e-3
STEP_LOW = {"step": 0.1e-3, "step0": 0.0}
REBOUND_FROM = (0.0, 0.1e-3, 1e-3, 5e-3)
SOURCED = (0.0, -20e-6, -50e-6)

G1_BACK = 50e-3      # V, G1 is back at VDD within this

SUPPLY_ZERO = 1e-3   # V, a supply ramp starts below this


class Dead(ValueError):
    """The regulator is not alive in the bench's reference window."""


class WrongLoad(ValueError):
    """The bench's load is not the one its row names."""


def check_alive(where: str, **means: float | None) -> None:
    faults = m.alive_faults(**means)
    if faults:
        raise Dead(f"dead regulator ({where}): " + "; ".join(faults))


def check_load(where: str, iset: float, load: float) -> None:
    faults = m.load_faults(iset, load)
    if faults:
        raise WrongLoad(f"wrong load ({where}): " + "; ".join(faults))


def row_load() -> float:
    """The row's load point, {iload}, which signoff passes as SIGNOFF_ILOAD."""
    text = os.environ.get("SIGNOFF_ILOAD")
    if text is None:
        raise m.Undecidable("no SIGNOFF_ILOAD: the row's load is not known")
    try:
        load = float(text)
    except ValueError:
        raise m.Undecidable(f"SIGNOFF_ILOAD is '{text}', not a number") from None
    if not math.isfinite(load):
        raise m.Undecidable(f"SIGNOFF_ILOAD is '{text}', not a number")
    return load


def tran(path: Path, stop: float, *names: str) -> list[np.ndarray]:
    """The time column and the named columns of a transient table that ends at stop."""
    table = read_sweep(path, "time", stop=stop)
    return [table.col("time")] + [table.col(n) for n in names]


def ramp_from_zero(t: np.ndarray, vdd: np.ndarray) -> float:
    """Start of a supply ramp, which must start at 0 V."""
    if not abs(vdd[0]) <= SUPPLY_ZERO:
        raise m.Undecidable(f"the supply starts at {vdd[0]:.4g} V, not 0 V")
    return m.rise_start(t, vdd)


def means(t: np.ndarray, t0: float, t1: float, **cols: np.ndarray) -> dict[str, float]:
    return {name: m.window_mean(t, y, t0, t1) for name, y in cols.items()}


def held(t: np.ndarray, iset: np.ndarray, load: float, t1: float, width: float) -> tuple[float, float]:
    """Window of the load check for the window [t1 - width, t1]: it ends at
    the last sample in that window where iset is within the row's load's
    tolerance, or at t1 if there is none.

    An edge found at 0.1% of its size (suivo.measure.edge_start) can leave
    a sample or, on the dc ramp, 0.8 us of the edge in the window before it,
    enough to move a mean of 0 A above SET_FLOOR.
    """
    tol = m.SET_TOL * abs(load) + m.SET_FLOOR
    near = np.nonzero((t >= t1 - width) & (t <= t1) & (np.abs(iset - load) <= tol))[0]
    end = float(t[near[-1]]) if near.size else t1
    return end - width, end


def bench_main(d: Path) -> list[tuple[str, float]]:
    t, vout, iref, isink, iset = tran(d / "main.dat", TSTOP["main"], "vout", "iref", "isink", "iset")
    t0, t1 = m.last_window(t, 2 * US)
    w = means(t, t0, t1, vout=vout, iref=iref, isink=isink, iset=iset)
    check_load("last 2 us of main.dat", w["iset"], MAIN_LOAD)
    check_alive("last 2 us of main.dat", vout=w["vout"], iref=w["iref"], isink=w["isink"], iset=MAIN_LOAD,
                vout_tol=m.VOUT_WIDE)
    return [("vout_v", w["vout"])]


def bench_dc(d: Path) -> list[tuple[str, float]]:
    t, vout, isink, iset, iref, g1, idd = tran(d / "dc.dat", TSTOP["dc"],
                                               "vout", "isink", "iset", "iref", "g1", "idd")
    top = float(np.max(iset))
    if not top > 0:
        raise m.Undecidable("iset never rises above 0")
    if abs(iset[0]) > m.EDGE_TOL * top:
        raise m.Undecidable(f"iset starts at {iset[0] * 1e3:.4g} mA, not 0")
    t_rs = float(t[m.edge_start(iset, float(iset[0]), top)])

    # 0 A and the sink off before the ramp
    t0, t1 = held(t, iset, 0.0, t_rs, 2 * US)
    where = f"the 2 us before the ramp at {t1 / US:.4g} us"
    zero = means(t, t0, t1, isink=isink, iset=iset)
    check_load(where, zero["iset"], 0.0)
    check_alive(where, isink=zero["isink"], iset=0.0)

    start = means(t, t_rs - 2 * US, t_rs, vout=vout, iref=iref)
    check_alive(f"the 2 us before the ramp's edge at {t_rs / US:.4g} us", **start, vout_tol=m.VOUT_WIDE)
    t0, t1 = m.last_window(t, 2 * US)
    if t0 < t_rs:
        raise m.Undecidable("the end window starts before the ramp")
    end = means(t, t0, t1, vout=vout, iref=iref, isink=isink, iset=iset)
    check_load("last 2 us of dc.dat", end["iset"], FULL_LOAD)
    check_alive("last 2 us of dc.dat", vout=end["vout"], iref=end["iref"], isink=end["isink"], iset=FULL_LOAD,
                vout_tol=m.VOUT_WIDE)

    # idd is for the ground current's plot: a sign slip must not reach it
    ground = m.window_mean(t, idd - isink, t0, t1)
    if not ground > 0:
        raise m.Undecidable(f"supply current less load {ground * 1e6:.4g} uA over the last 2 us: "
                            "not drawn from the supply")
    ramp = t >= t_rs
    return [
        ("vout_err_pct", float(np.max(np.abs(vout[ramp] - m.VOUT_NOM))) / m.VOUT_NOM * 100),
        ("load_reg_mv_per_ma", abs(start["vout"] - end["vout"]) * 1e3 / (end["iset"] * 1e3)),
        ("g1_min_v", float(np.min(g1[ramp]))),
    ]


def bench_loop(d: Path) -> list[tuple[str, float]]:
    op = read_point(d / "loop_op.dat")
    vout, iref, iset, i_mp2 = (op.value(n) for n in ("vout", "iref", "iset", "i_mp2"))
    isink = op.value("isink") if iset != 0 else None
    ac = read_sweep(d / "loop.dat", "frequency", stop=FSTOP["loop"])
    f = ac.col("frequency")
    loops = [ac.col(f"t{k}_re") + 1j * ac.col(f"t{k}_im") for k in (1, 2)]
    check_load("loop_op.dat", iset, row_load())
    check_alive("loop_op.dat", vout=vout, iref=iref, isink=isink, iset=iset)
    pms, gms = [], []
    for k, T in enumerate(loops, start=1):
        try:
            crossings = m.unity_crossings(f, T)
        except m.Undecidable as err:
            raise m.Undecidable(f"break {k}: {err}") from None
        pms.append(min(pm for _, pm in crossings))
        if k == 1:
            ugf = crossings[0][0]
        gms += [gm for _, gm in m.phase_crossings(f, T)]
    figures = [("pm1_deg", pms[0]), ("pm2_deg", pms[1]), ("pm_deg", min(pms)), ("ugf_hz", ugf)]
    if gms:
        figures.append(("gm_db", min(gms)))
    else:
        print("suivo.post loop: note: the phase crosses -180 deg nowhere in band; no gain margin printed",
              file=sys.stderr)
    figures.append(("i_mp2_ua", i_mp2 * 1e6))
    return figures


def bench_step(d: Path, bench: str = "step") -> list[tuple[str, float]]:
    t, vout, iset, isink, iref, g1, vdd, i_mp1, i_mp2 = tran(
        d / "step.dat", TSTOP[bench], "vout", "iset", "isink", "iref", "g1", "vdd", "i_mp1", "i_mp2")
    return step_figures(t, vout, iset, isink, STEP_LOW[bench], iref=iref, i_mp1=i_mp1, i_mp2=i_mp2,
                        g1=g1, vdd=vdd)


def step_figures(t: np.ndarray, vout: np.ndarray, iset: np.ndarray, isink: np.ndarray, low: float,
                 iref: np.ndarray | None = None, i_mp1: np.ndarray | None = None,
                 i_mp2: np.ndarray | None = None, g1: np.ndarray | None = None,
                 vdd: np.ndarray | None = None) -> list[tuple[str, float]]:
    """The step figures; the model bench's model has no iref, i_mp1 or
    i_mp2, and then neither the bias check nor t_dz_ns and i_mp2_peak_ma.
    g1_return_error_mv needs g1 and vdd."""
    r, f = m.step_edges(iset)
    t_r, t_f = float(t[r]), float(t[f])

    # load and alive at both levels
    if t_f - US < t_r:
        raise m.Undecidable(f"the 20 mA segment is shorter than 1 us ({(t_f - t_r) / US:.4g} us)")
    t_end = float(t[-1])
    if t_end - US < t_f:
        raise m.Undecidable("the record ends less than 1 us after the falling edge")
    windows = (
        (f"the 1 us before the rising edge at {t_r / US:.4g} us", t_r - US, t_r, low),
        (f"the 1 us before the falling edge at {t_f / US:.4g} us", t_f - US, t_f, FULL_LOAD),
        ("the last 1 us of step.dat", t_end - US, t_end, low),
    )
    for where, t0, t1, load in windows:
        check_load(where, m.window_mean(t, iset, *held(t, iset, load, t1, US)), load)
        w = means(t, t0, t1, vout=vout, isink=isink, **({} if iref is None else {"iref": iref}))
        check_alive(where, iset=load, **w)

    drops, rises, settles = [], [], []
    for name, t0, t1 in (("rising", t_r, t_f), ("falling", t_f, t_end)):
        try:
            v_pre = m.window_mean(t, vout, t0 - US, t0)
            drop, rise = m.excursions(t, vout, t0, t1, v_pre)
            settle, v_final = m.settle_time(t, vout, t0, t1, US, 12e-3)
        except m.Undecidable as err:
            raise m.Undecidable(f"{name} edge at {t0 / US:.4g} us: {err}") from None
        drops.append(drop)
        rises.append(rise)
        settles.append(settle)
    figures = [
        ("undershoot_mv", max(drops) * 1e3),
        ("overshoot_mv", max(rises) * 1e3),
        ("settle_us", settles[0] / US),
        ("settle_us", settles[1] / US),
    ]
    if i_mp1 is not None:
        try:
            t_dz = m.first_above(t, i_mp1, 1e-3, t_r, t_f) - t_r
        except m.Undecidable as err:
            raise m.Undecidable(f"i_mp1 after the rising edge: {err}") from None
        figures.append(("t_dz_ns", t_dz * 1e9))
    if i_mp2 is not None:
        figures.append(("i_mp2_peak_ma", float(np.max(i_mp2[t >= t_r])) * 1e3))
    if g1 is not None and vdd is not None:
        try:
            t_back = m.first_above(t, g1 - vdd, -G1_BACK, t_f, t_end)
        except m.Undecidable:
            raise m.Undecidable(f"G1 never comes within {G1_BACK * 1e3:g} mV of VDD after the falling edge "
                                f"at {t_f / US:.4g} us") from None
        figures.append(("g1_return_error_mv", abs(float(np.interp(t_back, t, vout)) - v_final) * 1e3))
    return figures


def bench_rebound(d: Path) -> list[tuple[str, float]]:
    t, vout, iset, isink, iref = tran(d / "rebound.dat", TSTOP["rebound"], "vout", "iset", "isink", "iref")
    levels = [i for low in REBOUND_FROM for i in (low, FULL_LOAD)]
    starts = [float(t[k]) for k in m.staircase_edges(iset, levels)]
    bounds = [float(t[0])] + starts + [float(t[-1])]

    # every level held: load, alive and settled at its end
    for k, level in enumerate(levels):
        t0, t1 = bounds[k], bounds[k + 1]
        where = (f"the 1 us before the edge at {t1 / US:.4g} us" if k < len(starts)
                 else "the last 1 us of rebound.dat")
        check_load(where, m.window_mean(t, iset, *held(t, iset, level, t1, US)), level)
        check_alive(where, iset=level, **means(t, t1 - US, t1, vout=vout, isink=isink, iref=iref))
        try:
            m.settle_time(t, vout, t0, t1, US, 12e-3)
        except m.Undecidable as err:
            raise m.Undecidable(f"level {level * 1e3:g} mA ending at {t1 / US:.4g} us: {err}") from None

    # the rising edges and their 20 mA segments
    rebounds = []
    for k in range(0, len(levels), 2):
        v_pre = m.window_mean(t, vout, starts[k] - US, starts[k])
        rebounds.append(m.excursions(t, vout, starts[k], bounds[k + 2], v_pre)[1])
    return [("rebound_mv", max(rebounds) * 1e3)]


def bench_source(d: Path) -> list[tuple[str, float]]:
    t, vout, iset, isink, iref = tran(d / "source.dat", TSTOP["source"], "vout", "iset", "isink", "iref")
    ends = [float(t[k]) for k in m.staircase_edges(iset, list(SOURCED))] + [float(t[-1])]
    figures = []
    for level, t1 in zip(SOURCED, ends):
        where = (f"the 2 us before the edge at {t1 / US:.4g} us" if t1 < t[-1]
                 else "the last 2 us of source.dat")
        check_load(where, m.window_mean(t, iset, *held(t, iset, level, t1, 2 * US)), level)
        w = means(t, t1 - 2 * US, t1, vout=vout, isink=isink, iref=iref)
        check_alive(where, iset=level, vout_tol=m.VOUT_WIDE, **w)
        figures.append(("vout_v", w["vout"]))
    return figures


def bench_psrr(d: Path) -> list[tuple[str, float]]:
    op = read_point(d / "psrr_op.dat")
    w = {n: op.value(n) for n in ("vout", "iref", "isink", "iset")}
    ac = read_sweep(d / "psrr.dat", "frequency", stop=FSTOP["psrr"])
    f = ac.col("frequency")
    vout, vdd, g1 = (ac.col(f"{n}_re") + 1j * ac.col(f"{n}_im") for n in ("vout", "vdd", "g1"))
    check_load("psrr_op.dat", w["iset"], FULL_LOAD)
    check_alive("psrr_op.dat", vout=w["vout"], iref=w["iref"], isink=w["isink"], iset=FULL_LOAD)
    if np.any(vdd == 0):
        raise m.Undecidable("the supply's AC value is 0 at some frequency")
    return [
        ("psrr_10k_db", -m.db_at(f, vout / vdd, 1e4)),
        ("psrr_1m_db", -m.db_at(f, vout / vdd, 1e6)),
        ("g1_ripple_ratio", 10 ** (m.db_at(f, g1 / vdd, 1e4) / 20)),
    ]


def bench_startup(d: Path) -> list[tuple[str, float]]:
    t, vdd, vout, iref = tran(d / "startup.dat", TSTOP["startup"], "vdd", "vout", "iref")
    t0, t1 = m.last_window(t, 2 * US)
    check_alive("last 2 us of startup.dat", **means(t, t0, t1, vout=vout, iref=iref))
    t_ramp = ramp_from_zero(t, vdd)
    settle, _ = m.settle_time(t, vout, t_ramp, t1, 2 * US, 0.02, relative=True)
    return [("settle_us", settle / US), ("vout_peak_v", float(np.max(vout)))]


def peaks_alive(d: Path, bench: str, names: tuple[str, ...], loaded: tuple[str, ...]) -> dict[str, float]:
    """Highest VOUT of each named record, each alive over its last 2 us; the
    loaded ones at 20 mA there."""
    peaks = {}
    for name in names:
        sink = ("isink", "iset") if name in loaded else ()
        t, vout, iref, *rest = tran(d / f"{name}.dat", TSTOP[bench], "vout", "iref", *sink)
        t0, t1 = m.last_window(t, 2 * US)
        where = f"last 2 us of {name}.dat"
        w = means(t, t0, t1, vout=vout, iref=iref, **dict(zip(sink, rest)))
        if sink:
            check_load(where, w.pop("iset"), FULL_LOAD)
            w["iset"] = FULL_LOAD
        check_alive(where, **w)
        peaks[name] = float(np.max(vout))
    return peaks


def low_after_fall(d: Path, bench: str, names: tuple[str, ...]) -> float:
    """Lowest VOUT of the named records from the start of their supply's fall."""
    lows = []
    for name in names:
        t, vout, vdd = tran(d / f"{name}.dat", TSTOP[bench], "vout", "vdd")
        try:
            k = m.fall_start(vdd)
        except m.Undecidable as err:
            raise m.Undecidable(f"supply of {name}.dat: {err}") from None
        lows.append(float(np.min(vout[k:])))
    return min(lows)


def bench_enable(d: Path) -> list[tuple[str, float]]:
    peaks = peaks_alive(d, "enable", ("enable_0ma", "enable_20ma", "enable_toggle"), ("enable_20ma",))
    return [("vout_peak_v", max(peaks.values()))]


def bench_brownout(d: Path) -> list[tuple[str, float]]:
    peaks = peaks_alive(d, "brownout", ("brownout_0ma", "brownout_20ma"), ("brownout_20ma",))
    return [
        ("vout_peak_v", max(peaks.values())),
        ("peak_0ma_v", peaks["brownout_0ma"]),
        ("peak_20ma_v", peaks["brownout_20ma"]),
        ("vout_min_0a_v", low_after_fall(d, "brownout", ("brownout_0ma",))),
    ]


def bench_dip(d: Path) -> list[tuple[str, float]]:
    names = ("dip_07", "dip_09", "dip_11", "dip_09_20ma")
    peaks = peaks_alive(d, "dip", names, ("dip_09_20ma",))
    return ([("vout_peak_v", max(peaks.values()))] + [(f"peak_{n[4:]}_v", peaks[n]) for n in names]
            + [("vout_min_0a_v", low_after_fall(d, "dip", names[:3]))])


def bench_iq(d: Path) -> list[tuple[str, float]]:
    t, idd, vout, iref, en, ivref = tran(d / "iq.dat", TSTOP["iq"], "idd", "vout", "iref", "en", "ivref")
    t0, t1 = m.last_window(t, 5 * US)
    w = means(t, t0, t1, idd=idd, vout=vout, iref=iref)
    check_alive("last 5 us of iq.dat", vout=w["vout"], iref=w["iref"])

    # a sign slip in the deck would pass any max row
    if not w["idd"] > 0:
        raise m.Undecidable(f"supply current {w['idd'] * 1e6:.4g} uA over the last 5 us: "
                            "not drawn from the supply")

    # EN low: the VREF pin's current, either sign, before EN rises at 1 us
    off = (t >= 0.2 * US) & (t <= 0.9 * US)
    if not np.any(off) or np.any(en[off] > 0.1):
        raise m.Undecidable("EN is not low from 0.2 to 0.9 us")
    return [("iq_ua", w["idd"] * 1e6), ("vref_off_ua", float(np.mean(np.abs(ivref[off]))) * 1e6)]


def bench_bias_start(d: Path) -> list[tuple[str, float]]:
    t, vdd, en, iref, enh, bgood = tran(d / "bias_start.dat", TSTOP["bias_start"],
                                        "vdd", "en", "iref", "enh", "bgood")
    ramp_from_zero(t, vdd)
    high = float(np.max(en))
    if not high > 0:
        raise m.Undecidable("EN is never high")
    try:
        t_fall = m.first_fall(t, en, high / 2)
    except m.Undecidable:
        raise m.Undecidable(f"EN never falls through half its high level {high:.3g} V") from None
    t0, t1 = m.last_window(t, 2 * US)
    if np.any(en[t >= t0] < high / 2):
        raise m.Undecidable("EN is not high over the last 2 us")
    pulse = t >= t_fall + 20 * US
    try:
        t_pulse = m.first_fall(t[pulse], en[pulse], high / 2)
    except (IndexError, m.Undecidable):
        raise m.Undecidable("no short EN-low pulse 20 us after EN's first fall") from None
    window = (t >= t_pulse) & (t <= t_pulse + 2 * US)
    level = float(np.mean(vdd[window])) / 2
    before = (t >= t_pulse - 1 * US) & (t < t_pulse)
    if not (np.all(bgood[before] > level) and np.all(enh[before] > level)):
        raise m.Undecidable("ENH or BGOOD is not high before the short EN-low pulse")
    try:
        t_enh = m.first_fall(t[window], enh[window], level)
        t_bgood = m.first_fall(t[window], bgood[window], level)
    except m.Undecidable:
        raise m.Undecidable("ENH or BGOOD does not fall within 2 us of the short EN-low pulse") from None
    return [
        ("iref_ua", m.window_mean(t, iref, t_fall - 2 * US, t_fall) / US),
        ("iref_ua", m.window_mean(t, iref, t0, t1) / US),
        ("bgood_lag_ns", (t_bgood - t_enh) * 1e9),
    ]


BENCHES = {
    "main": bench_main,
    "dc": bench_dc,
    "loop": bench_loop,
    "step": bench_step,
    "step0": partial(bench_step, bench="step0"),
    "rebound": bench_rebound,
    "source": bench_source,
    "psrr": bench_psrr,
    "startup": bench_startup,
    "enable": bench_enable,
    "brownout": bench_brownout,
    "dip": bench_dip,
    "iq": bench_iq,
    "bias_start": bench_bias_start,
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m suivo.post", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("suivo.post: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](Path(folder))
        for name, value in figures:
            if not math.isfinite(value):
                raise m.Undecidable(f"{name} is not finite")
    except (DataError, m.Undecidable, Dead, WrongLoad) as err:
        print(f"suivo.post {args.bench}: {err}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.9g}\n" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
