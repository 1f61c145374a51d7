"""Datasheet plots of the Suivo LDO from runs at the typical corner.

Reads the records that `signoff sim signoff/ldo.toml BENCH --corner tt` leaves
under build/signoff/ldo.sim.BENCH/spec/BENCH/ (make plots runs those benches
first, loop at three loads and iq at five temperatures) and writes small PNGs
to doc/img/. Each plot's title names the bench and says what was simulated
(the extracted core, the other cells as schematics). Generated files:
doc/img/*.png, by this script.

    python3 doc/plots.py
"""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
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


def sweep(bench: str, key: str) -> dict[float, Path]:
    """Run folders of a tt run with --at KEY=..., by value (tt_iload_0.0 for 0)."""
    prefix = f"tt_{key}_"
    found = {float(d.name[len(prefix):]): d for d in run(bench, "").glob(prefix + "*") if d.is_dir()}
    if not found:
        sys.exit(f"plots: no {prefix}* runs under {run(bench, '')}: run make plots")
    return found


def printed(folder: Path, name: str) -> float:
    """A figure that the bench's post script printed as "name = number" in post.log."""
    log = folder / "post.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            key, _, value = line.partition("=")
            if key.strip() == name:
                return float(value)
    sys.exit(f"plots: {log} holds no {name}: run make plots")


def title(ax, what: str, bench: str) -> None:
    ax.set_title(f"{what}\n({bench} bench, tt, core extracted, other cells schematic)", fontsize=9)


def save(fig, name: str) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(OUT / name, dpi=90)
    plt.close(fig)


def step_plot(bench: str, low: str, name: str) -> None:
    d = table(run(bench, "tt") / "step.dat")
    under = printed(run(bench, "tt"), "undershoot_mv")
    over = printed(run(bench, "tt"), "overshoot_mv")
    t = d["time"] * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    a.plot(t, d["vout"], lw=0.8)
    a.set_ylabel("VOUT (V)")
    a.set_ylim(0.95, 1.4)
    a.grid(alpha=0.3)
    a.text(0.99, 0.95, f"undershoot {under:.0f} mV, overshoot {over:.0f} mV", transform=a.transAxes,
           ha="right", va="top", fontsize=7)
    b.plot(t, d["isink"] * 1e3, lw=0.8, label="load")
    b.plot(t, d["i_mp1"] * 1e3, lw=0.8, label="MP1")
    b.plot(t, d["i_mp2"] * 1e3, lw=0.8, label="MP2")
    b.set_ylabel("current (mA)")
    b.set_xlabel("time (us)")
    b.legend(fontsize=7)
    b.grid(alpha=0.3)
    a.set_xlim(18, 34)
    title(a, f"Load step {low}-20-{low} mA, 1 us edges", bench)
    save(fig, name)


def loop_plot() -> None:
    runs = sweep("loop", "iload")
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.6))
    handles = []
    for iload, label, color in ((0.0, "0 mA", "C0"), (1e-3, "1 mA", "C1"), (20e-3, "20 mA", "C2")):
        if iload not in runs:
            sys.exit(f"plots: no loop run at iload={iload}: run make plots")
        d = table(runs[iload] / "loop.dat")
        f = d["frequency"]
        keep = f >= 10
        for k, style in ((1, "-"), (2, "--")):
            T = d[f"t{k}_re"] + 1j * d[f"t{k}_im"]
            ph = np.degrees(np.unwrap(np.angle(T)))
            a.semilogx(f[keep], 20 * np.log10(np.abs(T[keep])), style, lw=0.8, color=color)
            b.semilogx(f[keep], ph[keep], style, lw=0.8, color=color)
        handles.append(Line2D([], [], color=color, lw=0.8, label=label))
    a.axhline(0, color="k", lw=0.5)
    b.axhline(-180, color="k", lw=0.5)
    a.set_ylabel("|T| (dB)")
    b.set_ylabel("phase (deg)")
    b.set_xlabel("frequency (Hz)")
    a.set_ylim(-60, 120)
    b.set_ylim(-360, 20)
    for k, style in ((1, "-"), (2, "--")):
        handles.append(Line2D([], [], color="k", lw=0.8, ls=style, label=f"break {k}"))
    b.legend(handles=handles, fontsize=7, ncol=2, loc="lower left")
    a.grid(alpha=0.3)
    b.grid(alpha=0.3)
    title(a, "Loop gain broken at the VFB gate (1) and the Cc/divider wire (2)", "loop")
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
    title(a, "Supply rejection at 20 mA, VDD 1.8 V", "psrr")
    save(fig, "psrr_tt.png")


def startup_plot() -> None:
    d = table(run("startup", "tt") / "startup.dat")
    t = d["time"] * 1e6
    fig, a = plt.subplots(figsize=(6, 3))
    a.plot(t, d["vdd"], lw=0.8, label="VDD")
    a.plot(t, d["vout"], lw=0.8, label="VOUT")
    a.set_xlabel("time (us)")
    a.set_ylabel("voltage (V)")
    a.legend(fontsize=7)
    a.grid(alpha=0.3)
    title(a, "Start-up on a 10 us supply ramp, no load", "startup")
    save(fig, "startup_tt.png")


def iq_plot() -> None:
    runs = sweep("iq", "temp")
    temps = sorted(runs)
    iq = [printed(runs[t], "iq_ua") for t in temps]
    fig, a = plt.subplots(figsize=(6, 2.8))
    a.plot(temps, iq, "o-", lw=0.8, ms=4)
    for t, i in zip(temps, iq):
        a.annotate(f"{i:.1f}", (t, i), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    a.set_xlabel("temperature (°C)")
    a.set_ylabel("Iq (uA)")
    a.set_ylim(0.9 * min(iq), 1.1 * max(iq))
    a.grid(alpha=0.3)
    title(a, "Quiescent supply current, enabled, no load, VDD 1.8 V", "iq")
    save(fig, "iq_tt.png")


def model_plot() -> None:
    folder = RUNS / "ldo.sim.model" / "spec" / "model" / "tt"
    tr = table(folder / "tr_step.dat")
    mod = table(folder / "model_step.dat")
    log = folder / "command.log"
    if not log.is_file():
        sys.exit(f"plots: {log} is missing: run make plots")
    figures = dict(line.split(" = ") for line in log.read_text().splitlines() if " = " in line)
    if "undershoot_err_mv" not in figures:
        sys.exit(f"plots: {log} holds no undershoot_err_mv: run make plots")
    fig, axes = plt.subplots(1, 2, sharey=True, figsize=(6, 2.8))
    for a, (t0, t1) in zip(axes, ((19.9, 21.0), (30.8, 32.0))):
        for d, label in ((tr, "transistors"), (mod, "model")):
            t = d["time"] * 1e6
            keep = (t >= t0) & (t <= t1)
            a.plot(t[keep], d["vout"][keep], lw=0.8, label=label)
        a.set_xlabel("time (us)")
        a.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend(fontsize=7)
    axes[0].text(0.03, 0.05, f"undershoot difference {float(figures['undershoot_err_mv']):.1f} mV",
                 transform=axes[0].transAxes, fontsize=7)
    fig.suptitle("Load step 0.1-20-0.1 mA, model against transistors\n"
                 "(model bench, tt, core extracted, other cells schematic)", fontsize=9)
    save(fig, "model_step_tt.png")


def main() -> int:
    step_plot("step", "0.1", "step_tt.png")
    step_plot("step0", "0", "step0_tt.png")
    loop_plot()
    psrr_plot()
    startup_plot()
    iq_plot()
    model_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
