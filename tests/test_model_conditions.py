"""The model comparison's conditions lie between the fit's own points, inside the operating ranges."""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from conditions import (between, comparison_conditions, conditions_file, fit_points, nearest,  # noqa: E402
                        output_points, read_fit_points)
from fit import FitError  # noqa: E402

CORNERS = tomllib.loads((ROOT / "signoff" / "stoic_bias.limits.toml").read_text())["corner"]


def steps(start, stop, step):
    return list(np.arange(start, stop + step / 2, step))


def typed_fit_set(core, high, temp):
    """The settings of model/decks/{reference,sink,source}.sp, typed from the decks."""
    outputs = steps(-0.1, 0.7, 0.02) + steps(0.8, high + 0.2, 0.1) + [high / 2, 0.7]
    return {
        "core": steps(1.62, 1.98, 0.04) + steps(0.6, 1.62, 0.03) + [core],
        "high": steps(4.5, 5.5, 0.1) + steps(0.5, 3.0, 0.1) + [high],
        "temp": steps(-40, 125, 15) + [temp],
        "sink": outputs,
        "source": outputs,
    }


def distance(value, points):
    return float(np.min(np.abs(np.asarray(points) - value)))


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_no_comparison_condition_is_in_the_fit_set(corner):
    core, high, temp = corner["vdd"], corner["params"]["vddh"], corner["temp"]
    fitted = typed_fit_set(core, high, temp)
    chosen, outputs = bench.comparison_plan(core, high, temp)
    assert len(chosen) >= 3
    for (c, h, t), pairs in zip(chosen, outputs):
        assert distance(c, fitted["core"]) >= 0.01 and 1.62 <= c <= 1.98
        assert distance(h, fitted["high"]) >= 0.02 and 4.5 <= h <= 5.5
        assert distance(t, fitted["temp"]) >= 3.0 and -40 <= t <= 125
        assert len(pairs) >= 5
        for sink, source in pairs:
            # sink nodes from 0.7 V to VDDH - 0.5 V, source nodes from 0.5 V to VDDH - 0.7 V
            assert 0.7 <= sink <= h - 0.5 and 0.5 <= source <= h - 0.7
            assert distance(sink, fitted["sink"]) >= 0.02
            assert distance(h - source, fitted["source"]) >= 0.02
        # both banks move at every step
        assert len({sink for sink, _ in pairs}) == len(pairs)
        assert len({source for _, source in pairs}) == len(pairs)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_conditions_stay_near_the_corner(corner):
    core, high, temp = corner["vdd"], corner["params"]["vddh"], corner["temp"]
    chosen, _ = bench.comparison_plan(core, high, temp)
    for c, h, t in chosen:
        assert abs(c - core) <= 0.13 and abs(h - high) <= 0.3 and abs(t - temp) <= 40
    # no two conditions share a supply or a temperature
    for column in zip(*chosen):
        assert len(set(column)) == len(chosen)


def test_deck_reading_known_answer():
    fitted = read_fit_points(1.8, 5.0, 27.0)
    typed = typed_fit_set(1.8, 5.0, 27.0)
    for name in typed:
        assert np.allclose(sorted(set(np.round(typed[name], 6))), np.round(fitted[name], 6)), name


DECK = """* fit
.param out_set={vddh/2}
.control
dc VCORE 1.62 1.98 0.04
dc VOUT 0.8 $top_end 0.1
alter VOUT dc = 0.7
dc temp -40 125 15
.endc
"""


def test_deck_reading_takes_every_sweep_and_the_corner():
    fitted = fit_points({"reference": "dc VHIGH 4.5 5.5 0.5\n", "sink": DECK, "source": DECK}, 1.8, 5.0, 30.0)
    assert list(fitted["high"]) == pytest.approx([4.5, 5.0, 5.5])
    assert 30.0 in fitted["temp"] and -40.0 in fitted["temp"]
    assert fitted["sink"][0] == pytest.approx(0.7)
    assert fitted["sink"][-1] == pytest.approx(5.2)
    assert 2.5 in fitted["source"]


@pytest.mark.parametrize("texts", [
    {"reference": "no sweep here\n", "sink": DECK, "source": DECK},
    {"reference": "dc VBIAS 0 1 0.1\n", "sink": DECK, "source": DECK},
    {"reference": "dc VHIGH 4.5 5.5 0.1\n", "sink": DECK.replace("{vddh/2}", "2.5"), "source": DECK},
    {"reference": "dc VHIGH 4.5 5.5 x\n", "sink": DECK, "source": DECK},
])
def test_deck_reading_refuses_what_it_cannot_place(texts):
    with pytest.raises(FitError):
        fit_points(texts, 1.8, 5.0, 27.0)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FitError):
        read_fit_points(1.8, 5.0, 27.0, folder=tmp_path)


def test_midpoints_skip_a_fitted_point():
    # the corner's own 1.8 V splits the middle interval, so 1.8 and its near neighbours drop out
    assert between([1.74, 1.78, 1.8, 1.82, 1.86], 1.62, 1.98, 0.015) == pytest.approx([1.76, 1.84])


def test_nearest_takes_either_side_and_refuses_too_few():
    assert nearest([1.64, 1.76, 1.84, 1.92], 1.8, 3) == pytest.approx([1.76, 1.84, 1.92])
    assert nearest([1.84, 1.76], 1.8, 1) == pytest.approx([1.76])
    with pytest.raises(FitError):
        nearest([1.76], 1.8, 2)


def test_output_points_refuse_a_fit_set_with_no_room():
    fitted = {"sink": np.arange(-0.1, 5.21, 0.005), "source": np.arange(-0.1, 5.21, 0.005)}
    with pytest.raises(FitError):
        output_points(5.0, fitted)


def test_conditions_file_lists_every_setting():
    text = conditions_file([(1.76, 4.95, 12.5), (1.84, 5.05, 42.5)],
                           [[(0.75, 0.5)] * 5, [(1.65, 1.4)] * 5])
    assert ".csparam conditions=2 points=5" in text
    assert ".csparam core_2=1.84 high_2=5.05 temp_2=42.5" in text
    assert ".csparam sink_2_5=1.65 source_2_5=1.4" in text


def test_comparison_table_signs_and_count(tmp_path):
    # two operating points: supplies deliver 190 uA and 90 uA, sinks draw 20 uA, sources push 21 uA
    row = [-190e-6, -90e-6] + [-20e-6] * 4 + [21e-6] * 4
    table = "".join(" ".join(f"0 {value:.6e}" for value in row) + "\n" for _ in range(2))
    (tmp_path / "macro_points.txt").write_text(table)
    outputs, quiescent = bench.macro_currents(tmp_path, 2)
    assert outputs.shape == (8, 2)
    assert outputs[0, 0] == pytest.approx(20e-6) and outputs[7, 1] == pytest.approx(21e-6)
    assert quiescent[0] == pytest.approx(190e-6 + 90e-6 - 84e-6)
    with pytest.raises(FitError):
        bench.macro_currents(tmp_path, 3)
