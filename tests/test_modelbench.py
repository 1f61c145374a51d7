import numpy as np
import pytest

from suivo import modelbench as mb
from suivo import modelsweep as ms

EXTRACTED = """* ldo_core, extracted by Magic
.subckt ldo_core VDD VSS VREFF VFB VOUT VOUTC G1 ENH BGOOD VBP VBN VBNC
X0 G1 vm VDD VDD sg13_hv_pmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=4u
X50 G1 ncm cap_cmim l=60u w=60u
X71 ncm VOUT VSS rppd l=9u w=2u b=0
X77 VOUTC vcb cap_cmim l=45u w=45u
X107 G1 vm cap_cmim l=8u w=8u
X8 G1 vcb cap_cmim l=11u w=11u
C0 G1 VSS 1f
.ends ldo_core
.subckt ldo_cout VOUT VSS
XC0 VOUT VSS cap_cmim w=64.5u l=64.5u
.ends ldo_cout
"""

SCHEMATIC = """.subckt ldo_core VDD VSS VREFF VFB VOUT VOUTC G1 ENH BGOOD VBP VBN VBNC
XEA   VDD VSS VREFF VFB V1 VM VCB VBP VBN VBNC ldo_ea
XCC   VOUTC VCB cap_cmim w=45u l=45u
XCQ   G1 VM cap_cmim w=8u l=8u
XCN   G1 VCB cap_cmim w=11u l=11u
XCM   G1 NCM cap_cmim w=60u l=60u
XRM   NCM VOUT VSS rppd w=2u l=9u b=0   ; 4.5 squares
.ends ldo_core
"""


# NETLIST PARSE

@pytest.mark.parametrize("text", [EXTRACTED, SCHEMATIC])
def test_core_passives_by_their_nets(text):
    found = mb.core_passives(text)
    assert found["cc"] == "cap_cmim l=45u w=45u" or found["cc"] == "cap_cmim w=45u l=45u"
    assert "60u" in found["cm"] and "8u" in found["cq"] and "11u" in found["cn"]
    assert found["rm"].startswith("rppd") and "l=9u" in found["rm"] and "b=0" in found["rm"]


def test_core_passives_ignore_other_cells():
    # the output capacitor array joins VOUT and VSS and is not a core part
    assert set(mb.core_passives(EXTRACTED)) == {"cc", "cq", "cn", "cm", "rm"}


@pytest.mark.parametrize("drop", ["X50", "X71", "X77", "X107", "X8"])
def test_core_passives_missing_part(drop):
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(mb.BenchError, match="holds 0 devices"):
        mb.core_passives(text)


def test_core_passives_repeated_part():
    text = EXTRACTED.replace("X107 G1 vm", "X108 G1 vm cap_cmim l=8u w=8u\nX107 G1 vm")
    with pytest.raises(mb.BenchError, match="holds 2 devices"):
        mb.core_passives(text)


def test_core_passives_no_core():
    with pytest.raises(mb.BenchError):
        mb.core_passives(EXTRACTED.replace("ldo_core", "ldo_other"))


# SINK NODES

def test_sink_nodes_extracted():
    text = EXTRACTED.replace("C0 G1 VSS 1f", "X9 xsink_si VSS cap_cmim l=45u w=45u\n"
                             "X10 xsink_sp xsink_sx VSS VSS sg13_hv_nmos w=5u l=0.5u\n"
                             "X11 xsink_eq xsink_eqb VDD VDD sg13_hv_pmos w=0.5u l=0.45u")
    assert mb.sink_nodes(text) == {"si": "xdut.xcore.xsink_si", "sx": "xdut.xcore.xsink_sx",
                                   "eq": "xdut.xcore.xsink_eq", "eqb": "xdut.xcore.xsink_eqb"}


def test_sink_nodes_schematic():
    text = SCHEMATIC.replace("XCC ", "XSINK VDD VSS VOUT N18 VFB VREFF ENH BGOOD VBP ldo_sink\nXCC ")
    assert mb.sink_nodes(text) == {"si": "xdut.xcore.xsink.si", "sx": "xdut.xcore.xsink.sx",
                                   "eq": "xdut.xcore.xsink.eq", "eqb": "xdut.xcore.xsink.eqb"}


def test_sink_nodes_refuses_a_core_without_the_sink():
    with pytest.raises(mb.BenchError, match="neither"):
        mb.sink_nodes(EXTRACTED)


# STEP0 STIMULUS

STEP0 = """step0: title
* a comment
.include ip/ldo.spice
VDD  VDD 0 {vdd}
VEN  ENS 0 PWL(0 0 0.2u 0
+ 0.21u {ven})
Xdut VDD 0 VREF EN VOUT ldo
+ extra
.param offstate=1
ISET  0 NSET PWL(0 0 20u 0 21u 20m 30u 20m 31u 0)
XSINK NSK NG bench_sink
.control
let vdd = v(vdd)
.endc
.end
"""


def test_step0_stimulus_keeps_the_sources_and_sink(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "step0.sp").write_text(STEP0)
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    lines = mb.step0_stimulus(tmp_path).read_text().splitlines()[1:]
    assert lines == ["VDD  VDD 0 {vdd}", "VEN  ENS 0 PWL(0 0 0.2u 0", "+ 0.21u {ven})",
                     "ISET  0 NSET PWL(0 0 20u 0 21u 20m 30u 20m 31u 0)", "XSINK NSK NG bench_sink"]


@pytest.mark.parametrize("drop", ["VDD", "ISET", "XSINK"])
def test_step0_stimulus_refuses_a_missing_part(monkeypatch, tmp_path, drop):
    (tmp_path / "benches").mkdir()
    text = "\n".join(line for line in STEP0.splitlines() if not line.startswith(drop + " "))
    (tmp_path / "benches" / "step0.sp").write_text(text)
    monkeypatch.setattr(mb, "ROOT", tmp_path)
    with pytest.raises(mb.BenchError, match=f"holds no {drop}"):
        mb.step0_stimulus(tmp_path)


# RUN ENVIRONMENT

def test_bench_needs_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(mb.BenchError, match="is not set"):
        mb.corner_from_env()


def test_bench_refuses_garbled_corner(monkeypatch, tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8 V",
           "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.4", "SIGNOFF_VEN": "1.2"}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    with pytest.raises(mb.BenchError, match="not a number"):
        mb.corner_from_env()


def test_bench_fails_without_its_files(monkeypatch, tmp_path, capsys):
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
           "SIGNOFF_VREF": "0.4", "SIGNOFF_VEN": "1.2"}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    assert mb.main() == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "missing" in out.err


# BURST SEQUENCE

def test_burst_is_repeatable_and_inside_its_bounds():
    first = ms.burst_pwl(np.random.default_rng(ms.SEED), 20e-6, 200e-6)
    second = ms.burst_pwl(np.random.default_rng(ms.SEED), 20e-6, 200e-6)
    assert first == second
    values = [float(x) for x in first[0].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times[1:], times[2:]))
    assert times[-1] <= 198e-6
    assert set(levels) <= set(ms.LOADS)
    assert len(first[1]) >= 20
