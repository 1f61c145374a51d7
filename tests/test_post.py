"""End-to-end tests of ``python3 -m suivo.post BENCH --dir DIR``.

Each test writes the tables that a bench's deck would write into a temporary
folder, with waveforms whose figures are known, and runs the command in a
subprocess. A refused run must exit non-zero with nothing on stdout.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from suivo import post
from suivo.data import write_table

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6
LOOP_LOAD = 10e-3     # A, the row's load of the loop records unless a test names another


def run_post(bench, folder=None, env_dir=None, load=None):
    """load: the row's load point that signoff passes to the loop bench's
    post (SIGNOFF_ILOAD), LOOP_LOAD by default; a string is passed as it is,
    and "none" passes nothing."""
    env = {k: v for k, v in os.environ.items() if k not in ("SIGNOFF_DIR", "SIGNOFF_ILOAD")}
    env.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")   # one core for each run
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    if bench == "loop" and load != "none":
        env["SIGNOFF_ILOAD"] = load if isinstance(load, str) else repr(LOOP_LOAD if load is None else load)
    cmd = [sys.executable, "-m", "suivo.post", bench]
    if folder is not None:
        cmd += ["--dir", str(folder)]
    return subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def figures(stdout):
    """The printed figures as (name, value) in order; every line must be one."""
    out = []
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"not a figure line: {line!r}"
        out.append((match.group(1), float(match.group(2))))
    return out


def assert_figures(result, expected):
    """expected: (name, value, absolute tolerance) in print order."""
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert [n for n, _ in got] == [n for n, _, _ in expected]
    for (name, value), (_, want, tol) in zip(got, expected):
        assert abs(value - want) <= tol, f"{name} = {value}, expected {want} +- {tol}"
    assert not re.search(r"^\s*\w+\s*=", result.stderr, re.M), "a figure-like line on stderr"


def assert_refused(result, match=None):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    if match:
        assert re.search(match, lines[0]), lines[0]


def write_records(folder, records):
    for name, columns in records.items():
        write_table(Path(folder) / name, columns)
    return folder


def grid(t_end_us, dt_ns):
    return np.linspace(0.0, t_end_us * US, int(round(t_end_us * 1000 / dt_ns)) + 1)


def pwl(t, *points):
    """Piecewise linear through (time in us, value) points."""
    ts, ys = zip(*points)
    return np.interp(t, np.array(ts) * US, ys)


# Records with known figures


def main_records(vout_end=1.204):
    t = grid(30, 10)
    return {"main.dat": {
        "time": t,
        # 1.0 V until just before the last 2 us, then 1.200 -> 1.204 V: mean 1.202 V
        "vout": pwl(t, (0, 0), (1, 1.0), (27.9, 1.0), (28, vout_end - 0.004), (30, vout_end)),
        "iref": np.full_like(t, 2e-6),
        "isink": np.full_like(t, 10.05e-3),
        "iset": np.full_like(t, 10e-3),
    }}


def dc_records(v0=1.201, dip=1.190, v20=1.197, peak=None):
    t = grid(140, 20)
    iset = pwl(t, (0, 0), (10, 0), (110, 20e-3), (130, 20e-3))
    # a start-up peak before the ramp (outside every figure); 1.201 V at
    # 0 mA, a dip to 1.190 V, 1.197 V at 20 mA; a peak at 85 us if given
    bump = [] if peak is None else [(85, peak)]
    return {"dc.dat": {
        "time": t,
        "vout": pwl(t, (0, 0), (2, 1.5), (5, v0), (12, v0), (60, dip), *bump, (110, v20), (130, v20)),
        "isink": iset * 1.005,
        "iset": iset,
        "iref": np.full_like(t, 3e-6),
        "g1": pwl(t, (0, 0.1), (8, 1.5), (10, 1.5), (110, 0.6), (130, 0.62)),
        "idd": iset * 1.005 + 60e-6,
    }}


DC_FIGURES = [
    ("vout_err_pct", 0.010 / 1.2 * 100, 1e-6),
    ("load_reg_mv_per_ma", 4.0 / 20.0, 1e-6),
    ("g1_min_v", 0.6, 1e-9),
]


def equal_poles(f, A, p=1e5):
    """A / (1 + s/p)^3 with its phase margin, unity frequency and gain margin."""
    w = np.sqrt(A ** (2 / 3) - 1)
    T = A / (1 + 1j * f / p) ** 3
    return T, 180 - 3 * np.degrees(np.arctan(w)), w * p, 20 * np.log10(8 / A)


def two_poles(f, A, p1, p2):
    """A / ((1 + s/p1)(1 + s/p2)) with its phase margin and unity frequency."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - A ** 2
    fu = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    T = A / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    return T, 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2)), fu


LOOP_F = np.logspace(0, 9, 9 * 50 + 1)


def loop_records(T1, T2, iset=10e-3, sink=True):
    op = {"x": [0.0], "vout": [1.199], "iref": [2e-6], "iset": [iset], "i_mp2": [11.5e-6]}
    if sink:
        op["isink"] = [iset * 1.001]
    return {
        "loop.dat": {"frequency": LOOP_F, "t1_re": T1.real, "t1_im": T1.imag,
                     "t2_re": T2.real, "t2_im": T2.imag},
        "loop_op.dat": op,
    }


def loop_default():
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    T2, *_ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    return loop_records(T1, T2)


def loop_default_figures():
    _, pm1, fu1 = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    _, pm2, _ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    return [("pm1_deg", pm1, 0.05), ("pm2_deg", pm2, 0.05), ("pm_deg", min(pm1, pm2), 0.05),
            ("ugf_hz", fu1, 2e-3 * fu1), ("i_mp2_ua", 11.5, 1e-9)]


T_R, T_F = 5.0, 15.0      # us: step edges


def step_vout(drop_r=0.080, rise_r=0.020, drop_f=0.030, rise_f=0.060):
    """VOUT's corners (time in us, V) for step_records."""
    return [(0, 1.2), (T_R, 1.2), (T_R + 0.2, 1.2 - drop_r), (T_R + 0.4, 1.2 + rise_r), (T_R + 0.8, 1.198),
            (T_F, 1.198), (T_F + 0.2, 1.198 + rise_f), (T_F + 0.4, 1.198 - drop_f), (T_F + 0.9, 1.2), (25, 1.2)]


def step_records(drop_r=0.080, rise_r=0.020, drop_f=0.030, rise_f=0.060, tail=None, low=1e-4, g1_back=0.85,
                 vdd=1.8):
    """A low -> 20 -> low mA step (low: 0.1 mA for step, 0 A for step0).
    After each edge the output dips and peaks as given (V, against the mean of
    the 1 us before the edge), then moves linearly to its final value: 1.198 V
    after the rising edge, 1.2 V after the falling one. G1 sits 20 mV below
    a VDD of 1.8 V before the step, and after the falling edge it reaches
    1.75 V at g1_back us, 1.8 V 50 ns later."""
    t = grid(40, 2)
    iset = pwl(t, (0, low), (T_R, low), (T_R + 1, 20e-3), (T_F, 20e-3), (T_F + 1, low), (40, low))
    vout = pwl(t, *step_vout(drop_r, rise_r, drop_f, rise_f))
    if tail is not None:
        vout = vout + pwl(t, (0, 0), (39, 0), (40, tail))
    return {"step.dat": {
        "time": t,
        "vout": vout,
        "iset": iset,
        "isink": iset * 1.01,
        "iref": np.full_like(t, 2e-6),
        "g1": pwl(t, (0, 1.78), (T_R, 1.78), (T_R + 0.2, 0.9), (T_F, 0.9), (T_F + g1_back, 1.75),
                  (T_F + g1_back + 0.05, 1.8), (40, 1.8)),
        "vdd": np.full_like(t, vdd),
        # MP1 off until 150 ns after the rising edge, then 20 mA/us: 1 mA at +200 ns
        "i_mp1": pwl(t, (0, 0), (T_R + 0.15, 0), (T_R + 1.15, 20e-3), (T_F, 20e-3), (T_F + 1, 0), (25, 0)),
        # a 9 mA spike long before the step, a 5 mA peak after its rising edge
        "i_mp2": pwl(t, (0, 1e-4), (1, 9e-3), (1.2, 1e-4), (T_R, 1e-4), (T_R + 0.3, 5e-3), (T_R + 1, 2e-3),
                     (T_F, 2e-3), (T_F + 1, 1e-4), (25, 1e-4)),
    }}


def step0_records(**excursions):
    # the step from and back to exactly 0 A; the sink carries its leakage only
    records = step_records(low=0.0, **excursions)
    cols = records["step.dat"]
    cols["isink"] = np.where(cols["iset"] > 0, cols["iset"] * 1.01, 3e-12)
    return records


