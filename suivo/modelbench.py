"""The model bench, a command bench of signoff (`python3 -m suivo.modelbench`)."""

from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from suivo import extract as ex
from suivo import measure as m
from suivo.data import DataError, read_sweep, read_table
from suivo.post import STEP_LOW, US, Dead, WrongLoad, step_figures

ROOT = Path.cwd()
NGSPICE_TIMEOUT = 1800   # s, one deck
STEP_STOP = 40e-6
LOOP_LOADS = [0, 1e-5, 1e-4, 3e-4, 1e-3, 2e-3, 5e-3, 1e-2, 2e-2]
FSTOP = 1e9


class BenchError(RuntimeError):
    """A simulation of the bench failed."""


# RUNNING NGSPICE


# With the sink's integrator and enable latch some fixtures find no
# operating point (gmin and source stepping fail, and so does the transient
# op from them); those are run again with a plain transient op of 20 us.
# Not for every fixture: the same line breaks MP2's sweep at tt (singular
# matrix at MP1's source).
OP_FAILED = ("operating point could not be simulated", "transient op failed")
FIXTURE_OP = "optran 0 0 0 100n 20u 0\n"


def ngspice(folder: Path, name: str, text: str) -> None:
    try:
        ngspice_many(folder, {name: text})
    except BenchError:
        log = (folder / f"{name}.log").read_text(errors="replace").lower()
        if not any(k in log for k in OP_FAILED) or FIXTURE_OP in text:
            raise
        ngspice_many(folder, {name: text.replace(CONTROL_HEAD, CONTROL_HEAD + FIXTURE_OP, 1)})


