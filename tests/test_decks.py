"""The stop times in suivo.post against the analyses of the decks themselves."""

import importlib.util
import re
from pathlib import Path

import pytest

from suivo import post

ROOT = Path(__file__).resolve().parents[1]
DECKS = {name: ROOT / "benches" / f"{name}.sp" for name in list(post.TSTOP) + list(post.FSTOP)}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def analyses(deck, kind):
    """The fields of every control-block line that starts with kind."""
    lines = deck.read_text().splitlines()
    return [line.split() for line in lines if line.split()[:1] == [kind]]


@pytest.mark.parametrize("bench", sorted(post.TSTOP))
def test_tran_stop(bench):
    runs = analyses(DECKS[bench], "tran")
    assert len(runs) == 1, runs
    assert spice_number(runs[0][2]) == pytest.approx(post.TSTOP[bench], rel=1e-12)


@pytest.mark.parametrize("bench", sorted(post.FSTOP))
def test_ac_stop(bench):
    runs = analyses(DECKS[bench], "ac")
    assert runs, f"{bench}: no ac line"
    for run in runs:
        assert run[1] == "dec"
        assert spice_number(run[4]) == pytest.approx(post.FSTOP[bench], rel=1e-12)


def test_every_bench_has_a_stop():
    assert set(post.BENCHES) == set(post.TSTOP) | set(post.FSTOP)


def test_spice_numbers():
    assert spice_number("100meg") == pytest.approx(1e8)
    assert spice_number("1g") == pytest.approx(1e9)
    assert spice_number("30u") == pytest.approx(30e-6)
    assert spice_number("1e-4") == pytest.approx(1e-4)
    assert spice_number("2n") == pytest.approx(2e-9)


def test_dip_deck_is_its_generator_s():
    spec = importlib.util.spec_from_file_location("dip_deck", ROOT / "benches" / "dip_deck.py")
    dip_deck = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(dip_deck)
    assert (ROOT / "benches" / "dip.sp").read_text() == dip_deck.deck()


@pytest.mark.parametrize("bench, name, columns", [
    ("step", "step.dat", "vout iset isink iref g1 vdd i_mp1 i_mp2"),
    ("step0", "step.dat", "vout iset isink iref g1 vdd i_mp1 i_mp2"),
    ("rebound", "rebound.dat", "vout iset isink iref"),
    ("source", "source.dat", "vout iset isink iref"),
    ("dc", "dc.dat", "vout isink iset iref g1 idd"),
])
def test_deck_writes_the_columns(bench, name, columns):
    runs = analyses(DECKS[bench], "wrdata")
    assert [run[1:] for run in runs if run[1] == name] == [[name] + columns.split()]
