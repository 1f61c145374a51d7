"""The command on the hand-written cases in tests/cases (see its README)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_post(bench, case):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "suivo.post", bench, "--dir", str(CASES / case)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_main_alive():
    result = run_post("main", "main_alive")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "vout_v"
    assert float(value) == pytest.approx(1.201, abs=1e-9)


def test_psrr_alive():
    result = run_post("psrr", "psrr_alive")
    assert result.returncode == 0, result.stderr
    got = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [n for n, _ in got] == ["psrr_10k_db", "psrr_1m_db", "g1_ripple_ratio"]
    assert [float(v) for _, v in got] == pytest.approx([60.0, 26.0206, 0.02], abs=1e-4)


@pytest.mark.parametrize("case, reason", [
    ("main_dead", "dead regulator"),
    ("main_garbled", "line 6: 2 fields for 5 columns"),
    ("main_no_load", "wrong load"),
])
def test_main_refused(case, reason):
    result = run_post("main", case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


@pytest.mark.parametrize("bench, case, reason", [
    ("psrr", "psrr_light_load", "iset 0.1 mA, the row's load is 20 mA"),
    ("iq", "iq_cut_short", "record ends at 12 us, the deck stops at 30 us"),
    ("step", "step_low_plateau", "dead regulator (the 1 us before the falling edge at 30 us): vout 1.0480 V"),
])
def test_refused(bench, case, reason):
    result = run_post(bench, case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