def g1_return_error_mv(g1_back=0.85, **excursions):
    """|VOUT - 1.2 V| where G1 first reaches 1.75 V, on VOUT's corners."""
    ts, vs = zip(*step_vout(**excursions))
    return abs(np.interp(T_F + g1_back, ts, vs) - 1.2) * 1e3


def step_figures(drop_r=0.080, rise_r=0.020, drop_f=0.030, rise_f=0.060, g1_back=0.85):
    # last exit from +-12 mV: on the last linear piece of each edge
    settle_r = 0.4 + 0.4 * (1 - 0.012 / (rise_r + 0.002))
    settle_f = 0.4 + 0.5 * (1 - 0.012 / (drop_f + 0.002))
    g1_error = g1_return_error_mv(g1_back, drop_r=drop_r, rise_r=rise_r, drop_f=drop_f, rise_f=rise_f)
    return [
        ("undershoot_mv", 1e3 * max(drop_r, drop_f), 1e-6),
        ("overshoot_mv", 1e3 * max(rise_r, rise_f), 1e-6),
        ("settle_us", settle_r, 0.003),
        ("settle_us", settle_f, 0.003),
        ("t_dz_ns", 200.0, 0.01),
        ("i_mp2_peak_ma", 5.0, 1e-9),
        ("g1_return_error_mv", g1_error, 1e-6),
    ]


def psrr_records(fmin=10.0, fmax=1e8, per_decade=10):
    f = np.logspace(np.log10(fmin), np.log10(fmax), int(round(np.log10(fmax / fmin) * per_decade)) + 1)
    vdd = 0.5 * np.exp(1j * np.radians(30)) * np.ones_like(f)
    vout = psrr_h(f) * vdd
    g1 = 0.04 / (1 + 1j * f / 1e6) * vdd
    return {
        "psrr.dat": {"frequency": f, "vout_re": vout.real, "vout_im": vout.imag,
                     "vdd_re": vdd.real, "vdd_im": vdd.imag, "g1_re": g1.real, "g1_im": g1.imag},
        "psrr_op.dat": {"x": [0.0], "vout": [1.2], "iref": [2e-6], "isink": [19.9e-3], "iset": [20e-3]},
    }


def psrr_h(f):
    """vout / vdd: 0.003 (1 + s/100 kHz) / (1 + s/10 MHz)."""
    return 0.003 * (1 + 1j * f / 1e5) / (1 + 1j * f / 1e7)


def psrr_figures(tol=0.01):
    return [
        ("psrr_10k_db", -20 * np.log10(abs(psrr_h(1e4))), tol),
        ("psrr_1m_db", -20 * np.log10(abs(psrr_h(1e6))), tol),
        ("g1_ripple_ratio", 0.04 / abs(1 + 1j * 1e4 / 1e6), 1e-4),
    ]


def startup_records(drift=0.0):
    t = grid(40, 10)
    return {"startup.dat": {
        "time": t,
        "vdd": pwl(t, (0, 0), (2, 0), (12, 1.8), (40, 1.8)),           # ramp from 2 us
        # peak 1.25 V at 8 us, back to 1.2 V at 12 us: leaves +-24 mV at 10.08 us
        "vout": pwl(t, (0, 0), (3, 0), (8, 1.25), (12, 1.2), (40, 1.2)) + pwl(t, (0, 0), (38, 0), (40, drift)),
        "iref": pwl(t, (0, 0), (4, 2e-6), (40, 2e-6)),
    }}


ENABLE_FILES = ("enable_0ma.dat", "enable_20ma.dat", "enable_toggle.dat")
BROWNOUT_FILES = ("brownout_0ma.dat", "brownout_20ma.dat")
DIP_FILES = ("dip_07.dat", "dip_09.dat", "dip_11.dat", "dip_09_20ma.dat")


def peak_records(files, peaks, tstop=45, lows=None):
    """VOUT from 0 V, its peak at 2 us, 1.2 V from 4 us; with lows, a dip to
    each low at 10 us, 2 us after the supply starts to fall at 8 us."""
    t = grid(tstop, 10)
    out = {}
    for k, (name, peak) in enumerate(zip(files, peaks)):
        dip = [] if lows is None else [(8, 1.2), (10, lows[k]), (12, 1.2)]
        cols = {"time": t, "vout": pwl(t, (0, 0), (2, peak), (4, 1.2), *dip, (20, 1.2)),
                "iref": np.full_like(t, 2e-6)}
        if "20ma" in name:
            cols["isink"] = np.full_like(t, 20.1e-3)
            cols["iset"] = np.full_like(t, 20e-3)
        if name.startswith("brownout"):
            cols["vdd"] = pwl(t, (0, 1.6), (8, 1.6), (9, 1.2), (11, 1.2), (12, 1.6), (20, 1.6))
        if name.startswith("dip"):
            cols["vdd"] = pwl(t, (0, 1.6), (8, 1.6), (8.1, 0.9), (9.1, 0.9), (9.2, 1.6), (20, 1.6))
        out[name] = cols
    return out


def enable_records(peaks=(1.25, 1.22, 1.28)):
    return peak_records(ENABLE_FILES, peaks)


def brownout_records(peaks=(1.24, 1.31), lows=(1.05, 0.9)):
    return peak_records(BROWNOUT_FILES, peaks, lows=lows)


def dip_records(peaks=(1.33, 1.26, 1.27, 1.37), lows=(1.10, 1.02, 1.15, 0.8)):
    return peak_records(DIP_FILES, peaks, tstop=40, lows=lows)


def iq_records():
    t = grid(30, 10)
    return {"iq.dat": {
        "time": t,
        # 300 uA at start-up; over the last 5 us: 40 -> 38 uA in 1 us, then 38 uA: mean 38.2 uA
        "idd": pwl(t, (0, 0), (2, 300e-6), (10, 42e-6), (24, 42e-6), (26, 38e-6), (30, 38e-6)),
        "vout": pwl(t, (0, 0), (3, 1.2), (30, 1.2)),
        "iref": np.full_like(t, 2e-6),
        "en": pwl(t, (0, 0), (1, 0), (1.01, 1.2), (30, 1.2)),
        # the VREF pin: 20 nA out of it while EN is low, then 1 nA into it
        "ivref": pwl(t, (0, -20e-9), (1, -20e-9), (1.01, 1e-9), (30, 1e-9)),
    }}


def bias_start_records(before=2e-6, after=3e-6, en_back=True):
    t = grid(80, 10)
    high = 1.2 if en_back else 0.0
    return {"bias_start.dat": {
        "time": t,
        "vdd": pwl(t, (0, 0), (10, 1.8), (30, 1.8)),
        # EN falls through 0.6 V at 15.005 us, rises at 20 us; a short EN-low
        # pulse from 50 to 50.3 us
        "en": pwl(t, (0, 1.2), (15, 1.2), (15.01, 0), (20, 0), (20.01, high), (50, high), (50.01, 0),
                  (50.3, 0), (50.31, high), (80, high)),
        "iref": pwl(t, (0, 0), (5, before), (15.2, before), (15.3, 0), (20, 0), (21, after), (30, after)),
        # ENH falls through half the supply at 50.20 us, BGOOD at 50.25 us
        "enh": pwl(t, (0, 0), (10, 1.8), (15.1, 1.8), (15.11, 0), (20.1, 0), (20.11, 1.8), (50.19, 1.8),
                   (50.21, 0), (50.5, 0), (50.51, 1.8), (80, 1.8)),
        "bgood": pwl(t, (0, 0), (12, 0), (12.01, 1.8), (15.3, 1.8), (15.31, 0), (22, 0), (22.01, 1.8),
                     (50.24, 1.8), (50.26, 0), (52, 0), (52.01, 1.8), (80, 1.8)),
    }}


REBOUND_RISES = (10, 30, 50, 70)      # us: rising edges of the staircase records
REBOUND_FALLS = (18, 38, 58)


