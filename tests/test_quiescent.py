"""Quiescent bench: an extra 50 uA load between VDDH and VSS must show up in both sums."""

from pathlib import Path

import pytest

from deck import read_figures as read_named, run_deck, typical_deck

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("iq_ua", "iq_ground_ua", "iq_disagree_ua")


def read_figures(text):
    return read_named(text, FIGURES)


def quiescent_deck(extra=""):
    deck = (ROOT / "benches/quiescent.sp").read_text()
    deck = deck.replace(".include ../netlist/stoic_bias.spice", f".include {ROOT / 'netlist/stoic_bias.spice'}")
    deck = deck.replace(".include loads.inc", f".include {ROOT / 'benches/loads.inc'}")
    deck = deck.replace(".include setb.inc", f".include {ROOT / 'benches/setb.inc'}")
    return typical_deck(deck, f".param vdd=1.8 vddh=5.0\n{extra}")


def run_quiescent(folder, extra=""):
    return run_deck(folder, "quiescent", quiescent_deck(extra), FIGURES)


def test_figures_are_read():
    text = "iq_ua = 1.424e+02\niq_ground_ua = 1.424e+02\niq_disagree_ua = 4.0e-05\n"
    assert read_figures(text) == {"iq_ua": 142.4, "iq_ground_ua": 142.4, "iq_disagree_ua": 4.0e-05}


def test_missing_figure_fails():
    with pytest.raises(RuntimeError, match="iq_ground_ua"):
        read_figures("iq_ua = 1.424e+02\niq_disagree_ua = 0\n")


def test_simulator_error_fails():
    with pytest.raises(RuntimeError, match="error"):
        read_figures("Error: no such vector iq_ua\niq_ua = 0\niq_ground_ua = 0\niq_disagree_ua = 0\n")


def test_extra_load_moves_both_sums(tmp_path):
    plain = run_quiescent(tmp_path / "plain")
    loaded = run_quiescent(tmp_path / "loaded", "ITESTLOAD VDDH VSS DC 50u")

    # both sums must agree, and each must rise by the load alone
    assert abs(plain["iq_disagree_ua"]) < 1.0
    assert abs(loaded["iq_disagree_ua"]) < 1.0
    assert loaded["iq_ua"] - plain["iq_ua"] == pytest.approx(50.0, abs=1.0)
    assert loaded["iq_ground_ua"] - plain["iq_ground_ua"] == pytest.approx(50.0, abs=1.0)
