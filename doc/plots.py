"""Datasheet plots of the Suivo LDO from runs at the typical corner.

Reads the records that `signoff sim signoff/ldo.toml BENCH --corner tt` leaves
under build/signoff/ldo.sim.BENCH/spec/BENCH/ (make plots runs those benches
first) and writes small PNGs to doc/img/. Each plot's title names the bench
and says what was simulated (the extracted core, the other cells as
schematics). Generated files: doc/img/*.png, by this script.

    python3 doc/plots.py
"""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "img"


def table(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        sys.exit(f"plots: {path} is missing: run make plots")
    with path.open() as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"plots: {path}: {len(names)} names but {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def run(bench: str, folder: str) -> Path:
    return RUNS / f"ldo.sim.{bench}" / "spec" / bench / folder


def save(fig, name: str) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)


def step_plot() -> None:
    d = table(run("step", "tt") / "step.dat")
    t = d["time"] * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    a.plot(t, d["vout"], lw=0.8)
    a.set_ylabel("VOUT (V)")
    a.set_ylim(0.95, 1.4)
    a.grid(alpha=0.3)
    b.plot(t, d["isink"] * 1e3, lw=0.8, label="load")
    b.plot(t, d["i_mp1"] * 1e3, lw=0.8, label="MP1")
    b.plot(t, d["i_mp2"] * 1e3, lw=0.8, label="MP2")
    b.set_ylabel("current (mA)")
    b.set_xlabel("time (us)")
    b.legend(fontsize=7)
    b.grid(alpha=0.3)
    a.set_xlim(18, 34)
    a.set_title("Load step 0.1-20-0.1 mA, 1 us edges (step bench, tt, extracted core)", fontsize=9)
    save(fig, "step_tt.png")


def loop_plot() -> None:
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    for folder, label in (("tt_iload_0", "0 mA"), ("tt_iload_0.001", "1 mA"), ("tt_iload_0.02", "20 mA")):
        d = table(run("loop", folder) / "loop.dat")
        f = d["frequency"]
        keep = f >= 10
        for k, style in ((1, "-"), (2, "--")):
            T = d[f"t{k}_re"] + 1j * d[f"t{k}_im"]
            ph = np.degrees(np.unwrap(np.angle(T)))
            line, = a.semilogx(f[keep], 20 * np.log10(np.abs(T[keep])), style, lw=0.8,
                               label=f"{label}, break {k}")
            b.semilogx(f[keep], ph[keep], style, lw=0.8, color=line.get_color())
    a.axhline(0, color="k", lw=0.5)
    b.axhline(-180, color="k", lw=0.5)
    a.set_ylabel("|T| (dB)")
    b.set_ylabel("phase (deg)")
    b.set_xlabel("frequency (Hz)")
    a.set_ylim(-60, 120)
    a.legend(fontsize=6, ncol=2)
    a.grid(alpha=0.3)
    b.grid(alpha=0.3)
    a.set_title("Loop gain at the VFB gate (break 1) and the Cc/divider wire (break 2)\n"
                "(loop bench, tt, extracted core)", fontsize=9)
    save(fig, "loop_tt.png")


def psrr_plot() -> None:
    d = table(run("psrr", "tt") / "psrr.dat")
    f = d["frequency"]
    h = (d["vout_re"] + 1j * d["vout_im"]) / (d["vdd_re"] + 1j * d["vdd_im"])
    fig, a = plt.subplots(figsize=(6, 3))
    a.semilogx(f, -20 * np.log10(np.abs(h)), lw=0.8)
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("PSRR (dB)")
    a.grid(alpha=0.3)
    a.set_title("Supply rejection at 20 mA (psrr bench, tt, extracted core)", fontsize=9)
    save(fig, "psrr_tt.png")


def startup_plot() -> None:
    d = table(run("startup", "tt") / "startup.dat")
    t = d["time"] * 1e6
    fig, a = plt.subplots(figsize=(6, 3))
    a.plot(t, d["vdd"], lw=0.8, label="VDD")
    a.plot(t, d["vout"], lw=0.8, label="VOUT")
    a.set_xlabel("time (us)")
    a.set_ylabel("V")
    a.legend(fontsize=7)
    a.grid(alpha=0.3)
    a.set_title("Start-up on a 10 us supply ramp, no load (startup bench, tt, extracted core)", fontsize=9)
    save(fig, "startup_tt.png")


def main() -> int:
    step_plot()
    loop_plot()
    psrr_plot()
    startup_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
