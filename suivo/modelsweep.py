"""The model's records too long for CI (`python3 -m suivo.modelsweep map|burst`)."""

from __future__ import annotations

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from suivo import measure as m
from suivo.data import DataError, read_sweep

ROOT = Path.cwd()
RUNS = ROOT / "build" / "signoff" / "ldo.sim.model" / "spec" / "model"
WORK = ROOT / "build" / "modelsweep"
CORNERS = {"tt": (1.8, 1.2), "ss_cold": (1.6, 1.08), "ss_hot": (1.6, 1.08), "ff_hot": (2.0, 1.32)}
LOADS = [0.0, 0.1e-3, 1e-3, 5e-3, 10e-3, 20e-3]
US = 1e-6
SEED = 20261224


class SweepError(RuntimeError):
    pass


# A corner without a card (the model bench's last passing run), a failed
# simulation or an unmeasurable record is printed as a failure, and the
# command exits 1 after the other corners have run.


def deck(corner: str, pwl: str, stop: float, out: str) -> str:
    vdd, ven = CORNERS[corner]
    run = RUNS / corner
    return f"""model sweep: {corner}
.include {run / 'header.spice'}
.include {run / 'card.inc'}
.include {ROOT / 'model' / 'ldo_model.spice'}
VDD  VDD 0 {vdd}
VREF VREFS 0 0.4
RREF VREFS VREF 10k
VEN  ENS 0 PWL(0 0 0.2u 0 0.21u {ven})
REN  ENS EN 1k
CEN  EN 0 1p
Xdut VDD 0 VREF EN VOUT ldo_model
.param offstate=0
.include {ROOT / 'benches' / 'common.inc'}
ISET  0 NSET PWL({pwl})
VSET  NSET NG 0
VISNK VOUT NSK 0
XSINK NSK NG bench_sink
.save v(vout) i(vset)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {stop:g}
let vout = v(vout)
let iset = i(vset)
wrdata {out} vout iset
.endc
.end
"""


def simulate(corner: str, name: str, pwl: str, stop: float) -> tuple[np.ndarray, np.ndarray]:
    if not (RUNS / corner / "card.inc").is_file():
        raise SweepError(f"no card for {corner}: run signoff sim signoff/ldo.toml model")
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck(corner, pwl, stop, f"{name}.dat"))
    with (folder / f"{name}.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(RUNS.parent.parent / "spice")},
                              timeout=1800)
    if done.returncode != 0:
        raise SweepError(f"{corner} {name}: ngspice exited {done.returncode}")
    data = read_sweep(folder / f"{name}.dat", "time", stop=stop)
    return data.col("time"), data.col("vout")


def check_alive(t: np.ndarray, v: np.ndarray, t0: float, where: str) -> float:
    v_pre = m.window_mean(t, v, t0 - US, t0)
    if abs(v_pre - m.VOUT_NOM) > m.VOUT_TOL * m.VOUT_NOM:
        raise m.Undecidable(f"VOUT {v_pre:.4f} V before {where}")
    return v_pre


def step_map(corner: str) -> list[str]:
    rows = []
    for a in LOADS:
        for b in LOADS:
            if a == b:
                continue
            pwl = f"0 {a:g} 20u {a:g} 21u {b:g} 30u {b:g} 31u {a:g}"
            t, v = simulate(corner, "map", pwl, 40 * US)
            figures = []
            for t0, t1 in ((20 * US, 30 * US), (30 * US, 40 * US)):
                v_pre = check_alive(t, v, t0, f"the edge at {t0 / US:g} us")
                drop, rise = m.excursions(t, v, t0, t1, v_pre)
                settle, _ = m.settle_time(t, v, t0, t1, US, 12e-3)
                figures += [drop * 1e3, rise * 1e3, settle / US]
            rows.append(f"{corner:8s} {a * 1e3:6.1f} {b * 1e3:6.1f}  " + "  ".join(
                f"{x:7.1f} {y:7.1f} {z:6.3f}" for x, y, z in (figures[:3], figures[3:])))
    return rows


def burst_pwl(rng: np.random.Generator, start: float, stop: float) -> tuple[str, list[float]]:
    points, edges = [(0.0, 0.0), (start, 0.0)], []
    t, level = start, 0.0
    while True:
        edge = rng.uniform(0.2, 1.0) * US
        dwell = rng.uniform(1.0, 10.0) * US
        if t + edge + dwell > stop - 2 * US:
            break
        new = float(rng.choice(LOADS))
        edges.append(t)
        points += [(t + edge, new), (t + edge + dwell, new)]
        t, level = t + edge + dwell, new
    return " ".join(f"{a:.9g} {b:g}" for a, b in points), edges


def burst(corner: str) -> list[str]:
    rng = np.random.default_rng(SEED)
    stop = 200 * US
    pwl, edges = burst_pwl(rng, 20 * US, stop)
    t, v = simulate(corner, "burst", pwl, stop)
    worst_drop = worst_rise = 0.0
    for k, t0 in enumerate(edges):
        t1 = edges[k + 1] if k + 1 < len(edges) else stop
        v_pre = check_alive(t, v, t0, f"the edge at {t0 / US:.4g} us")
        drop, rise = m.excursions(t, v, t0, t1, v_pre)
        worst_drop, worst_rise = max(worst_drop, drop), max(worst_rise, rise)
    after = t >= edges[0]
    return [f"{corner:8s} {len(edges):5d} {worst_drop * 1e3:8.1f} {worst_rise * 1e3:8.1f} "
            f"{float(np.min(v[after])):8.4f} {float(np.max(v[after])):8.4f}"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m suivo.modelsweep")
    parser.add_argument("record", choices=["map", "burst"])
    args = parser.parse_args(argv)
    if args.record == "map":
        print("# make model-map: the model's load steps, 1 us edges, from each start load to each end load")
        print("# and back; per edge undershoot_mv overshoot_mv settle_us (to +-12 mV from the edge's start)")
        print("# corner   from_ma to_ma   out: under over settle   back: under over settle")
    else:
        print(f"# make model-burst: the model under a 200 us burst of load steps (seed {SEED}),")
        print("# levels 0-20 mA, 0.2-1 us edges, 1-10 us dwell")
        print("# corner   edges under_mv  over_mv  vout_min vout_max")
    failed = 0
    for corner in CORNERS:
        try:
            for row in (step_map if args.record == "map" else burst)(corner):
                print(row, flush=True)
        except (SweepError, DataError, m.Undecidable, subprocess.TimeoutExpired) as err:
            print(f"{corner:8s} FAILED: {err}", flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