def rebound_records(rebounds=(0.030, 0.045, 0.020, 0.010), fall_peak=0.060):
    """Steps to 20 mA from 0, 0.1, 1 and 5 mA, each held to the deck's stop.
    After each rising edge VOUT dips 100 mV, rebounds to 1.2 V + its
    rebound and settles at 1.198 V; after each falling edge it peaks
    fall_peak above 1.198 V and settles at 1.2 V. It starts from 0 V with a
    50 mV start-up peak."""
    tstop = post.TSTOP["rebound"] / US
    t = grid(tstop, 10)
    lows = (0.0, 0.1e-3, 1e-3, 5e-3)
    points, volts = [(0, 0.0)], [(0, 0.0), (3, 1.25), (5, 1.2)]
    for k, r in enumerate(REBOUND_RISES):
        points += [(r, lows[k]), (r + 1, 20e-3)]
        volts += [(r, 1.2), (r + 0.3, 1.1), (r + 0.6, 1.2 + rebounds[k]), (r + 1.2, 1.198)]
        if k < len(REBOUND_FALLS):
            f = REBOUND_FALLS[k]
            points += [(f, 20e-3), (f + 1, lows[k + 1])]
            volts += [(f, 1.198), (f + 0.3, 1.198 + fall_peak), (f + 1.0, 1.2)]
    points.append((tstop, 20e-3))
    volts.append((tstop, 1.198))
    iset = pwl(t, *points)
    return {"rebound.dat": {
        "time": t,
        "vout": pwl(t, *volts),
        "iset": iset,
        "isink": np.where(iset > 0, iset * 1.005, 3e-12),
        "iref": np.full_like(t, 2e-6),
    }}


SOURCE_EDGES = (60, 150)     # us: 0 -> 20 uA -> 50 uA sourced


def source_records(vouts=(1.2010, 1.2040, 1.2075)):
    """A source at 0, 20 and 50 uA; over the last 2 us of each level VOUT
    rises by 4 mV through the given value, its mean there."""
    tstop = post.TSTOP["source"] / US
    t = grid(tstop, 10)
    a, b = SOURCE_EDGES
    iset = pwl(t, (0, 0), (a, 0), (a + 1, -20e-6), (b, -20e-6), (b + 1, -50e-6), (tstop, -50e-6))
    v0, v20, v50 = vouts
    vout = pwl(t, (0, 0), (3, 1.25), (6, v0), (a - 2, v0 - 0.002), (a, v0 + 0.002), (a + 1, 1.21),
               (a + 10, v20), (b - 2, v20 - 0.002), (b, v20 + 0.002), (b + 1, 1.215), (b + 10, v50),
               (tstop - 2, v50 - 0.002), (tstop, v50 + 0.002))
    return {"source.dat": {
        "time": t,
        "vout": vout,
        "iset": iset,
        "isink": np.where(iset < 0, iset * 1.01, 1e-12),
        "iref": np.full_like(t, 2e-6),
    }}


BENCHES = {
    "main": (main_records, [("vout_v", 1.202, 1e-9)]),
    "dc": (dc_records, DC_FIGURES),
    "loop": (loop_default, loop_default_figures()),
    "step": (step_records, step_figures()),
    "step0": (step0_records, step_figures()),
    "psrr": (psrr_records, psrr_figures()),
    "startup": (startup_records, [("settle_us", 10.08 - 2.0, 0.011), ("vout_peak_v", 1.25, 1e-9)]),
    "enable": (enable_records, [("vout_peak_v", 1.28, 1e-9)]),
    "brownout": (brownout_records, [("vout_peak_v", 1.31, 1e-9), ("peak_0ma_v", 1.24, 1e-9),
                                    ("peak_20ma_v", 1.31, 1e-9), ("vout_min_0a_v", 1.05, 1e-9)]),
    "dip": (dip_records, [("vout_peak_v", 1.37, 1e-9), ("peak_07_v", 1.33, 1e-9), ("peak_09_v", 1.26, 1e-9),
                          ("peak_11_v", 1.27, 1e-9), ("peak_09_20ma_v", 1.37, 1e-9),
                          ("vout_min_0a_v", 1.02, 1e-9)]),
    "iq": (iq_records, [("iq_ua", 38.2, 1e-6), ("vref_off_ua", 0.02, 1e-9)]),
    "bias_start": (bias_start_records, [("iref_ua", 2.0, 1e-9), ("iref_ua", 3.0, 1e-9),
                                        ("bgood_lag_ns", 50.0, 1e-6)]),
    "rebound": (rebound_records, [("rebound_mv", 45.0, 1e-6)]),
    "source": (source_records, [("vout_v", 1.2010, 1e-9), ("vout_v", 1.2040, 1e-9), ("vout_v", 1.2075, 1e-9)]),
}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_known_figures(tmp_path, bench):
    records, expected = BENCHES[bench]
    assert_figures(run_post(bench, write_records(tmp_path, records())), expected)


# Missing and garbled input


FILES = [(bench, name) for bench, (records, _) in sorted(BENCHES.items()) for name in records()]


@pytest.mark.parametrize("bench, name", FILES)
def test_missing_file(tmp_path, bench, name):
    write_records(tmp_path, BENCHES[bench][0]())
    (tmp_path / name).unlink()
    assert_refused(run_post(bench, tmp_path), "not found")


def garble(path, how):
    lines = path.read_text().splitlines()
    k = min(3, len(lines) - 1)
    fields = lines[k].split()
    if how == "token":
        fields[1] = "1.2.3"
    elif how == "nan":
        fields[-1] = "nan"
    elif how == "short":
        fields = fields[:-1]
    lines[k] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["token", "nan", "short"])
@pytest.mark.parametrize("bench, name", FILES)
def test_garbled_file(tmp_path, bench, name, how):
    write_records(tmp_path, BENCHES[bench][0]())
    garble(tmp_path / name, how)
    assert_refused(run_post(bench, tmp_path))


@pytest.mark.parametrize("bench, name, column", [
    ("main", "main.dat", "isink"),
    ("dc", "dc.dat", "g1"),
    ("loop", "loop.dat", "t2_im"),
    ("loop", "loop_op.dat", "i_mp2"),
    ("loop", "loop_op.dat", "isink"),       # a sink is programmed, so its current is needed
    ("step", "step.dat", "i_mp1"),
    ("psrr", "psrr.dat", "g1_re"),
    ("psrr", "psrr_op.dat", "iref"),
    ("startup", "startup.dat", "vdd"),
    ("enable", "enable_20ma.dat", "isink"),
    ("enable", "enable_toggle.dat", "iref"),
    ("iq", "iq.dat", "idd"),
    ("bias_start", "bias_start.dat", "en"),
    ("bias_start", "bias_start.dat", "vdd"),
    ("step0", "step.dat", "isink"),
    ("step", "step.dat", "vdd"),
    ("step0", "step.dat", "g1"),
    ("dc", "dc.dat", "idd"),
    ("brownout", "brownout_0ma.dat", "vdd"),
    ("dip", "dip_11.dat", "vdd"),
    ("rebound", "rebound.dat", "iref"),
    ("rebound", "rebound.dat", "isink"),
    ("source", "source.dat", "isink"),
    ("source", "source.dat", "iset"),
])
def test_missing_column(tmp_path, bench, name, column):
    records = BENCHES[bench][0]()
    del records[name][column]
    assert_refused(run_post(bench, write_records(tmp_path, records)), f"no column '{column}'")


def test_reversed_time_fails(tmp_path):
    records = main_records()
    records["main.dat"]["time"] = records["main.dat"]["time"][::-1].copy()
    assert_refused(run_post("main", write_records(tmp_path, records)), "does not rise")


def test_too_few_points_fails(tmp_path):
    records = main_records()
    records["main.dat"] = {k: v[:1] for k, v in records["main.dat"].items()}
    assert_refused(run_post("main", write_records(tmp_path, records)), "1 points")


# Dead regulator (review finding F7)


def set_to(value):
    return lambda x: np.full_like(np.asarray(x, dtype=float), value)


def scaled(factor):
    return lambda x: np.asarray(x, dtype=float) * factor


DEAD = [
    ("main", "main.dat", "vout", set_to(0.0)),
    ("main", "main.dat", "iref", set_to(1e-9)),
    ("main", "main.dat", "isink", scaled(0.97)),
    ("dc", "dc.dat", "vout", set_to(0.0)),
    ("dc", "dc.dat", "iref", set_to(1e-9)),
    ("dc", "dc.dat", "isink", scaled(0.97)),      # off only where iset > 0: the end window
    ("loop", "loop_op.dat", "vout", set_to(0.0)),
    ("loop", "loop_op.dat", "iref", set_to(1e-9)),
    ("loop", "loop_op.dat", "isink", scaled(1.03)),
    ("step", "step.dat", "vout", set_to(0.0)),
    ("step", "step.dat", "iref", set_to(1e-9)),
    ("step", "step.dat", "isink", scaled(0.5)),
    ("step0", "step.dat", "vout", set_to(0.0)),
    ("step0", "step.dat", "iref", set_to(1e-9)),
    ("step0", "step.dat", "isink", scaled(0.5)),     # off only where iset > 0: the 20 mA segment
    ("psrr", "psrr_op.dat", "vout", set_to(0.0)),
    ("psrr", "psrr_op.dat", "iref", set_to(1e-9)),
    ("psrr", "psrr_op.dat", "isink", set_to(0.0)),
    ("startup", "startup.dat", "vout", set_to(0.0)),
    ("startup", "startup.dat", "iref", set_to(1e-9)),
    ("enable", "enable_0ma.dat", "vout", set_to(0.0)),
    ("enable", "enable_20ma.dat", "isink", scaled(0.9)),
    ("enable", "enable_toggle.dat", "iref", set_to(1e-9)),
    ("brownout", "brownout_0ma.dat", "vout", scaled(0.9)),
    ("brownout", "brownout_20ma.dat", "isink", scaled(0.9)),
    ("dip", "dip_07.dat", "iref", set_to(1e-9)),
    ("dip", "dip_09_20ma.dat", "isink", scaled(0.9)),
    ("iq", "iq.dat", "vout", set_to(0.0)),
    ("iq", "iq.dat", "iref", set_to(1e-9)),
]


