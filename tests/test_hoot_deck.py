"""Tests of the command benches' decks and figures"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import hoot_deck
from hoot_deck import DeckError


def test_with_cells_places_includes_after_title():
    deck = hoot_deck.with_cells("HOOT bench\n.include \"$ROOT/a.spice\"\nx $ROOT/lib.so\n.end\n",
                                "/run/header.spice", "/run/cells.spice", [("$ROOT/lib.so", "/run/lib.so")])
    lines = deck.splitlines()
    assert lines[:3] == ["HOOT bench", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[3] == f'.include "{hoot_deck.ROOT}/a.spice"'
    assert lines[4] == "x /run/lib.so"
    assert lines[-1] == ".end"


def test_with_cells_empty_deck_fails():
    with pytest.raises(DeckError):
        hoot_deck.with_cells("\n", "h", "n")


def test_read_figures():
    text = "f_slow1_mhz         =  1.919000e+01\nrj_fast_pct = 3.5797e-02\nnoise = junk\n"
    figures = hoot_deck.read_figures(text, ["f_slow1_mhz", "rj_fast_pct"])
    assert figures == {"f_slow1_mhz": 19.19, "rj_fast_pct": 0.035797}


def test_read_figures_from_ngspice_log():
    log = "analog_power_uw = 1.142000e+02\nTotal CPU time (seconds) = 3.2\n"
    assert hoot_deck.read_figures(log, ["analog_power_uw"])["analog_power_uw"] == pytest.approx(114.2)


@pytest.mark.parametrize("text", [
    "",
    "f_slow1_mhz = 1.919e+01\n",
    "f_slow1_mhz = 1.919e+01\nrj_fast_pct = nan\n",
    "f_slow1_mhz = 1.919e+01\nrj_fast_pct = x3\n",
])
def test_read_figures_fails(text):
    with pytest.raises(DeckError):
        hoot_deck.read_figures(text, ["f_slow1_mhz", "rj_fast_pct"])


def test_environment(monkeypatch):
    monkeypatch.setenv("HOOT_TEST_VALUE", "tt")
    assert hoot_deck.environment("HOOT_TEST_VALUE") == "tt"
    monkeypatch.setenv("HOOT_TEST_VALUE", "")
    with pytest.raises(DeckError):
        hoot_deck.environment("HOOT_TEST_VALUE")
