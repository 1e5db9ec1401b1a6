"""The sink stack's deep n-well tie on the bootstrapped node X, against the kit's p+ diode."""

from pathlib import Path

import pytest

from deck import run_deck, typical_deck

CASE = Path(__file__).resolve().parent / "cases/well_tie_kcl.sp"
FIGURES = ("output_ua", "mirror_ua", "x_v", "kcl_ua")
TIE = "XTIE X VDDH X VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
DIODE = "XTIE X VDDH sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4"


def test_tie_keeps_kcl(tmp_path):
    deck = CASE.read_text()
    assert TIE in deck
    assert TIE in (CASE.parents[2] / "netlist/sink_branch.spice").read_text()
    figures = run_deck(tmp_path, "tie", typical_deck(deck), FIGURES)
    assert abs(figures["kcl_ua"]) < 1e-3
    assert abs(figures["output_ua"] - figures["mirror_ua"]) < 1e-3
    assert 0.3 < figures["x_v"] < 0.5


def test_kit_diode_breaks_kcl(tmp_path):
    # The case keeps the record of why the tie is a transistor. If the kit's diode is mended, this
    # fails, and a p+ diode can take the transistor's place.
    deck = CASE.read_text().replace(TIE, DIODE)
    figures = run_deck(tmp_path, "diode", typical_deck(deck), FIGURES)
    assert abs(figures["kcl_ua"]) > 0.01
    assert abs(figures["output_ua"] - figures["mirror_ua"]) > 0.01


def test_garbled_deck_fails(tmp_path):
    deck = CASE.read_text().replace("print output_ua", "print garbled_ua")
    with pytest.raises(RuntimeError):
        run_deck(tmp_path, "garbled", typical_deck(deck), FIGURES)