@pytest.mark.parametrize("bench, name, column, change", DEAD, ids=[f"{b}-{n}-{c}" for b, n, c, _ in DEAD])
def test_dead_regulator(tmp_path, bench, name, column, change):
    records = BENCHES[bench][0]()
    records[name][column] = change(records[name][column])
    assert_refused(run_post(bench, write_records(tmp_path, records)), "dead regulator")


def test_dc_sink_leakage_before_the_ramp_is_no_fault(tmp_path):
    # 5 uA with iset at 0 A: under what an off sink may carry
    records = dc_records()
    cols = records["dc.dat"]
    cols["isink"] = cols["isink"] + pwl(cols["time"], (0, 5e-6), (9, 5e-6), (9.5, 0), (130, 0))
    assert_figures(run_post("dc", write_records(tmp_path, records)), DC_FIGURES)


def test_dc_window_before_the_ramp(tmp_path):
    # dead before the ramp, alive at its end: refused
    records = dc_records()
    cols = records["dc.dat"]
    cols["vout"] = np.where(cols["time"] < 10.1 * US, 1.0, cols["vout"])
    assert_refused(run_post("dc", write_records(tmp_path, records)), "before the ramp")


def test_dc_sink_checked_at_the_end(tmp_path):
    # the sink falls 3% short over the last 4 us only
    records = dc_records()
    cols = records["dc.dat"]
    cols["isink"] = cols["isink"] * pwl(cols["time"], (0, 1.0), (136, 1.0), (136.01, 0.97), (140, 0.97))
    assert_refused(run_post("dc", write_records(tmp_path, records)), r"dead regulator \(last 2 us")


def test_loop_without_sink(tmp_path):
    # iset = 0: no sink in the bench, no isink column, no sink check
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    T2, *_ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    records = loop_records(T1, T2, iset=0.0, sink=False)
    assert_figures(run_post("loop", write_records(tmp_path, records), load=0.0), loop_default_figures())


# Worst cases picked in both orders


@pytest.mark.parametrize("excursions", [
    dict(drop_r=0.080, rise_r=0.020, drop_f=0.030, rise_f=0.060),
    dict(drop_r=0.030, rise_r=0.060, drop_f=0.080, rise_f=0.020),
    dict(drop_r=0.050, rise_r=0.015, drop_f=0.012, rise_f=0.035),
])
def test_step_worst_of_both_edges(tmp_path, excursions):
    result = run_post("step", write_records(tmp_path, step_records(**excursions)))
    assert_figures(result, step_figures(**excursions))


def test_step_refuses_when_not_settled(tmp_path):
    records = step_records(tail=0.03)
    assert_refused(run_post("step", write_records(tmp_path, records)), "falling edge.*not settled")


def test_step_refuses_without_falling_edge(tmp_path):
    records = step_records()
    cols = records["step.dat"]
    cols["iset"] = np.where(cols["time"] > T_F * US, 20e-3, cols["iset"])
    cols["isink"] = cols["iset"]
    assert_refused(run_post("step", write_records(tmp_path, records)), "falling edge not found")


def test_step_refuses_when_mp1_never_conducts(tmp_path):
    records = step_records()
    records["step.dat"]["i_mp1"] = np.full_like(records["step.dat"]["time"], 0.5e-3)
    assert_refused(run_post("step", write_records(tmp_path, records)), "i_mp1")


@pytest.mark.parametrize("order", [(2.0, 4.0), (4.0, 2.0)])
def test_loop_worst_of_both_breaks(tmp_path, order):
    (T1, pm1, fu1, gm1), (T2, pm2, _, gm2) = (equal_poles(LOOP_F, a) for a in order)
    result = run_post("loop", write_records(tmp_path, loop_records(T1, T2)))
    assert_figures(result, [
        ("pm1_deg", pm1, 0.05), ("pm2_deg", pm2, 0.05), ("pm_deg", min(pm1, pm2), 0.05),
        ("ugf_hz", fu1, 2e-3 * fu1), ("gm_db", min(gm1, gm2), 0.01), ("i_mp2_ua", 11.5, 1e-9),
    ])
    assert abs(pm1 - pm2) > 20 and abs(gm1 - gm2) > 5


@pytest.mark.parametrize("deg, pm", [
    ([-10, -60, -120, -100, -150, -170], 55),     # the last of three crossings is the worst
    ([-10, -160, -120, -60, -100, -170], 40),     # the first is
])
def test_loop_worst_of_several_crossings(tmp_path, deg, pm):
    # on to 1 GHz, the deck's stop, falling 20 dB a decade
    f = 10.0 ** np.arange(10)
    T = 10 ** (np.array([40, 20, -20, 20, -20, -40, -60, -80, -100, -120]) / 20) \
        * np.exp(1j * np.radians(deg + [-170] * 4))
    T2, pm2, _ = two_poles(f, 1e4, 1e-1, 1e6)
    records = loop_records(T, T2)
    records["loop.dat"]["frequency"] = f
    result = run_post("loop", write_records(tmp_path, records))
    got = dict(figures(result.stdout))
    assert got["pm1_deg"] == pytest.approx(pm)
    assert got["pm_deg"] == pytest.approx(min(pm, pm2))
    assert got["ugf_hz"] == pytest.approx(10 ** 1.5)


def test_loop_without_phase_crossing_notes_it(tmp_path):
    result = run_post("loop", write_records(tmp_path, loop_default()))
    assert "gm_db" not in dict(figures(result.stdout))
    assert "no gain margin" in result.stderr


@pytest.mark.parametrize("change, match", [
    (lambda T: -T, "not a positive loop gain"),               # a break of the wrong sign
    (lambda T: T * 1e-5, "not above 1"),                      # |T| < 1 at the lowest frequency
    (lambda T: T + 2.0, "no final unity crossing"),           # |T| > 1 at the top of the band
])
def test_loop_undecidable(tmp_path, change, match):
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    T2, *_ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    for broken in ((change(T1), T2), (T1, change(T2))):
        assert_refused(run_post("loop", write_records(tmp_path, loop_records(*broken))), match)


def test_psrr_between_sweep_points(tmp_path):
    # 7 points a decade: 10 kHz and 1 MHz fall between points
    result = run_post("psrr", write_records(tmp_path, psrr_records(per_decade=7)))
    assert_figures(result, psrr_figures(tol=0.05))


@pytest.mark.xfail(strict=True, reason="listed miss: a sweep that stops at 100 kHz is refused first as cut "
                   "short (the deck's sweep ends at 100 MHz), so the band check is not reached; "
                   "test_psrr_refuses_below_the_band takes the band check")
def test_psrr_refuses_outside_the_band(tmp_path):
    result = run_post("psrr", write_records(tmp_path, psrr_records(fmax=1e5)))
    assert_refused(result, "outside the band")


def test_psrr_refuses_below_the_band(tmp_path):
    # a sweep from 20 kHz to the deck's 100 MHz: 10 kHz is not in it
    result = run_post("psrr", write_records(tmp_path, psrr_records(fmin=2e4)))
    assert_refused(result, "10000 Hz outside the band")


def test_startup_refuses_when_not_settled(tmp_path):
    result = run_post("startup", write_records(tmp_path, startup_records(drift=0.06)))
    assert_refused(result, "not settled")


@pytest.mark.parametrize("peaks, expected", [
    ((1.25, 1.22, 1.28), 1.28),
    ((1.30, 1.22, 1.25), 1.30),
    ((1.21, 1.29, 1.25), 1.29),
])
def test_enable_peaks(tmp_path, peaks, expected):
    result = run_post("enable", write_records(tmp_path, enable_records(peaks)))
    assert_figures(result, [("vout_peak_v", expected, 1e-9)])


