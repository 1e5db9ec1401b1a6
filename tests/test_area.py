"""Tests of the gate-area tally in sizing/area.py on the small netlists in tests/cases/area."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
SCRIPT = ROOT / "sizing" / "area.py"
SPEC = importlib.util.spec_from_file_location("area", SCRIPT)
area = importlib.util.module_from_spec(SPEC)
sys.modules["area"] = area
SPEC.loader.exec_module(area)

# By hand: pair = 2*1 + 3*0.5*2 = 5, middle = 4*2 + 1*1 + pair = 14, top = 3 middle + pair = 47.
# Counting nf, dropping m, or missing the pair under middle would give 82, 45.5 or 32.
PAIR_UM2 = 5.0
MIDDLE_UM2 = 14.0
TOP_UM2 = 47.0


def test_known_answer_through_three_levels():
    subcircuits = area.read_netlist(CASES / "top.spice")
    assert area.gate_area(subcircuits, "pair") == pytest.approx(PAIR_UM2, rel=1e-9)
    assert area.gate_area(subcircuits, "middle") == pytest.approx(MIDDLE_UM2, rel=1e-9)
    assert area.gate_area(subcircuits, "top") == pytest.approx(TOP_UM2, rel=1e-9)


def test_blocks_under_the_top():
    subcircuits = area.read_netlist(CASES / "top.spice")
    assert area.block_areas(subcircuits, "top") == {"middle": (3, 3 * MIDDLE_UM2), "pair": (1, PAIR_UM2)}


def test_command_prints_the_total():
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / "top.spice"), "top"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "47.0 um2" in result.stdout


@pytest.mark.parametrize("name, top", [
    ("absent.spice", "top"),
    ("top.spice", "nothing"),
    ("undefined.spice", "top"),
    ("garbled.spice", "top"),
    ("unterminated.spice", "top"),
])
def test_bad_input_fails(name, top):
    with pytest.raises(area.NetlistError):
        area.gate_area(area.read_netlist(CASES / name), top)
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / name), top],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "um2 of gate" not in result.stdout


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* include of a file that is not there\n.include gone.spice\n")
    with pytest.raises(area.NetlistError):
        area.read_netlist(deck)


def test_missing_width_fails(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* no W\n.subckt top A\nXN1 A A 0 0 sky130_fd_pr__nfet_01v8 L=1 nf=1\n.ends top\n")
    with pytest.raises(area.NetlistError):
        area.gate_area(area.read_netlist(deck), "top")