def ngspice_many(folder: Path, decks: dict[str, str]) -> None:
    """Runs the decks side by side and checks each log."""
    runs = {}
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        out = (folder / f"{name}.log").open("w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT), out)
    failed = None
    for name, (proc, out) in runs.items():
        try:
            proc.wait(timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            failed = failed or f"{name}.sp ran past {NGSPICE_TIMEOUT} s"
        out.close()
        if failed is None:
            failed = log_fault(folder, name, proc.returncode)
    if failed:
        raise BenchError(failed)


def log_fault(folder: Path, name: str, returncode: int) -> str | None:
    if returncode != 0:
        return f"{name}.sp: ngspice exited {returncode} (see {name}.log)"
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low \
                or "no convergence" in low or "simulation(s) aborted" in low:
            return f"{name}.sp: {line.strip()}"
    return None


def include_cells(corner: dict) -> str:
    return (f".include {corner['header']}\n.include {corner['netlist']}\n"
            f".include {ROOT / 'ip' / 'ldo.spice'}\n")


def include_model(folder: Path, corner: dict) -> str:
    return (f".include {corner['header']}\n.include {folder / 'params.inc'}\n"
            f".include {ROOT / 'model' / 'ldo_model.spice'}\n")


CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# THE LOAD STEPS


def step0_stimulus(folder: Path) -> Path:
    """The step0 deck's sources and sink (its element lines, less the
    regulator) as an include in the run folder, so that the model bench
    runs that bench's stimulus as the step bench's comes from step_load.inc."""
    lines, keep, control = [], False, False
    for raw in (ROOT / "benches" / "step0.sp").read_text().splitlines()[1:]:
        low = raw.strip().lower()
        if low.startswith(".control"):
            control = True
        if control:
            control = not low.startswith(".endc")
            continue
        if low.startswith("+"):
            if keep:
                lines.append(raw)
            continue
        keep = bool(low) and low[0].isalpha() and low.split()[0] != "xdut"
        if keep:
            lines.append(raw)
    names = {line.split()[0].lower() for line in lines if not line.startswith("+")}
    for need in ("vdd", "iset", "xsink"):
        if need not in names:
            raise BenchError(f"benches/step0.sp holds no {need.upper()}")
    path = folder / "step0_load.inc"
    path.write_text("* The step0 deck's stimulus, taken from benches/step0.sp by the model bench\n"
                    + "\n".join(lines) + "\n")
    return path


def pass_devices(netlist: str) -> list[str]:
    """The instance names of MP1's devices, the PMOS of ldo_pass."""
    names, inside = [], False
    for raw in netlist.splitlines():
        low = raw.split(";")[0].strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "ldo_pass"
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x") and "sg13_hv_pmos" in low.split():
            names.append(low.split()[0])
    if not names:
        raise BenchError("ldo_pass in the netlist holds no sg13_hv_pmos")
    return names


def mp1_probes(corner: dict, path: str) -> list[str]:
    return [f"@n.{path}.{name}.nsg13_hv_pmos[ids]" for name in pass_devices(Path(corner["netlist"]).read_text())]


def step_deck(folder: Path, corner: dict, dut: str, stimulus: Path, out: str) -> str:
    stim = (f".include {stimulus}\n.param offstate={1 if dut == 'transistors' else 0}\n"
            f".include {ROOT / 'benches' / 'common.inc'}\n")
    if dut == "transistors":
        top = include_cells(corner) + "Xdut VDD 0 VREF EN VOUT ldo\n"
        probes = {"g1": "v(xdut.xl.g1)", "v1": "v(xdut.xl.xcore.v1)", "vm": "v(xdut.xl.xcore.vm)",
                  "vcb": "v(xdut.xl.xcore.vcb)", "vfb": "v(xdut.vfb)", "vreff": "v(xdut.xl.vreff)",
                  "iref": "@n.xdut.xl.xbias.xmr.nsg13_hv_nmos[ids]"}
        mp1 = mp1_probes(corner, "xdut.xl.xpass")
    else:
        top = include_model(folder, corner) + "Xdut VDD 0 VREF EN VOUT ldo_model\n"
        probes = {"g1": "v(n.xdut.nldo#g1)", "v1": "v(n.xdut.nldo#v1)"}
        mp1 = []
    saves = ["v(vout)", "i(vset)", "i(visnk)", "i(vdd)"] + [p for p in probes.values()] + mp1
    lines = [f"model bench: {dut}, load step", top, stim]
    lines += [f".save {s}" for s in saves]
    # The transistors at steps of at most 10 ns, not the step bench's 2 ns:
    # their run takes a third of the time and their undershoot and overshoot
    # move by under 0.5 mV (tt). The model keeps 2 ns, at which its own
    # figures have settled.
    lines.append(CONTROL_HEAD + f"tran 2n {STEP_STOP:g}" + (" 0 10n" if dut == "transistors" else ""))
    lines += ["let vout = v(vout)", "let iset = i(vset)", "let isink = i(visnk)", "let idd = -i(vdd)"]
    lines += [f"let {k} = {v}" for k, v in probes.items()]
    names = ["vout", "iset", "isink", "idd"] + list(probes)
    if mp1:
        lines.append(f"let i_mp1 = {' + '.join(mp1)}")
        lines.append("let i_mp2 = idd - i_mp1")
        names += ["i_mp1", "i_mp2"]
    lines.append(f"wrdata {out} {' '.join(names)}\n.endc\n.end\n")
    return "\n".join(lines)


# BLOCK SIMULATIONS: the regulator with inner nodes held

FIXTURE = """VDD  VDD 0 {vdd}
VREF VREFS 0 {vref}
RREF VREFS VREF 10k
VEN  EN 0 {ven}
Xdut VDD 0 VREF EN VOUT VSNO VSNS VFBD VFBG ldo_open
VOUTF VOUT 0 {vout}
VSN  VSNO VSNS 0
VFBF VFBG 0 {vfb}
"""

NODES = {"v1": "xdut.xcore.v1", "g1": "xdut.g1", "vm": "xdut.xcore.vm", "vcb": "xdut.xcore.vcb"}


def sink_nodes(netlist: str) -> dict[str, str]:
    """The paths of ldo_sink's SI, SX and enable latch (EQ, EQB) in the
    fixture, in the extracted core (nets xsink_si ...) or in the schematic
    (XSINK's si ...)."""
    tokens, inside = set(), False
    for raw in netlist.splitlines():
        low = raw.split(";")[0].split("$")[0].strip().lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "ldo_core"
        elif low.startswith(".ends"):
            inside = False
        elif inside:
            tokens.update(low.split())
    names = ("si", "sx", "eq", "eqb")
    if {f"xsink_{n}" for n in names} <= tokens:
        return {n: f"xdut.xcore.xsink_{n}" for n in names}
    if "xsink" in tokens and "ldo_sink" in tokens:
        return {n: f"xdut.xcore.xsink.{n}" for n in names}
    raise BenchError("ldo_core in the netlist holds neither the nets xsink_si, _sx, _eq and _eqb nor an XSINK")


def fixture(corner: dict, op: dict, title: str, held: dict[str, str], control: str,
            saves: list[str] | None = None, sinks: bool = False, shunt: bool = False) -> str:
    """A deck of the regulator with VOUT and VFB at the op and the nodes in
    ``held`` (name -> source value, as SPICE text) held by voltage sources
    V<NAME>. Both sinks are held off (SI and SX at 0 V) unless ``sinks``;
    ``shunt`` for DC sweeps."""
    paths = dict(NODES, **sink_nodes(Path(corner["netlist"]).read_text()))
    text = [f"model bench: {title}", include_cells(corner),
            FIXTURE.format(vout=op["vout"], vfb=op["vfb"], **corner["params"])]
    # The sink's enable latch held set, as in a regulating part: the DC op
    # can land on its metastable point (EQ and EQB at 0.86 V at ff_hot,
    # where a .nodeset does not move it), which keeps both sinks off. The
    # sinks are held off unless measured: free, they cost a DC sweep at
    # ss_cold two thirds of its time.
    held = {"eq": f"{corner['vdd']:.6g}", "eqb": 0, **({} if sinks else {"si": 0, "sx": 0}), **held}
    for name, value in held.items():
        text.append(f"V{name.upper()} {paths[name]} 0 {value}")
    start = [f"v({n})={v:.6g}" for n, v in corner.get("nodeset", {}).items()
             if n not in {paths[k] for k in held} | FIXTURE_NETS]
    if start:
        text.append(".nodeset " + "\n+ ".join(" ".join(start[k:k + 6]) for k in range(0, len(start), 6)))
    # DC sweeps: 1 TOhm from every node to ground. Without it nodes left
    # floating in DC (the sink latch's comparator, for one) sent the sweeps
    # at ss_cold into gmin and source stepping again and again (M19's
    # fixture 52 s, with it 10 s); the fits do not move. Not in the ramps
    # and AC runs: there it also frees the soft start, which the op leaves
    # part way at ss_cold (VREFF 0.394 V), and c1 and go1 move.
    if shunt:
        text.append(".option rshunt=1e12")
    if saves:
        text.append(".save all " + " ".join(saves))
    text.append(CONTROL_HEAD + control + "\n.endc\n.end\n")
    return "\n".join(text)


FIXTURE_NETS = {"vdd", "vrefs", "vref", "en", "vout", "vsno", "vsns", "vfbg"}


def starting_point(folder: Path, corner: dict, op: dict) -> None:
    """Every node of a fixture with V1 and G1 at the op, as the starting
    point (.nodeset) of later fixtures. At ss_cold an op without one takes
    9 s (plain Newton, gmin and source stepping all fail before the
    transient op), with one under 2 s; DC sweeps do not use it."""
    ngspice(folder, "fixture_op", fixture(corner, op, "starting point", {"v1": op["v1"], "g1": op["g1"]},
                                          "op\nset filetype=ascii\nwrite op.raw"))
    lines = (folder / "op.raw").read_text().splitlines()
    try:
        names = [line.split() for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (ValueError, IndexError):
        raise BenchError("op.raw of fixture_op is garbled") from None
    if len(names) != len(values):
        raise BenchError("op.raw of fixture_op holds fewer values than variables")
    corner["nodeset"] = {n[1][2:-1]: v for n, v in zip(names, values)
                         if n[2] == "voltage" and n[1].startswith("v(") and "#" not in n[1]}


def phase1(folder: Path, corner: dict, op: dict) -> None:
    vdd = corner["vdd"]
    vouts = [op["vout"], op["vout"] - 0.2, op["vout"] + 0.1]
    sweeps = []
    for k, v in enumerate(vouts):
        if k:
            sweeps.append(f"alter voutf dc={v:.6g}")
        sweeps.append("dc VSWEEP")
        sweeps.append(f"let i_pass = i(voutf) + i(vsn)\nlet i_div = i(vsn)\nlet ratio = v(vfbd) / v(vsns)\n"
                      f"let vsweep = v(SWEPT)\nwrdata NAME_{k}.dat vsweep i_pass i_div ratio")
    body = "\n".join(sweeps)

    # MP2 with MP1 off; past a few uA the sinks pull VOUT's current negative
    # (the MP2 fit stops there, and a finer sweep takes the sinks)
    ngspice(folder, "fixture_mp2", fixture(corner, op, "MP2 against V1", {"v1": vdd, "g1": vdd},
            body.replace("VSWEEP", f"vv1 0.2 {vdd} 5m").replace("SWEPT", NODES["v1"]).replace("NAME", "mp2"),
            sinks=True, shunt=True))

    # MP1 from its own devices
    mp1 = mp1_probes(corner, "xdut.xpass")
    ngspice(folder, "fixture_mp1", fixture(corner, op, "MP1 against G1", {"v1": vdd, "g1": vdd},
            body.replace("VSWEEP", f"vg1 0 {vdd} 5m").replace("SWEPT", NODES["g1"]).replace("NAME", "mp1")
            .replace("let i_pass = i(voutf) + i(vsn)", f"let i_pass = {' + '.join(mp1)}"), saves=mp1, shunt=True))

    # M19 against VM in saturation, then its knee against G1 at VM's op
    ngspice(folder, "fixture_m19", fixture(corner, op, "M19 against VM and G1",
            {"v1": vdd, "g1": 0.5, "vm": vdd},
            f"dc vvm {vdd - 1.2:.6g} {vdd} 5m\nlet vm = v({NODES['vm']})\nlet i19 = i(vg1)\n"
            f"wrdata m19_vm.dat vm i19\nalter vvm dc={op['vm']:.6g}\n"
            f"dc vg1 0 {vdd} 5m\nlet g1 = v({NODES['g1']})\nlet i19 = i(vg1)\nwrdata m19_g1.dat g1 i19", shunt=True))

    # M17 against VM with M15 cut off (VCB held high)
    ngspice(folder, "fixture_m17", fixture(corner, op, "M17 against VM",
            {"v1": vdd - 0.6, "g1": vdd, "vm": vdd, "vcb": vdd - 0.1},
            f"dc vvm {vdd - 1.2:.6g} {vdd} 5m\nlet vm = v({NODES['vm']})\nlet i17 = i(vv1)\n"
            "wrdata m17_vm.dat vm i17", shunt=True))

    # pull-down against G1 and against V1, M19 off
    g_pd = vdd / 2
    ngspice(folder, "fixture_pd", fixture(corner, op, "pull-down against G1 and V1",
            {"v1": op["v1"] - 0.2, "g1": g_pd, "vm": vdd},
            f"dc vg1 0 {vdd} 5m\nlet g1 = v({NODES['g1']})\nlet i21 = -i(vg1)\nwrdata pd_g1.dat g1 i21\n"
            f"alter vv1 dc={op['v1']:.6g}\n"
            f"dc vv1 0.2 {vdd} 5m\nlet v1 = v({NODES['v1']})\nlet i21 = -i(vg1)\nwrdata pd_v1.dat v1 i21", shunt=True))

    # node capacitances by a fast and a slow ramp over each node's range in the step
    def ramp(a: float, b: float) -> str:
        return (f"PWL(0 {a:.6g} 1u {a:.6g} 1.5u {b:.6g} 2u {b:.6g} 4u {a:.6g} 5u {a:.6g} "
                f"10u {b:.6g} 11u {b:.6g})")
    ramp_control = ("tran 10n 11u\nlet vnode = v(NODE)\nlet inode = -i(SRC)\n"
                    "wrdata NAME.dat vnode inode")
    ngspice(folder, "fixture_cg1", fixture(corner, op, "G1's capacitance",
            {"v1": op["v1"], "g1": ramp(op["g1"], op["g1_heavy"]), "vm": op["vm"]},
            ramp_control.replace("NODE", NODES["g1"]).replace("SRC", "vg1").replace("NAME", "cg1")))
    ngspice(folder, "fixture_c1", fixture(corner, op, "V1's capacitance",
            {"v1": ramp(op["v1"], op["v1_low"]), "g1": op["g1"]},
            ramp_control.replace("NODE", NODES["v1"]).replace("SRC", "vv1").replace("NAME", "c1")))

    # AC admittances at the 0.1 mA op: V1 with the cascode free, then each
    # held node alone
    ac = "ac dec 10 10 1e8"
    ngspice(folder, "fixture_y1", fixture(corner, op, "V1's admittance",
            {"v1": f"{op['v1']:.6g} ac 1", "g1": op["g1"]},
            f"{ac}\nlet y_re = -real(i(vv1))\nlet y_im = -imag(i(vv1))\nwrdata y_v1.dat y_re y_im"))
    held = {"v1": op["v1"], "g1": op["g1"], "vm": f"{op['vm']:.6g} ac 0", "vcb": f"{op['vcb']:.6g} ac 0"}
    runs = []
    for name, src in (("vm", "vvm"), ("vcb", "vvcb"), ("vfb", "vfbf"), ("vout", "voutf")):
        if runs:
            runs.append(f"alter @{prev}[acmag]=0")
        runs.append(f"alter @{src}[acmag]=1\n{ac}\nlet y_re = -real(i({src}))\nlet y_im = -imag(i({src}))\n"
                    f"wrdata y_{name}.dat y_re y_im")
        prev = src
    # between nodes: the current that G1 or V1 drives into a held node
    for name, src, into in (("g1_vout", "vg1", "voutf"), ("v1_vout", "vv1", "voutf"), ("g1_vm", "vg1", "vvm")):
        runs.append(f"alter @{prev}[acmag]=0\nalter @{src}[acmag]=1\n{ac}\nlet y_re = real(i({into}))\n"
                    f"let y_im = imag(i({into}))\nwrdata y_{name}.dat y_re y_im")
        prev = src
    ngspice(folder, "fixture_y", fixture(corner, op, "admittances of VM, VCB, VFB and VOUT", held, "\n".join(runs)))


def phase2(folder: Path, corner: dict, op: dict, v1_points: list[float]) -> None:
    vdd = corner["vdd"]
    runs = []
    for k, v1 in enumerate(v1_points):
        runs.append(f"alter vv1 dc={v1:.6g}\ndc vfbf {op['vfb'] - 0.25:.6g} {op['vfb'] + 0.25:.6g} 0.5m\n"
                    f"let vfb = v(vfbg)\nlet iout = i(vv1)\nwrdata ea_{k}.dat vfb iout")
    ngspice(folder, "fixture_ea", fixture(corner, op, "EA output current against VFB",
            {"v1": op["v1"], "g1": op["g1"]}, "\n".join(runs), shunt=True))
    ngspice(folder, "fixture_cas", fixture(corner, op, "cascode M15 against VCB",
            {"v1": op["v1"], "g1": op["g1"], "vcb": op["vcb"]},
            f"dc vvcb {max(op['vcb'] - 0.25, 0.02):.6g} {vdd - 0.05:.6g} 2m\nlet vcb = v({NODES['vcb']})\n"
            "let isrc = i(vvcb)\nwrdata cas.dat vcb isrc", shunt=True))


# PASSIVES from the netlist that signoff simulates

ROLES = {("cap_cmim", frozenset({"voutc", "vcb"})): "cc",
         ("cap_cmim", frozenset({"g1", "vm"})): "cq",
         ("cap_cmim", frozenset({"g1", "vcb"})): "cn",
         ("cap_cmim", frozenset({"g1", "ncm"})): "cm",
         ("rppd", frozenset({"ncm", "vout"})): "rm"}


def core_passives(netlist: str) -> dict[str, str]:
    """The instance line (model and sizes) of Cc, Cq, Cn, Cm and Rm in
    ldo_core, by the nets that they join."""
    found: dict[str, list[str]] = {}
    inside = False
    for raw in netlist.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "ldo_core"
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not low.startswith("x"):
            continue
        tokens = low.split()
        for (model, nets), role in ROLES.items():
            if model in tokens:
                at = tokens.index(model)
                if frozenset(tokens[1:3]) == nets:
                    sizes = " ".join(t for t in tokens[at + 1:] if "=" in t)
                    found.setdefault(role, []).append(f"{model} {sizes}")
    for role in ("cc", "cq", "cn", "cm", "rm"):
        if len(found.get(role, [])) != 1:
            raise BenchError(f"ldo_core in the netlist holds {len(found.get(role, []))} devices for {role}")
    return {role: found[role][0] for role in found}


def passives(folder: Path, corner: dict, devices: dict[str, str]) -> dict[str, float]:
    lines = ["model bench: compensation parts alone", f".include {corner['header']}"]
    for role in ("cc", "cq", "cn", "cm"):
        lines.append(f"V{role} N{role} 0 dc 0 ac 1\nX{role} N{role} 0 {devices[role]}")
    model, sizes = devices["rm"].split(" ", 1)
    lines.append(f"Vrm Nrm 0 dc 1\nXrm Nrm 0 0 {model} {sizes}")
    lines.append(CONTROL_HEAD + "op\nlet rm = -1 / i(vrm)\nwrdata rm.dat rm\nac lin 1 1e6 1e6\n"
                 "let cc = imag(i(vcc)) / (-2 * pi * 1e6)\nlet cq = imag(i(vcq)) / (-2 * pi * 1e6)\n"
                 "let cn = imag(i(vcn)) / (-2 * pi * 1e6)\nlet cm = imag(i(vcm)) / (-2 * pi * 1e6)\n"
                 "wrdata caps.dat cc cq cn cm\n.endc\n.end\n")
    ngspice(folder, "passives", "\n".join(lines))
    caps = read_table(folder / "caps.dat")
    values = {k: caps.value(k) for k in ("cc", "cq", "cn", "cm")}
    values["rm"] = read_table(folder / "rm.dat").value("rm")
    for k, v in values.items():
        if not v > 0:
            raise BenchError(f"passives: {k} = {v:.4g}")
    return values


# FITS


def table(folder: Path, name: str, *cols: str) -> list[np.ndarray]:
    t = read_table(folder / name)
    return [t.col(c) for c in cols]


def operating_point(folder: Path) -> dict[str, float]:
    data = read_sweep(folder / "tr_step.dat", "time", stop=STEP_STOP)
    t = data.col("time")
    w = {k: m.window_mean(t, data.col(k), 19 * US, 20 * US)
         for k in ("vout", "g1", "v1", "vm", "vcb", "vfb", "vreff", "idd")}
    w["g1_heavy"] = m.window_mean(t, data.col("g1"), 29 * US, 30 * US)
    rising = (t >= 20 * US) & (t <= 30 * US)
    w["v1_low"] = float(np.min(data.col("v1")[rising]))
    return w


def fit_all(folder: Path, corner: dict, op: dict, passive: dict[str, float]) -> tuple[dict, list[float]]:
    vdd, ut = corner["vdd"], ex.thermal_voltage(corner["temp"])
    vouts = [op["vout"], op["vout"] - 0.2, op["vout"] + 0.1]
    p: dict[str, float] = {}

    # Fit above 1 uA: below it junction leakage at 105 C flattens the
    # curves, which the law has no term for. MP2 carries 11 uA at no load.
    def iv(name: str, vg_to_vsg) -> dict:
        vsg, vsd, cur = [], [], []
        for k, vout in enumerate(vouts):
            v, i = table(folder, f"{name}_{k}.dat", "vsweep", "i_pass")
            n = ex.clean_falling(i)
            v, i = v[:n], i[:n]
            vsg.append(vg_to_vsg(v))
            vsd.append(np.full_like(v, vdd - vout))
            cur.append(i)
        return ex.fit_ekv(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(cur), ut, floor=1e-6)

    mp2 = iv("mp2", lambda v: vdd - v)
    mp1 = iv("mp1", lambda v: vdd - v)
    p.update(isp2=mp2["isp"], vt2=mp2["vt"], np2=mp2["n"], lam2=mp2["lam"],
             isp1=mp1["isp"], vt1=mp1["vt"], np1=mp1["n"], lam1=mp1["lam"])

    vm, i19 = table(folder, "m19_vm.dat", "vm", "i19")
    m19 = ex.fit_ekv(vdd - vm, np.full_like(vm, vdd - 0.5), i19, ut, floor=1e-8, fit_lam=False)
    p.update(isp19=m19["isp"], vt19=m19["vt"], n19=m19["n"])
    g1, i19g = table(folder, "m19_g1.dat", "g1", "i19")
    isat = float(np.interp(0.5, g1, i19g))
    p["v19"] = ex.fit_tanh_knee(vdd - g1, i19g, isat)
    vm, i17 = table(folder, "m17_vm.dat", "vm", "i17")
    m17 = ex.fit_ekv(vdd - vm, np.full_like(vm, 0.6), i17, ut, floor=1e-8, fit_lam=False)
    p.update(isp16=m17["isp"], vt16=m17["vt"], n16=m17["n"])

    g1, i21g = table(folder, "pd_g1.dat", "g1", "i21")
    knee = ex.fit_tanh_knee(g1, i21g, float(i21g.max()))
    p["v21"] = knee
    v1, i21 = table(folder, "pd_v1.dat", "v1", "i21")
    i_ref = ex.ekv(vdd - v1, 1.0, mp2["isp"], mp2["vt"], mp2["n"], 0.0, ut)
    pd = ex.fit_pulldown(i_ref, i21 / math.tanh((vdd / 2) / knee))
    p.update(k18=pd["k"], i21max=pd["imax"])

    # Sinks against M18's current, from the fine sweep past their onset:
    # the holding sink steps up and holds, and the fast one adds K times
    # its shortfall. The fit starts 6 mV past the holding sink's step; the
    # holding reference is M18's current where the sinks are at half of it.
    v, i = table(folder, "sinks.dat", "vsweep", "i_pass")
    vsg = vdd - v
    sink = ex.ekv(vsg, vdd - op["vout"], mp2["isp"], mp2["vt"], mp2["n"], mp2["lam"], ut) - i
    i18 = ex.ekv(vsg, 1.0, mp2["isp"], mp2["vt"], mp2["n"], 0.0, ut) / pd["k"]
    on = int(np.argmax(np.diff(sink))) + 3
    sinks = ex.fit_sinks(i18[on:], sink[on:])
    half = int(np.argmax(sink > 0.5 * sinks["hold"]))
    if half < 1:
        raise ex.ExtractError("the sinks' sweep starts past their onset")
    p.update(kf=sinks["kf"], if_ref=sinks["if_ref"], h_hi=sinks["hold"] * 1e3,
             ih_ref=float(np.interp(0.5 * sinks["hold"], sink[half - 1:half + 1], i18[half - 1:half + 1])))

    def ramps(name: str) -> float:
        v, i = table(folder, f"{name}.dat", "vnode", "inode")
        t = read_sweep(folder / f"{name}.dat", "time", stop=11e-6).col("time")
        fast, slow = (t > 1.0 * US) & (t < 1.5 * US), (t > 5.0 * US) & (t < 10 * US)
        return ex.ramp_capacitance(t[fast], v[fast], i[fast], t[slow], v[slow], i[slow])

    cg1_total, c1 = ramps("cg1"), ramps("c1")

    def adm(name: str, f_cap: float = 1e6) -> tuple[float, float]:
        data = read_sweep(folder / f"y_{name}.dat", "frequency", stop=1e8)
        return ex.node_admittance(data.col("frequency"), data.col("y_re"), data.col("y_im"), f_cap, 100.0)

    _, go1 = adm("v1")
    cvm, _ = adm("vm")
    # VCB at 10 MHz: below a few MHz the input pair's tail node adds a
    # lagging part that reads as negative capacitance
    cvcb, _ = adm("vcb", 1e7)
    cfb, _ = adm("vfb")
    cout, _ = adm("vout")
    cm_eff = passive["cm"] / (1 + (2 * math.pi * 1e6 * passive["rm"] * passive["cm"]) ** 2)
    cgd1 = adm("g1_vout")[0] - cm_eff
    cgd2 = adm("v1_vout")[0]
    # M19's gate to drain, large while M19 is in triode (G1 near VDD at
    # light load) and gone in saturation: c19 (1 - tanh(VSD / v19)) in the
    # model, scaled from its value at the op
    c19_op = adm("g1_vm")[0] - passive["cq"]
    c19 = c19_op / (1 - math.tanh((vdd - op["g1"]) / p["v19"]))
    ramp_grid = np.linspace(op["g1_heavy"], op["g1"], 50)
    c19_ramp = float(np.mean(c19 * (1 - np.tanh((vdd - ramp_grid) / p["v19"]))))
    p.update(c1=c1 - cgd2, go1=go1, v1q=op["v1"], cvm=cvm - passive["cq"], cvcb=cvcb - passive["cc"] - passive["cn"],
             cfb=cfb, cg1=cg1_total - passive["cq"] - passive["cn"] - cm_eff - cgd1 - c19_ramp,
             cout=cout - passive["cc"] - cm_eff - cgd1 - cgd2, cgd1=cgd1, cgd2=cgd2, c19=c19,
             cq=passive["cq"], cn=passive["cn"], cm=passive["cm"], rm=passive["rm"], cc=passive["cc"])
    for k in ("cvm", "cvcb", "cg1", "cout", "cgd1", "cgd2", "c1", "c19"):
        if not p[k] > 0:
            raise ex.ExtractError(f"{k} comes out at {p[k]:.4g} F after the explicit capacitors")

    # V1 where MP2 carries 0.3 and 1 mA at the op's VOUT (phase 2); lower,
    # the tail passes the fold's sinks and the pair's law no longer holds
    v, i = table(folder, "mp2_0.dat", "vsweep", "i_pass")
    order = np.argsort(i)
    v1_points = [op["v1"]] + [float(np.interp(target, i[order], v[order])) for target in (0.3e-3, 1e-3)]
    return p, v1_points


def fit_ea(folder: Path, corner: dict, op: dict, p: dict, v1_points: list[float]) -> None:
    vdd, ut = corner["vdd"], ex.thermal_voltage(corner["temp"])

    def drive(v1: float) -> float:
        return float(ex.ekv(vdd - v1, 1.0, p["isp2"], p["vt2"], p["np2"], 0, ut))

    pairs = []
    for k in range(len(v1_points)):
        vfb, iout = table(folder, f"ea_{k}.dat", "vfb", "iout")
        pairs.append(ex.fit_pair(vfb, iout, ut))
    p["n1"] = pairs[0]["n"]
    p["vos"] = pairs[0]["v0"] - op["vreff"]
    it0, slope = ex.fit_line(np.array([drive(v) for v in v1_points]), np.array([q["itail"] for q in pairs]))
    if not (it0 > 0 and slope > 0):
        raise ex.ExtractError(f"tail {it0:.4g} A at no drive, {slope:.4g} of MP2's current")
    p["it0"], p["k9b"] = it0, 1 / slope

    # cascode: the held VCB takes i11 + i15 - is_fold, with i11 = itail / 2
    # at VFB's op; above the op M15 turns off and leaves i11 - is_fold
    vcb, isrc = table(folder, "cas.dat", "vcb", "isrc")
    i11 = pairs[0]["itail"] / 2
    shelf = (vcb > op["vcb"] + 0.15) & (vcb < op["vcb"] + 0.45)
    if np.count_nonzero(shelf) < 5 or np.ptp(isrc[shelf]) > 0.1 * abs(np.median(isrc[shelf])):
        raise ex.ExtractError("no flat shelf of the VCB sweep above the op (M15 off)")
    p["is_fold"] = i11 - float(np.median(isrc[shelf]))
    i15 = isrc - i11 + p["is_fold"]
    below = vcb < op["vcb"] + 0.1
    cas = ex.fit_cascode(vcb[below], i15[below], ut)
    p["isp15"], p["vx15"] = cas["isp"], cas["vx"]
    # VCB where M11 has lost half its current
    target = float(np.median(isrc[shelf])) - i11 / 2
    above = vcb > op["vcb"] + 0.45
    p["vcb_max"] = float(vcb[above][np.argmax(isrc[above] < target)]) if np.any(isrc[above] < target) else vdd


# LIGHT-LOAD RECOVERY: both sinks against V1 past their onset, and after
# M18 is cut off (V1 stepped to VDD); G1 held at VDD


def sinks_sweep(folder: Path, corner: dict, op: dict) -> None:
    """V1 in 2 mV steps over the sinks' onset, from MP2's coarse sweep:
    both sinks come on within 20-40 mV of V1."""
    vdd = corner["vdd"]
    v, i = table(folder, "mp2_0.dat", "vsweep", "i_pass")
    past = np.nonzero(i < 0)[0]
    if not past.size:
        raise ex.ExtractError("the sinks do not turn on in MP2's sweep")
    start = float(v[past[0]]) - 0.02
    ngspice(folder, "fixture_sinks", fixture(
        corner, op, "sinks against V1", {"v1": vdd, "g1": vdd},
        f"dc vv1 {start:.6g} {min(start + 0.16, vdd):.6g} 2m\nlet vsweep = v({NODES['v1']})\n"
        "let i_pass = i(voutf) + i(vsn)\nwrdata sinks.dat vsweep i_pass", sinks=True, shunt=True))

SINK_EDGE = 0.2e-6
FAST_STOP = 1.2e-6   # the fast sink's record, fine steps
BOTH_STOP = 3e-6   # both sinks free: the fast path charges SI
HOLD_STOP = 80e-6   # the holding sink alone, coarse steps
HOLD_START = 1e-6   # after the edge, the fast sink has settled


def recovery(folder: Path, corner: dict, op: dict) -> None:
    """Three records after M18 is cut off: the fast sink with SI held at
    0 V, the holding sink with SX held at 0 V, and both free."""
    vdd = corner["vdd"]
    v1 = f"PWL(0 {op['v1']:.6g} {SINK_EDGE:g} {op['v1']:.6g} {SINK_EDGE + 10e-9:g} {vdd:.6g})"
    probe = f"let v1 = v({NODES['v1']})\nlet i_pass = i(voutf) + i(vsn)\n"
    for name, held, stop, tmax in (("sink_fast", {"si": 0}, FAST_STOP, "2n"), ("sink_hold", {"sx": 0}, HOLD_STOP, "200n"),
                                   ("sink", {}, BOTH_STOP, "2n")):
        ngspice(folder, f"fixture_{name}", fixture(
            corner, op, f"sinks after M18 is cut off ({name})", {"v1": v1, "g1": vdd, **held},
            f"tran 1n {stop:g} 0 {tmax}\n{probe}wrdata {name}.dat v1 i_pass", sinks=True))


def fit_recovery(folder: Path, corner: dict, op: dict, p: dict) -> None:
    vdd, ut = corner["vdd"], ex.thermal_voltage(corner["temp"])

    def record(name: str, stop: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """Time, M18's current and the sinks' current (MP2's, from its fit,
        less what reaches the held VOUT)."""
        data = read_sweep(folder / f"{name}.dat", "time", stop=stop)
        t, v1, i_pass = data.col("time"), data.col("v1"), data.col("i_pass")
        vsg = vdd - v1
        mp2 = ex.ekv(vsg, vdd - op["vout"], p["isp2"], p["vt2"], p["np2"], p["lam2"], ut)
        i18 = ex.ekv(vsg, 1.0, p["isp2"], p["vt2"], p["np2"], 0.0, ut) / p["k18"]
        return t, i18, mp2 - i_pass

    # The DC sweep's split of the sinks' top between the two is loose: SI
    # keeps rising as M18's current falls below the holding reference. The
    # fast sink alone sets its gain, and the holding sink takes the rest of
    # the DC top.
    t, i18, current = record("sink_fast", FAST_STOP)
    fast_top = float(np.interp(SINK_EDGE + HOLD_START, t, current))
    top = p["kf"] * p["if_ref"] + 1e-3 * p["h_hi"]
    if not 0 < fast_top < top:
        raise ex.ExtractError(f"the fast sink settles at {fast_top:.4g} A, the sinks' DC top is {top:.4g} A")
    p.update(kf=fast_top / p["if_ref"], h_hi=1e3 * (top - fast_top))
    p.update({k: v for k, v in ex.fit_fast_sink(t, current, i18, p["kf"], p["if_ref"]).items() if k != "rms"})

    t, i18, current = record("sink_hold", HOLD_STOP)
    p.update({k: v for k, v in ex.fit_holding(t, current, i18, p["ih_ref"], p["h_hi"]).items() if k != "rms"})

    t, i18, current = record("sink", BOTH_STOP)
    p["k_ki"] = ex.fit_transfer(t, current, i18, p)["k_ki"]


PARAM_ORDER = ["vos", "n1", "it0", "k9b", "is_fold", "isp15", "vx15", "vcb_max", "go1", "v1q", "c1", "cvcb",
               "cvm", "cfb", "isp16", "vt16", "n16", "isp19", "vt19", "n19", "v19", "k18", "i21max", "v21",
               "isp1", "vt1", "np1", "lam1", "isp2", "vt2", "np2", "lam2", "kf", "if_ref", "q_sx", "w_sx", "ih_ref",
               "c_si", "h_lo", "h_hi", "h_w", "k_ki", "cg1", "cgd1", "cgd2", "c19", "cq", "cn", "cm", "rm", "cc", "cout",
               "rdiv", "ratio", "iq0"]


def write_card(folder: Path, corner: dict, p: dict) -> None:
    body = "\n".join(f"+ {k}={p[k]:.6g}" for k in PARAM_ORDER)
    (folder / "params.inc").write_text(
        f"* Model card for corner {corner['name']}, written by python3 -m suivo.modelbench from block\n"
        f"* simulations of the transistors at {corner['vdd']} V and {corner['temp']} C.\n"
        f".model ldo_card ldo_va\n{body}\n")


def divider(folder: Path, op: dict) -> dict[str, float]:
    """The divider's resistance and ratio, from its current and its output
    at the op's VOUT."""
    i_div, ratio = (float(np.median(c)) for c in table(folder, "mp2_0.dat", "i_div", "ratio"))
    if not (i_div > 0 and 0 < ratio < 1):
        raise ex.ExtractError(f"divider: {i_div:.4g} A, ratio {ratio:.4g}")
    return {"rdiv": op["vout"] / i_div, "ratio": ratio}


# MODEL RUNS


LOOP_CONTROL = """optran 0 0 0 100n 100u 0
op
ac dec 20 1e-4 1g
let tv1 = -v(vfbd) / v(vfbg)
set run1 = $curplot
alter @vb1[acmag]=0
alter @ib1[acmag]=1
ac dec 20 1e-4 1g
let ti1 = i(vb1) / (1 - i(vb1))
set run2 = $curplot
alter @ib1[acmag]=0
alter @vb2[acmag]=1
ac dec 20 1e-4 1g
let tv2 = -v(vsno) / v(vsns)
set run3 = $curplot
alter @vb2[acmag]=0
alter @ib2[acmag]=1
ac dec 20 1e-4 1g
let ti2 = i(vb2) / (1 - i(vb2))
let tv1 = {$run1}.tv1
let ti1 = {$run2}.ti1
let tv2 = {$run3}.tv2
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let t1_re = real(t1)
let t1_im = imag(t1)
let t2_re = real(t2)
let t2_im = imag(t2)
wrdata NAME.dat t1_re t1_im t2_re t2_im"""


def model_loop(folder: Path, corner: dict, k: int, iload: float) -> tuple[float, float]:
    c = corner["params"]
    lines = [f"model bench: model loop gain at {iload:g} A", include_model(folder, corner),
             f"VDD VDD 0 {c['vdd']}\nVREF VREFS 0 {c['vref']}\nRREF VREFS VREF 10k\nVEN ENS 0 {c['ven']}\n"
             "REN ENS EN 1k\nCEN EN 0 1p\nXdut VDD 0 VREF EN VOUT VSNO VSNS VFBD VFBG ldo_model_open\n"
             "VB1 VFBG VFBD dc 0 ac 1\nIB1 0 VFBG dc 0 ac 0\nVB2 VSNS VSNO dc 0 ac 0\nIB2 0 VSNS dc 0 ac 0\n"
             f".param offstate=0\n.include {ROOT / 'benches' / 'common.inc'}"]
    if iload > 0:
        lines.append(f"ISET 0 NSET {iload:g}\nVSET NSET NG 0\nVISNK VOUT NSK 0\nXSINK NSK NG bench_sink")
    lines.append(CONTROL_HEAD + LOOP_CONTROL.replace("NAME", f"model_loop_{k}") + "\n.endc\n.end\n")
    ngspice(folder, f"model_loop_{k}", "\n".join(lines))
    ac = read_sweep(folder / f"model_loop_{k}.dat", "frequency", stop=FSTOP)
    f = ac.col("frequency")
    pms = []
    for b in (1, 2):
        T = ac.col(f"t{b}_re") + 1j * ac.col(f"t{b}_im")
        try:
            pms.append(min(pm for _, pm in m.unity_crossings(f, T)))
        except m.Undecidable as err:
            raise m.Undecidable(f"model loop at {iload:g} A, break {b}: {err}") from None
    return pms[0], pms[1]


def step_measure(folder: Path, name: str, transistors: bool, low: float) -> dict[str, float]:
    """The step bench's figures on tr_step.dat or model_step.dat (and the
    step0 bench's on tr_step0.dat and model_step0.dat)."""
    data = read_sweep(folder / f"{name}.dat", "time", stop=STEP_STOP)
    cols = {n: data.col(n) for n in ("time", "vout", "iset", "isink")}
    extra = {n: data.col(n) for n in ("iref", "i_mp1", "i_mp2")} if transistors else {}
    named: dict[str, list[float]] = {}
    for k, v in step_figures(cols["time"], cols["vout"], cols["iset"], cols["isink"], low, **extra):
        named.setdefault(k, []).append(v)
    return {"undershoot_mv": named["undershoot_mv"][0], "overshoot_mv": named["overshoot_mv"][0],
            "settle_rise_us": named["settle_us"][0], "settle_fall_us": named["settle_us"][1]}


# THE BENCH


def corner_from_env() -> dict:
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        corner = {"name": env.get("SIGNOFF_CORNER", "?"), "header": env["SIGNOFF_HEADER"],
                  "netlist": env["SIGNOFF_NETLIST"], "vdd": float(env["SIGNOFF_VDD"]),
                  "temp": float(env["SIGNOFF_TEMP"])}
        corner["params"] = {"vdd": corner["vdd"], "vref": float(env["SIGNOFF_VREF"]),
                            "ven": float(env["SIGNOFF_VEN"])}
    except KeyError as err:
        raise BenchError(f"{err.args[0]} is not set (run from signoff)") from None
    except ValueError as err:
        raise BenchError(f"a corner variable is not a number: {err}") from None
    return folder, corner


def run() -> list[tuple[str, float]]:
    folder, corner = corner_from_env()
    for f in ("header", "netlist"):
        if not Path(corner[f]).is_file():
            raise BenchError(f"{corner[f]} is missing")

    stimulus = {"step": ROOT / "benches" / "step_load.inc", "step0": step0_stimulus(folder)}
    ngspice_many(folder, {f"tr_{b}": step_deck(folder, corner, "transistors", stimulus[b], f"tr_{b}.dat")
                          for b in stimulus})
    op = operating_point(folder)
    tr = {b: step_measure(folder, f"tr_{b}", True, STEP_LOW[b]) for b in stimulus}

    starting_point(folder, corner, op)
    phase1(folder, corner, op)
    sinks_sweep(folder, corner, op)
    passive = passives(folder, corner, core_passives(Path(corner["netlist"]).read_text()))
    p, v1_points = fit_all(folder, corner, op, passive)
    phase2(folder, corner, op, v1_points)
    fit_ea(folder, corner, op, p, v1_points)
    recovery(folder, corner, op)
    fit_recovery(folder, corner, op, p)
    p.update(divider(folder, op))
    p["iq0"] = 0.0
    write_card(folder, corner, p)

    ngspice_many(folder, {f"model_{b}": step_deck(folder, corner, "model", stimulus[b], f"model_{b}.dat")
                          for b in stimulus})
    mod = {b: step_measure(folder, f"model_{b}", False, STEP_LOW[b]) for b in stimulus}
    data = read_sweep(folder / "model_step.dat", "time", stop=STEP_STOP)
    t = data.col("time")
    mop = {k: m.window_mean(t, data.col(k), 19 * US, 20 * US) for k in ("v1", "g1", "idd", "vout")}
    op_err = max(abs(mop["v1"] - op["v1"]), abs(mop["g1"] - op["g1"]))

    # The supply draw outside the modelled branches, from the 0.1 mA op. The
    # supply is an ideal source, so iq0 moves no node of the steps above.
    p["iq0"] = op["idd"] - mop["idd"]
    write_card(folder, corner, p)
    margins = [model_loop(folder, corner, k, iload) for k, iload in enumerate(LOOP_LOADS)]

    # the card of a run that got this far, for make model-map and model-burst
    (folder / "card.inc").write_text((folder / "params.inc").read_text())
    print(f"suivo.modelbench: op at 0.1 mA, transistors V1 {op['v1']:.4f} G1 {op['g1']:.4f} VOUT {op['vout']:.4f}; "
          f"model V1 {mop['v1']:.4f} G1 {mop['g1']:.4f} VOUT {mop['vout']:.4f}", file=sys.stderr)

    def err(b: str, name: str) -> float:
        return abs(mod[b][name] - tr[b][name])

    return [
        ("undershoot_err_mv", err("step", "undershoot_mv")),
        ("overshoot_err_mv", err("step", "overshoot_mv")),
        ("undershoot0_err_mv", err("step0", "undershoot_mv")),
        ("overshoot0_err_mv", err("step0", "overshoot_mv")),
        ("undershoot_mv", mod["step"]["undershoot_mv"]),
        ("overshoot_mv", mod["step"]["overshoot_mv"]),
        ("settle_us", mod["step"]["settle_rise_us"]),
        ("settle_us", mod["step"]["settle_fall_us"]),
        ("undershoot0_mv", mod["step0"]["undershoot_mv"]),
        ("overshoot0_mv", mod["step0"]["overshoot_mv"]),
        ("pm1_deg", min(pm1 for pm1, _ in margins)),
        ("pm2_deg", min(pm2 for _, pm2 in margins)),
        ("op_err_mv", op_err * 1e3),
        ("tr_undershoot_mv", tr["step"]["undershoot_mv"]),
        ("tr_overshoot_mv", tr["step"]["overshoot_mv"]),
        ("tr_undershoot0_mv", tr["step0"]["undershoot_mv"]),
        ("tr_overshoot0_mv", tr["step0"]["overshoot_mv"]),
    ]


def main() -> int:
    try:
        figures = run()
        for name, value in figures:
            if not math.isfinite(value):
                raise m.Undecidable(f"{name} is not finite")
    except (BenchError, DataError, ex.ExtractError, m.Undecidable, Dead, WrongLoad, OSError) as err:
        print(f"suivo.modelbench: {err}", file=sys.stderr)
        return 1
    sys.stdout.write("".join(f"{name} = {value:.9g}\n" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