@pytest.mark.parametrize("peaks", [(1.24, 1.31), (1.31, 1.24)])
def test_brownout_worst_of_both(tmp_path, peaks):
    result = run_post("brownout", write_records(tmp_path, brownout_records(peaks)))
    assert_figures(result, [("vout_peak_v", 1.31, 1e-9), ("peak_0ma_v", peaks[0], 1e-9),
                            ("peak_20ma_v", peaks[1], 1e-9), ("vout_min_0a_v", 1.05, 1e-9)])


@pytest.mark.parametrize("before, after", [(2e-6, 3e-6), (3e-6, 0.2e-6)])
def test_bias_start_order(tmp_path, before, after):
    result = run_post("bias_start", write_records(tmp_path, bias_start_records(before, after)))
    assert_figures(result, [("iref_ua", before * 1e6, 1e-9), ("iref_ua", after * 1e6, 1e-9),
                            ("bgood_lag_ns", 50.0, 1e-6)])


def test_bias_start_refuses_when_en_never_falls(tmp_path):
    records = bias_start_records()
    records["bias_start.dat"]["en"] = np.full_like(records["bias_start.dat"]["time"], 1.2)
    assert_refused(run_post("bias_start", write_records(tmp_path, records)), "EN never falls")


def test_iq_refuses_en_high_at_the_start(tmp_path):
    records = iq_records()
    records["iq.dat"]["en"] = np.full_like(records["iq.dat"]["time"], 1.2)
    assert_refused(run_post("iq", write_records(tmp_path, records)), "EN is not low")


def test_bias_start_refuses_when_bgood_stays_high(tmp_path):
    records = bias_start_records()
    records["bias_start.dat"]["bgood"] = np.full_like(records["bias_start.dat"]["time"], 1.8)
    assert_refused(run_post("bias_start", write_records(tmp_path, records)), "does not fall within 2 us")


def test_bias_start_refuses_when_en_stays_low(tmp_path):
    result = run_post("bias_start", write_records(tmp_path, bias_start_records(en_back=False)))
    assert_refused(result, "EN is not high")


# The command line


def test_signoff_dir_from_the_environment(tmp_path):
    write_records(tmp_path, main_records())
    assert_figures(run_post("main", env_dir=tmp_path), [("vout_v", 1.202, 1e-9)])


def test_dir_option_over_the_environment(tmp_path):
    good, empty = tmp_path / "good", tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    write_records(good, main_records())
    assert_figures(run_post("main", folder=good, env_dir=empty), [("vout_v", 1.202, 1e-9)])


def test_no_run_folder_fails(tmp_path):
    assert_refused(run_post("main"), "SIGNOFF_DIR")


def test_unknown_bench_fails(tmp_path):
    result = run_post("nobench", tmp_path)
    assert result.returncode == 2 and result.stdout == ""


# Records that end before or after their deck's stop (review finding L6)


TRAN_FILES = [(b, n) for b, n in FILES if b not in ("loop", "psrr")]


def cut(cols, keep):
    return {k: np.asarray(v)[keep] for k, v in cols.items()}


@pytest.mark.parametrize("bench, name", TRAN_FILES)
def test_record_cut_short(tmp_path, bench, name):
    # 60% of the deck's run: iq cut at 18 of 30 us, for instance
    records = BENCHES[bench][0]()
    t = records[name]["time"]
    records[name] = cut(records[name], t <= 0.6 * t[-1])
    assert_refused(run_post(bench, write_records(tmp_path, records)), r"record ends at .*, the deck stops at")


@pytest.mark.parametrize("bench, name", [("loop", "loop.dat"), ("psrr", "psrr.dat")])
def test_sweep_cut_short(tmp_path, bench, name):
    # both sweeps hold 1 MHz and more, so each figure could still be taken
    records = BENCHES[bench][0]()
    f = records[name]["frequency"]
    records[name] = cut(records[name], f <= 1e7 * 1.001)
    assert_refused(run_post(bench, write_records(tmp_path, records)), "record ends at 1e[+]07 Hz")


def test_iq_cut_at_12_us(tmp_path):
    records = iq_records()
    records["iq.dat"] = cut(records["iq.dat"], records["iq.dat"]["time"] <= 12 * US)
    assert_refused(run_post("iq", write_records(tmp_path, records)),
                   "record ends at 12 us, the deck stops at 30 us")


def test_record_past_the_stop(tmp_path):
    # a deck whose stop moved without the post: 32 us against 30 us
    t = grid(32, 10)
    records = {"main.dat": {"time": t, "vout": np.full_like(t, 1.2), "iref": np.full_like(t, 2e-6),
                            "isink": np.full_like(t, 10e-3), "iset": np.full_like(t, 10e-3)}}
    assert_refused(run_post("main", write_records(tmp_path, records)), "record ends at 32 us")


# The load that the row names (review finding L6)


def set_load(value):
    """iset and isink both at value: a sink that follows a wrong setting."""
    def change(records, name):
        for column in ("iset", "isink"):
            records[name][column] = np.full_like(records[name][column], value)
    return change


def scale_load(factor):
    def change(records, name):
        for column in ("iset", "isink"):
            records[name][column] = records[name][column] * factor
    return change


def op_load(value):
    def change(records, name):
        records[name]["iset"] = [value]
        records[name]["isink"] = [value]
    return change


WRONG_LOAD = [
    ("main", "main.dat", set_load(0.0)),
    ("main", "main.dat", set_load(5e-3)),
    ("main", "main.dat", set_load(20e-3)),
    ("main", "main.dat", set_load(-10e-3)),
    ("main", "main.dat", set_load(10.06e-3)),       # 0.6% off
    ("psrr", "psrr_op.dat", op_load(0.1e-3)),
    ("psrr", "psrr_op.dat", op_load(10e-3)),
    ("psrr", "psrr_op.dat", op_load(-20e-3)),
    ("dc", "dc.dat", scale_load(0.5)),              # the ramp tops at 10 mA
    ("dc", "dc.dat", scale_load(0.99)),
    ("step", "step.dat", scale_load(0.5)),          # 0.05 -> 10 -> 0.05 mA
    ("step0", "step.dat", scale_load(0.5)),         # 0 -> 10 -> 0 mA
    ("enable", "enable_20ma.dat", set_load(10e-3)),
    ("brownout", "brownout_20ma.dat", set_load(10e-3)),
    ("dip", "dip_09_20ma.dat", set_load(10e-3)),
]


@pytest.mark.parametrize("bench, name, change", WRONG_LOAD,
                         ids=[f"{b}-{n}-{i}" for i, (b, n, _) in enumerate(WRONG_LOAD)])
def test_wrong_load(tmp_path, bench, name, change):
    records = BENCHES[bench][0]()
    change(records, name)
    assert_refused(run_post(bench, write_records(tmp_path, records)), "wrong load")


def test_main_refuses_no_load_however_alive(tmp_path):
    # the review's case: iset = isink = 0, VOUT and the bias fine
    records = main_records()
    set_load(0.0)(records, "main.dat")
    assert_refused(run_post("main", write_records(tmp_path, records)),
                   r"wrong load \(last 2 us of main.dat\): iset 0 mA, the row's load is 10 mA")


@pytest.mark.parametrize("bench, low, match", [
    ("step", 0.0, "iset 0 mA, the row's load is 0.1 mA"),
    ("step0", 1e-4, "iset 0.1 mA, the row's load is 0 mA"),
    ("step0", 1e-6, "iset 0.001 mA, the row's load is 0 mA"),
])
def test_step_low_level_is_the_row_s(tmp_path, bench, low, match):
    records = step_records(low=low)
    assert_refused(run_post(bench, write_records(tmp_path, records)), "wrong load.*" + match)


# The 20 mA segment of the step, and the end of the record (review finding L6)


def step_bench_records(bench):
    return step_records() if bench == "step" else step0_records()


@pytest.mark.parametrize("bench", ["step", "step0"])
def test_step_refuses_vout_low_through_the_high_segment(tmp_path, bench):
    # the review's case: VOUT 150 mV low from the rising edge to the falling
    # one, which read as 152 mV under- and overshoot, settled
    records = step_bench_records(bench)
    cols = records["step.dat"]
    t = cols["time"]
    cols["vout"] = pwl(t, (0, 1.2), (T_R, 1.2), (T_R + 0.5, 1.048), (T_F, 1.048), (T_F + 0.5, 1.2), (40, 1.2))
    assert_refused(run_post(bench, write_records(tmp_path, records)),
                   r"dead regulator \(the 1 us before the falling edge at 15 us\): vout 1.0480 V")


