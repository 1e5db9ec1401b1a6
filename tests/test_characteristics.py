"""Least, typical and greatest values picked for the datasheet tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import characteristics as tables  # noqa: E402


def test_spread_known_answer():
    least, typical, greatest = tables.spread([("ss_cold", 14.5), ("tt", 20.0), ("ff_hot", 29.0)])
    assert least == (14.5, "ss_cold")
    assert typical == 20.0
    assert greatest == (29.0, "ff_hot")


@pytest.mark.parametrize("pairs", [
    [("tt", 1.0), ("ss_cold", -2.0), ("ff_hot", 3.0)],
    [("ff_hot", 3.0), ("ss_cold", -2.0), ("tt", 1.0)],
])
def test_spread_in_either_order(pairs):
    least, typical, greatest = tables.spread(pairs)
    assert least == (-2.0, "ss_cold")
    assert greatest == (3.0, "ff_hot")
    assert typical == 1.0


def test_largest_of_takes_each_corner_apart():
    values = tables.Values({"a": [("tt", 0.3), ("ss_cold", 0.2)], "b": [("tt", 0.1), ("ss_cold", 0.5)]}, "test")
    assert dict(tables.largest_of(values, ["a", "b"])) == {"tt": 0.3, "ss_cold": 0.5}


def test_rows_read_corner_from_where(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nstartup,tt ramp_us=10,0.0,us,schematic\n'
                    'mismatch_sink1,"ss_cold, sigma of 30 samples",0.34,%,schematic\n')
    values = tables.signoff_rows(path)
    assert values.get("startup") == [("tt", 0.0)]
    assert values.get("mismatch_sink1") == [("ss_cold", 0.34)]


@pytest.mark.parametrize("text", [
    "row,where,value\nx,nowhere,1.0\n",     # unknown corner
    "row,where,value\nx,tt,abc\n",          # not a number
    "row,where,value\nx,tt,nan\n",          # not finite
    "row,value\nx,1.0\n",                   # a column missing
    "row,where,value\n",                    # no lines
])
def test_rows_refuse_garbled_input(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(tables.InputError):
        tables.signoff_rows(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(tables.InputError):
        tables.signoff_rows(tmp_path / "absent.csv")
    with pytest.raises(tables.InputError):
        tables.Values({}, "test").get("anything")
    with pytest.raises(tables.InputError):
        tables.spread([])
