"""The kit's p-well to deep n-well diode on the bootstrapped node X, against its capacitance."""

from pathlib import Path

from deck import run_deck, typical_deck

CASE = Path(__file__).resolve().parent / "cases/well_diode_kcl.sp"
FIGURES = ("output_ua", "mirror_ua", "x_v", "kcl_ua")
KIT_DIODE = "XDW X VDDH sky130_fd_pr__model__parasitic__diode_pw2dn area=400 pj=80"


def test_kit_diode_breaks_kcl(tmp_path):
    # The case keeps the record of why the well junctions are written as capacitors. If the kit or
    # ngspice is mended, this fails, and the diodes can go back into the schematics.
    deck = CASE.read_text()
    assert KIT_DIODE in deck
    figures = run_deck(tmp_path, "diode", typical_deck(deck), FIGURES)
    assert abs(figures["kcl_ua"]) > 1.0
    assert abs(figures["output_ua"] - figures["mirror_ua"]) > 1.0


def test_capacitor_keeps_kcl(tmp_path):
    deck = CASE.read_text().replace(KIT_DIODE, "CDW X VDDH 90f")
    figures = run_deck(tmp_path, "capacitor", typical_deck(deck), FIGURES)
    assert abs(figures["kcl_ua"]) < 1e-3
    assert abs(figures["output_ua"] - figures["mirror_ua"]) < 1e-3
    assert 0.3 < figures["x_v"] < 0.5