@pytest.mark.parametrize("bench", ["step", "step0"])
@pytest.mark.parametrize("factor", [0.97, 1.03, 0.5])
def test_step_refuses_sink_off_in_the_high_segment(tmp_path, bench, factor):
    records = step_bench_records(bench)
    cols = records["step.dat"]
    cols["isink"] = np.where(cols["iset"] > 10e-3, cols["iset"] * factor, cols["isink"])
    assert_refused(run_post(bench, write_records(tmp_path, records)),
                   r"dead regulator \(the 1 us before the falling edge.*sink")


def test_step_sink_within_2_percent_of_20_ma(tmp_path):
    # 19.7 mA and 20.3 mA pass: the check is 2%, not tighter
    for factor in (0.985, 1.015):
        records = step_records()
        cols = records["step.dat"]
        cols["isink"] = np.where(cols["iset"] > 10e-3, cols["iset"] * factor, cols["isink"])
        assert_figures(run_post("step", write_records(tmp_path, records)), step_figures())


@pytest.mark.parametrize("bench", ["step", "step0"])
def test_step_refuses_vout_low_at_the_end(tmp_path, bench):
    # back from 20 mA, VOUT settles 100 mV low
    records = step_bench_records(bench)
    cols = records["step.dat"]
    cols["vout"] = np.where(cols["time"] > T_F * US, cols["vout"] - pwl(cols["time"], (T_F, 0), (T_F + 1, 0.1),
                                                                        (40, 0.1)), cols["vout"])
    assert_refused(run_post(bench, write_records(tmp_path, records)), r"dead regulator \(the last 1 us of step.dat")


def test_step_refuses_sink_off_at_the_end(tmp_path):
    records = step_records()
    cols = records["step.dat"]
    cols["isink"] = np.where(cols["time"] > (T_F + 2) * US, 0.0, cols["isink"])
    assert_refused(run_post("step", write_records(tmp_path, records)), r"dead regulator \(the last 1 us.*sink")


@pytest.mark.parametrize("t0, t1, where", [
    (0, T_R, "the 1 us before the rising edge"),
    (T_F + 2, 40, "the last 1 us of step.dat"),
])
def test_step0_refuses_a_sink_on_at_0_a(tmp_path, t0, t1, where):
    # the sink draws 0.1 mA while its setting is 0 A
    records = step0_records()
    cols = records["step.dat"]
    t = cols["time"]
    cols["isink"] = np.where((t >= t0 * US) & (t <= t1 * US), 0.1e-3, cols["isink"])
    assert_refused(run_post("step0", write_records(tmp_path, records)), rf"dead regulator \({where}.*not off")


def test_step0_edge_sample_before_the_edge(tmp_path):
    # a sample 0.75 ns into the rising edge, at 15 uA, is still the edge's
    # start (within 20 uA); it must not read as a load before the edge
    records = step0_records()
    cols = records["step.dat"]
    t = cols["time"]
    t_new = T_R * US + 0.75e-9
    at = int(np.searchsorted(t, t_new))
    for name, y in cols.items():
        cols[name] = np.insert(y, at, np.interp(t_new, t, y))
    assert cols["iset"][at] == pytest.approx(15e-6)
    # the edge starts 0.75 ns later: t_dz_ns within 1 ns, the rest within
    # 1e-3 or the grid's tolerance
    loose = [(n, v, 1.0 if n == "t_dz_ns" else max(tol, 1e-3)) for n, v, tol in step_figures()]
    assert_figures(run_post("step0", write_records(tmp_path, records)), loose)


def test_step0_ignores_the_sink_s_leakage_at_0_a(tmp_path):
    records = step0_records()
    cols = records["step.dat"]
    cols["isink"] = np.where(cols["iset"] > 0, cols["isink"], 2e-9)
    assert_figures(run_post("step0", write_records(tmp_path, records)), step_figures())


@pytest.mark.parametrize("excursions", [
    dict(drop_r=0.120, rise_r=0.020, drop_f=0.030, rise_f=0.090),
    dict(drop_r=0.030, rise_r=0.090, drop_f=0.120, rise_f=0.020),
])
def test_step0_worst_of_both_edges(tmp_path, excursions):
    result = run_post("step0", write_records(tmp_path, step0_records(**excursions)))
    assert_figures(result, step_figures(**excursions))


# The live band (review finding L6): where a row judges VOUT to 3%, the row
# must see a VOUT that is out, and a dead regulator is still refused


@pytest.mark.parametrize("vout", [1.15, 1.25, 1.09, 1.31])
def test_main_prints_vout_outside_the_row(tmp_path, vout):
    result = run_post("main", write_records(tmp_path, main_records(vout_end=vout + 0.002)))
    assert_figures(result, [("vout_v", vout, 1e-9)])


@pytest.mark.parametrize("vout", [0.0, 0.6, 1.07, 1.33, 1.6, 1.8, 2.0])
def test_main_refuses_dead_vout(tmp_path, vout):
    result = run_post("main", write_records(tmp_path, main_records(vout_end=vout + 0.002)))
    assert_refused(result, "dead regulator")


def test_dc_prints_an_error_beyond_the_row(tmp_path):
    # 40 mV low all along: 1.161 V at 0 mA, a dip to 1.150 V
    records = dc_records(v0=1.161, dip=1.150, v20=1.157)
    assert_figures(run_post("dc", write_records(tmp_path, records)), [
        ("vout_err_pct", 0.050 / 1.2 * 100, 1e-6), ("load_reg_mv_per_ma", 0.2, 1e-6), ("g1_min_v", 0.6, 1e-9)])


@pytest.mark.parametrize("until, match", [
    (140, r"wrong load \(the 2 us before the ramp at 10.1 us\): iset 0.005.* mA, the row's load is 0 mA"),
    (9.5, r"wrong load \(the 2 us before the ramp at 10 us\): iset 0.0037"),
])
def test_dc_refuses_a_load_before_the_ramp(tmp_path, until, match):
    # 5 uA programmed from the start, under the edge finder's 20 uA, to the
    # end or to 0.5 us before the ramp
    records = dc_records()
    cols = records["dc.dat"]
    preload = np.where(cols["time"] < until * US, 5e-6, 0.0)
    cols["iset"] = cols["iset"] + preload
    cols["isink"] = cols["isink"] + preload
    assert_refused(run_post("dc", write_records(tmp_path, records)), match)


def test_dc_refuses_a_sink_on_before_the_ramp(tmp_path):
    records = dc_records()
    cols = records["dc.dat"]
    cols["isink"] = np.where(cols["iset"] > 0, cols["isink"], 50e-6)
    assert_refused(run_post("dc", write_records(tmp_path, records)),
                   r"dead regulator \(the 2 us before the ramp.*not off")


@pytest.mark.parametrize("column", ["vout", "iref"])
def test_dc_refuses_dead_at_the_end(tmp_path, column):
    records = dc_records()
    cols = records["dc.dat"]
    cols[column] = np.where(cols["time"] > 135 * US, 0.0, cols[column])
    assert_refused(run_post("dc", write_records(tmp_path, records)), r"dead regulator \(last 2 us")


# dc: the error's side and the load regulation's sign (review finding L7)


@pytest.mark.parametrize("peak, dip, err", [
    (1.212, 1.190, 0.012),       # worst on the high side
    (1.206, 1.190, 0.010),       # worst on the low side
    (1.215, 1.194, 0.015),
])
def test_dc_error_worst_of_both_sides(tmp_path, peak, dip, err):
    records = dc_records(dip=dip, peak=peak)
    assert_figures(run_post("dc", write_records(tmp_path, records)), [
        ("vout_err_pct", err / 1.2 * 100, 1e-6), ("load_reg_mv_per_ma", 0.2, 1e-6), ("g1_min_v", 0.6, 1e-9)])


@pytest.mark.parametrize("v0, v20, reg", [
    (1.197, 1.201, 0.2),         # VOUT rising with load
    (1.201, 1.197, 0.2),
    (1.199, 1.205, 0.3),
    (1.2, 1.19, 0.5),
])
def test_dc_load_reg_is_a_magnitude(tmp_path, v0, v20, reg):
    records = dc_records(v0=v0, v20=v20)
    result = run_post("dc", write_records(tmp_path, records))
    assert result.returncode == 0, result.stderr
    assert dict(figures(result.stdout))["load_reg_mv_per_ma"] == pytest.approx(reg, abs=1e-6)


# iq: the supply current's sign (review finding L7)


