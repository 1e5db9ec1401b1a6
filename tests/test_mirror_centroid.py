"""Tests of the common-centroid checks of the master and mirror arrays in layout/."""

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit  # noqa: E402
import master_array  # noqa: E402
import mirrors  # noqa: E402

DEVICES = ["R", "1", "2", "3", "4"]
FINGER_PITCH = 10.29
ROW_PITCH = 12.2

# fingers 0 to 21 in each of four rows, so the centre is finger 10.5 of row 1.5
CENTRE = (10.5 * FINGER_PITCH, 1.5 * ROW_PITCH)


def fingers_of(rows):
    return mirrors.pattern_fingers(rows, FINGER_PITCH, ROW_PITCH)


@pytest.mark.parametrize("rows", [mirrors.SINK_ROWS, mirrors.SOURCE_ROWS])
def test_drawn_pattern_passes(rows):
    found = kit.centroids(fingers_of(rows), CENTRE)
    kit.check_centroids(found, DEVICES, 16)
    for x, y, count in found.values():
        assert abs(x) < 1e-9 and abs(y) < 1e-9 and count == 16


def test_plain_rotation_passes():
    rows = ("12R3443R21", "2R341143R2", "R34122143R", "3412RR2143")
    kit.check_centroids(kit.centroids(fingers_of(rows), CENTRE), DEVICES, 16)


def test_known_centroid():
    # two fingers of A at x = 1 and 5 and one of B at x = 9, about (4, 2)
    found = kit.centroids([("A", 1.0, 2.0), ("A", 5.0, 4.0), ("B", 9.0, 2.0)], (4.0, 2.0))
    assert found["A"] == pytest.approx((-1.0, 1.0, 2))
    assert found["B"] == pytest.approx((5.0, 0.0, 1))


def test_shifted_pair_fails():
    # one row no longer a palindrome: 2 and 3 trade places at its right end
    rows = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R32")
    with pytest.raises(RuntimeError, match="off the array centre"):
        kit.check_centroids(kit.centroids(fingers_of(rows), CENTRE), DEVICES, 16)


def test_shifted_row_fails():
    # every device moved one pair to the right in the top row
    rows = ("2134RR4312", "R41322314R", "41R3223R14", "332R1441R2")
    with pytest.raises(RuntimeError, match="off the array centre"):
        kit.check_centroids(kit.centroids(fingers_of(rows), CENTRE), DEVICES, 16)


def test_off_centre_by_more_than_a_grid_step_fails():
    found = kit.centroids(fingers_of(mirrors.SINK_ROWS), (CENTRE[0] + 0.01, CENTRE[1]))
    with pytest.raises(RuntimeError, match="off the array centre"):
        kit.check_centroids(found, DEVICES, 16)
    found = kit.centroids(fingers_of(mirrors.SINK_ROWS), (CENTRE[0], CENTRE[1] - 0.01))
    with pytest.raises(RuntimeError, match="off the array centre"):
        kit.check_centroids(found, DEVICES, 16)


def test_wrong_count_fails():
    rows = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R23")
    fingers = [finger for finger in fingers_of(rows) if finger != ("R", 9 * FINGER_PITCH, 0.0)]
    with pytest.raises(RuntimeError, match="has 15 fingers"):
        kit.check_centroids(kit.centroids(fingers, CENTRE), DEVICES, 16)
    with pytest.raises(RuntimeError, match="has 16 fingers"):
        kit.check_centroids(kit.centroids(fingers_of(rows), CENTRE), DEVICES, 32)


def test_missing_device_fails():
    rows = ("2134RR4312", "R41322314R", "41R3223R14", "32R1441R23")
    fingers = [finger for finger in fingers_of(rows) if finger[0] != "4"]
    with pytest.raises(RuntimeError, match="expected"):
        kit.check_centroids(kit.centroids(fingers, CENTRE), DEVICES, 16)
    with pytest.raises(RuntimeError, match="expected"):
        kit.check_centroids(kit.centroids([], CENTRE), DEVICES, 16)


# master array: one row, checked as it is drawn
def draw_master(monkeypatch, row, schematic=None):
    monkeypatch.setattr(master_array, "ROW", row)
    if schematic is not None:
        monkeypatch.setattr(master_array, "schematic_row", lambda: schematic)
    return master_array.draw_master_array(gdstk.Library())


def test_master_row_is_the_schematic_order():
    assert master_array.ROW == "DABEABECEBAEBAD"
    assert master_array.schematic_row() == master_array.ROW


def test_master_drawn_row_passes(monkeypatch, capsys):
    cell, pins = draw_master(monkeypatch, master_array.ROW)
    assert sorted(pins) == ["DA", "DB", "DC", "DE", "G", "VSS"]
    printed = capsys.readouterr().out
    for net in ("DA", "DB", "DC", "DE"):
        assert f"master_array {net}: centroid (+0.000, +0.000) um" in printed
    assert "common centroid met" in printed


def test_master_shifted_group_fails(monkeypatch):
    # A and E trade places at the right end, so both move off the centre
    row = "DABEABECEBAABED"
    with pytest.raises(RuntimeError, match="off the array centre"):
        draw_master(monkeypatch, row, row)


def test_master_missing_group_fails(monkeypatch):
    # the eleven-unit row from before set B
    with pytest.raises(RuntimeError, match="expected"):
        draw_master(monkeypatch, "DABABCBABAD", "DABABCBABAD")


def test_master_wrong_count_fails(monkeypatch):
    # the outer A units drawn as E, every centroid still at the centre
    row = "DEBEABECEBAEBED"
    with pytest.raises(RuntimeError, match="fingers, 8 expected"):
        draw_master(monkeypatch, row, row)


def test_master_order_other_than_the_schematic_fails(monkeypatch):
    # A and B swapped everywhere: still a common centroid, but not the schematic's row
    with pytest.raises(RuntimeError, match="differs from the schematic"):
        draw_master(monkeypatch, "DBAEBAECEABEABD")