@pytest.mark.parametrize("change", [lambda x: -x, lambda x: 0 * x, lambda x: x - 50e-6])
def test_iq_refuses_a_current_not_drawn(tmp_path, change):
    records = iq_records()
    records["iq.dat"]["idd"] = change(records["iq.dat"]["idd"])
    assert_refused(run_post("iq", write_records(tmp_path, records)), "not drawn from the supply")


def test_iq_takes_a_small_current(tmp_path):
    records = iq_records()
    records["iq.dat"]["idd"] = records["iq.dat"]["idd"] * 0.01
    assert_figures(run_post("iq", write_records(tmp_path, records)), [("iq_ua", 0.382, 1e-6), ("vref_off_ua", 0.02, 1e-9)])


# Supply ramps that never start at 0 V (review finding L7)


@pytest.mark.parametrize("vdd0", [0.9, 1.8, -0.1, 0.01])
def test_startup_refuses_a_ramp_not_from_0_v(tmp_path, vdd0):
    records = startup_records()
    cols = records["startup.dat"]
    cols["vdd"] = pwl(cols["time"], (0, vdd0), (2, vdd0), (12, 1.8), (40, 1.8))
    assert_refused(run_post("startup", write_records(tmp_path, records)), "the supply starts at")


def test_bias_start_refuses_a_ramp_not_from_0_v(tmp_path):
    records = bias_start_records()
    cols = records["bias_start.dat"]
    cols["vdd"] = np.full_like(cols["time"], 1.8)
    assert_refused(run_post("bias_start", write_records(tmp_path, records)), "the supply starts at 1.8 V")


# The light-load recovery: G1's return after the falling edge


@pytest.mark.parametrize("bench", ["step", "step0"])
@pytest.mark.parametrize("g1_back", [0.3, 0.85])
def test_step_g1_return_error(tmp_path, bench, g1_back):
    # at 0.3 us VOUT is 13 mV above its final 1.2 V, at 0.85 us 3.2 mV below
    records = step_records(g1_back=g1_back) if bench == "step" else step0_records(g1_back=g1_back)
    result = run_post(bench, write_records(tmp_path, records))
    assert_figures(result, step_figures(g1_back=g1_back))
    assert dict(figures(result.stdout))["g1_return_error_mv"] == pytest.approx(
        {0.3: 13.0, 0.85: 3.2}[g1_back], abs=1e-6)


def test_step_g1_return_reads_vdd(tmp_path):
    # VDD at 1.84 V: G1 is within 50 mV of it at 1.79 V, 40 ns after 1.75 V
    records = step_records(vdd=1.84)
    result = run_post("step", write_records(tmp_path, records))
    assert result.returncode == 0, result.stderr
    assert dict(figures(result.stdout))["g1_return_error_mv"] == pytest.approx(g1_return_error_mv(0.89), abs=1e-6)
    assert g1_return_error_mv(0.89) != pytest.approx(g1_return_error_mv(0.85), abs=1e-3)


@pytest.mark.parametrize("bench", ["step", "step0"])
def test_step_refuses_when_g1_never_returns(tmp_path, bench):
    # VDD at 1.9 V: G1 stops 100 mV short of it
    records = step_records(vdd=1.9) if bench == "step" else step0_records(vdd=1.9)
    assert_refused(run_post(bench, write_records(tmp_path, records)), "G1 never comes within 50 mV of VDD")


def test_step_g1_return_only_after_the_falling_edge(tmp_path):
    # G1 at VDD before the step and for a while in the 20 mA segment does not count
    records = step_records()
    cols = records["step.dat"]
    t = cols["time"]
    cols["g1"] = np.where((t > T_R * US) & (t < (T_F - 1) * US), 1.8, cols["g1"])
    result = run_post("step", write_records(tmp_path, records))
    assert dict(figures(result.stdout))["g1_return_error_mv"] == pytest.approx(3.2, abs=1e-6)


# The staircase of rising steps (rebound)


@pytest.mark.parametrize("rebounds, worst", [
    ((0.030, 0.045, 0.020, 0.010), 45.0),
    ((0.045, 0.030, 0.020, 0.010), 45.0),
    ((0.010, 0.020, 0.030, 0.065), 65.0),      # the last step, whose segment runs to the end
    ((0.080, 0.020, 0.030, 0.010), 80.0),
])
def test_rebound_worst_of_four_steps(tmp_path, rebounds, worst):
    result = run_post("rebound", write_records(tmp_path, rebound_records(rebounds)))
    assert_figures(result, [("rebound_mv", worst, 1e-6)])


def test_rebound_ignores_the_falling_edges(tmp_path):
    # 100 mV above 1.198 V after each fall, outside every 20 mA segment
    result = run_post("rebound", write_records(tmp_path, rebound_records(fall_peak=0.1)))
    assert_figures(result, [("rebound_mv", 45.0, 1e-6)])


def test_rebound_against_the_level_before_the_step(tmp_path):
    # VOUT 5 mV higher at 1 mA, back down before the 50 us step's peak: that
    # rebound, the worst, is 5 mV less
    records = rebound_records((0.010, 0.020, 0.030, 0.010))
    cols = records["rebound.dat"]
    t = cols["time"]
    cols["vout"] = cols["vout"] + pwl(t, (0, 0), (41, 0), (42, 0.005), (50, 0.005), (50.3, 0), (98, 0))
    assert_figures(run_post("rebound", write_records(tmp_path, records)), [("rebound_mv", 25.0, 1e-6)])


def test_rebound_refuses_an_unsettled_level(tmp_path):
    # 20 mV of ripple over the last 1 us at 5 mA
    records = rebound_records()
    cols = records["rebound.dat"]
    t = cols["time"]
    cols["vout"] = cols["vout"] + np.where((t > 69 * US) & (t < 70 * US), 0.02 * np.sin(2 * np.pi * t / (0.2 * US)), 0)
    assert_refused(run_post("rebound", write_records(tmp_path, records)), r"level 5 mA ending at 70 us: not settled")


@pytest.mark.parametrize("points, match", [
    (((0, 0), (98, 0)), "no edge from level 1"),                                # no step at all
    (((0, 0), (10, 0), (11, 20e-3), (18, 20e-3), (19, 1e-3), (98, 1e-3)), "level 3, 0.0001, not reached"),
    (((0, 0.1e-3), (98, 0.1e-3)), "level 1, 0, not reached"),
])
def test_rebound_refuses_another_staircase(tmp_path, points, match):
    records = rebound_records()
    cols = records["rebound.dat"]
    cols["iset"] = pwl(cols["time"], *points)
    cols["isink"] = np.where(cols["iset"] > 0, cols["iset"], 0.0)
    assert_refused(run_post("rebound", write_records(tmp_path, records)), match)


@pytest.mark.parametrize("factor", [0.5, 0.99])
def test_rebound_refuses_a_scaled_load(tmp_path, factor):
    records = rebound_records()
    cols = records["rebound.dat"]
    cols["iset"] = cols["iset"] * factor
    cols["isink"] = cols["isink"] * factor
    assert_refused(run_post("rebound", write_records(tmp_path, records)))


@pytest.mark.parametrize("column, change, t0, t1, match", [
    ("vout", set_to(1.1), 36, 39, r"dead regulator \(the 1 us before the edge at 38 us\): vout"),
    ("isink", scaled(0.97), 36, 39, r"dead regulator \(the 1 us before the edge at 38 us\): sink"),
    ("isink", set_to(50e-6), 0, 9.99, r"dead regulator \(the 1 us before the edge at 10 us\).*not off"),
    ("iref", set_to(1e-9), 90, 98, r"dead regulator \(the last 1 us of rebound.dat\): iref"),
])
def test_rebound_dead(tmp_path, column, change, t0, t1, match):
    records = rebound_records()
    cols = records["rebound.dat"]
    t = cols["time"]
    inside = (t >= t0 * US) & (t <= t1 * US)
    cols[column] = np.where(inside, change(cols[column]), cols[column])
    assert_refused(run_post("rebound", write_records(tmp_path, records)), match)


# The sourcing load (source)


@pytest.mark.parametrize("vouts", [(1.2010, 1.2040, 1.2075), (1.2075, 1.2040, 1.2010), (1.1700, 1.2300, 1.3000)])
def test_source_one_figure_a_level(tmp_path, vouts):
    # 1.17 and 1.30 V lie outside the row but inside the live band: printed
    result = run_post("source", write_records(tmp_path, source_records(vouts)))
    assert_figures(result, [("vout_v", v, 1e-9) for v in vouts])


@pytest.mark.parametrize("vouts", [(1.2, 1.2, 1.35), (1.05, 1.2, 1.2)])
def test_source_refuses_a_dead_output(tmp_path, vouts):
    assert_refused(run_post("source", write_records(tmp_path, source_records(vouts))), "dead regulator")


@pytest.mark.parametrize("change, match", [
    (lambda i: -i, "level 2, -2e-05, not reached"),                  # a sink in place of the source
    (lambda i: 2 * i, "not reached"),                                # 40 and 100 uA
    (lambda i: i * 1.002, "not reached"),                            # off each level by 0.2%
    (lambda i: i + 5e-9, r"wrong load \(the 2 us before the edge at 60 us\): iset 5e-06 mA"),
])
def test_source_refuses_another_load(tmp_path, change, match):
    records = source_records()
    cols = records["source.dat"]
    cols["iset"] = change(cols["iset"])
    cols["isink"] = np.where(cols["iset"] != 0, cols["iset"] * 1.01, 1e-12)
    assert_refused(run_post("source", write_records(tmp_path, records)), match)


@pytest.mark.parametrize("change, match", [
    (lambda i: i * 1.03, r"\(the 2 us before the edge at 150 us\): sink"),      # 3% off at 20 uA
    (lambda i: -i, r"\(the 2 us before the edge at 150 us\): sink"),            # of the wrong sign
])
def test_source_refuses_a_current_off_its_setting(tmp_path, change, match):
    records = source_records()
    cols = records["source.dat"]
    t = cols["time"]
    inside = (t > 100 * US) & (t < 150 * US)
    cols["isink"] = np.where(inside, change(cols["isink"]), cols["isink"])
    assert_refused(run_post("source", write_records(tmp_path, records)), "dead regulator " + match)


def test_source_refuses_a_source_on_at_0_a(tmp_path):
    records = source_records()
    cols = records["source.dat"]
    cols["isink"] = np.where(cols["iset"] == 0, -20e-6, cols["isink"])
    assert_refused(run_post("source", write_records(tmp_path, records)),
                   r"\(the 2 us before the edge at 60 us\).*not off")


def test_source_refuses_a_level_shorter_than_its_window(tmp_path):
    # 20 uA held for 0.5 us: its last 2 us hold the edges
    records = source_records()
    cols = records["source.dat"]
    t = cols["time"]
    cols["iset"] = pwl(t, (0, 0), (60, 0), (61, -20e-6), (61.5, -20e-6), (62.5, -50e-6), (240, -50e-6))
    cols["isink"] = cols["iset"] * 1.01
    assert_refused(run_post("source", write_records(tmp_path, records)), "wrong load")


# The loop bench at sourcing loads, and the row's load (SIGNOFF_ILOAD)


@pytest.mark.parametrize("iset", [-2e-6, -20e-6, -50e-6])
def test_loop_sourcing_load(tmp_path, iset):
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    T2, *_ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    result = run_post("loop", write_records(tmp_path, loop_records(T1, T2, iset=iset)), load=iset)
    assert_figures(result, loop_default_figures())


@pytest.mark.parametrize("isink, match", [
    (-20.6e-6, "sink"),          # 3% over
    (-19.4e-6, "sink"),          # 3% under
    (20e-6, "sink"),             # a sink, not a source
])
def test_loop_sourcing_load_off_its_setting(tmp_path, isink, match):
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    records = loop_records(T1, T1, iset=-20e-6)
    records["loop_op.dat"]["isink"] = [isink]
    assert_refused(run_post("loop", write_records(tmp_path, records), load=-20e-6), "dead regulator.*" + match)


@pytest.mark.parametrize("iset, load", [
    (20e-6, -20e-6),             # the sign slipped
    (-20.2e-6, -20e-6),          # 1% off
    (-10e-6, -20e-6),
    (10e-3, 0.0),
    (0.0, -2e-6),
    (10e-3, 20e-3),
])
def test_loop_refuses_a_load_not_the_row_s(tmp_path, iset, load):
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    records = loop_records(T1, T1, iset=iset, sink=iset != 0)
    assert_refused(run_post("loop", write_records(tmp_path, records), load=load), r"wrong load \(loop_op.dat\)")


def test_loop_takes_a_load_within_half_a_percent(tmp_path):
    T1, *_ = two_poles(LOOP_F, 1e4, 1e2, 1e6)
    T2, *_ = two_poles(LOOP_F, 3e3, 3e2, 2e6)
    records = loop_records(T1, T2, iset=-20.08e-6)
    assert_figures(run_post("loop", write_records(tmp_path, records), load=-20e-6), loop_default_figures())


@pytest.mark.parametrize("load, match", [("none", "no SIGNOFF_ILOAD"), ("2e-5x", "not a number"),
                                         ("nan", "not a number")])
def test_loop_needs_the_row_s_load(tmp_path, load, match):
    assert_refused(run_post("loop", write_records(tmp_path, loop_default()), load=load), match)


# dc: the supply current for the ground current's plot


@pytest.mark.parametrize("change", [lambda idd, isink: isink - 1e-6, lambda idd, isink: -idd])
def test_dc_refuses_a_supply_current_below_the_load(tmp_path, change):
    records = dc_records()
    cols = records["dc.dat"]
    cols["idd"] = change(cols["idd"], cols["isink"])
    assert_refused(run_post("dc", write_records(tmp_path, records)), "not drawn from the supply")


# brownout and dip: the lowest VOUT at 0 A once the supply falls


@pytest.mark.parametrize("lows, low", [
    ((1.02, 1.10, 1.15, 0.8), 1.02),
    ((1.15, 1.10, 1.02, 0.8), 1.02),
    ((1.15, 1.07, 1.12, 1.16), 1.07),
])
def test_dip_lowest_at_0_a(tmp_path, lows, low):
    # the loaded copy's dip (0.8 V) is not a 0 A record's
    result = run_post("dip", write_records(tmp_path, dip_records(lows=lows)))
    assert result.returncode == 0, result.stderr
    assert dict(figures(result.stdout))["vout_min_0a_v"] == pytest.approx(low, abs=1e-9)


@pytest.mark.parametrize("bench, name", [("brownout", "brownout_0ma.dat"), ("dip", "dip_09.dat")])
def test_low_after_fall_refuses_a_steady_supply(tmp_path, bench, name):
    records = BENCHES[bench][0]()
    records[name]["vdd"] = np.full_like(records[name]["time"], 1.6)
    assert_refused(run_post(bench, write_records(tmp_path, records)), f"supply of {name}: never falls")


def test_low_after_fall_from_the_fall_s_start(tmp_path):
    # VOUT 1.1 V from 6 to 7.9 us, before the supply falls at 8 us: not counted
    records = brownout_records()
    cols = records["brownout_0ma.dat"]
    t = cols["time"]
    cols["vout"] = np.where((t > 6 * US) & (t < 7.9 * US), 1.1, cols["vout"])
    result = run_post("brownout", write_records(tmp_path, records))
    assert dict(figures(result.stdout))["vout_min_0a_v"] == pytest.approx(1.05, abs=1e-9)


# Hand-made records in tests/cases (see its README)


CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("bench, case, load, expected", [
    ("step", "step_g1_return", None, {"g1_return_error_mv": 14.1666667, "t_dz_ns": 55.5555556}),
    ("rebound", "rebound_staircase", None, {"rebound_mv": 60.0}),
    ("brownout", "brownout_low", None, {"vout_min_0a_v": 1.12}),
    ("dip", "dip_low", None, {"vout_min_0a_v": 1.09}),
    ("loop", "loop_sourcing", "-2e-05", {"pm1_deg": 60.0, "pm2_deg": 50.0, "pm_deg": 50.0, "ugf_hz": 1000.0}),
])
def test_case_figures(bench, case, load, expected):
    result = run_post(bench, CASES / case, load=load)
    assert result.returncode == 0, result.stderr
    got = dict(figures(result.stdout))
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name


def test_case_source_levels():
    result = run_post("source", CASES / "source_levels")
    assert_figures(result, [("vout_v", 1.201, 1e-9), ("vout_v", 1.204, 1e-9), ("vout_v", 1.2075, 1e-9)])


@pytest.mark.parametrize("bench, case, load, match", [
    ("step0", "step0_g1_never_back", None, "G1 never comes within 50 mV of VDD after the falling edge at 30 us"),
    ("step0", "step0_no_vdd", None, "no column 'vdd'"),
    ("rebound", "rebound_unsettled", None, "level 1 mA ending at 70 us: not settled"),
    ("source", "source_as_sink", None, "level 2, -2e-05, not reached"),
    ("loop", "loop_sourcing_sink_sign", "-2e-05", "iset 0.02 mA, the row's load is -0.02 mA"),
])
def test_case_refused(bench, case, load, match):
    assert_refused(run_post(bench, CASES / case, load=load), match)
