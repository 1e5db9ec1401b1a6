"""Figures read off the model's sweeps."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from fit import FitError  # noqa: E402
from measure import change_pct, compliance_point, slope_pct_per_unit  # noqa: E402


def test_change_known_answer():
    assert change_pct([19.9, 20.0, 20.1]) == pytest.approx(1.0)
    assert change_pct([-19.9, -20.0, -20.1]) == pytest.approx(1.0)


def test_slope_known_answer_and_sign():
    axis = np.linspace(1.62, 1.98, 10)
    assert slope_pct_per_unit(axis, 20 * (1 + 0.01 * (axis - 1.8))) == pytest.approx(1.0, rel=1e-3)
    assert slope_pct_per_unit(axis, 20 * (1 - 0.01 * (axis - 1.8))) == pytest.approx(-1.0, rel=1e-3)


def test_compliance_known_answer():
    # a current that is 2% low at 0.1 V and flat from 0.3 V: the 1% edge lies halfway at 0.2 V
    u = np.array([0.0, 0.1, 0.3, 0.5, 1.0])
    current = np.array([0.0, 0.98, 1.0, 1.0, 1.0])
    assert compliance_point(u, current, 1.0, 0.01) == pytest.approx(0.2)


def test_compliance_reads_either_sweep_direction():
    u = np.array([0.0, 0.1, 0.3, 0.5, 1.0])
    current = np.array([0.0, 0.98, 1.0, 1.0, 1.0])
    assert compliance_point(u[::-1], current[::-1], 1.0, 0.01) == pytest.approx(0.2)


def test_compliance_takes_the_last_excursion():
    # a bump above the band at 0.6 V counts too, so the edge moves past it
    u = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    current = np.array([0.0, 1.0, 1.0, 1.02, 1.0, 1.0])
    assert compliance_point(u, current, 1.0, 0.01) == pytest.approx(0.7)


@pytest.mark.parametrize("u, current", [
    ([0.0, 1.0], [1.0, 1.0]),           # never leaves the band
    ([0.0, 1.0], [1.0, 0.5]),           # outside at the end
    ([0.0, 1.0, 2.0], [0.0, 1.0]),      # lengths differ
    ([0.0, 1.0], [0.0, float("nan")]),  # not finite
])
def test_compliance_refuses_bad_sweeps(u, current):
    with pytest.raises(FitError):
        compliance_point(u, current, 1.0, 0.01)


def test_change_refuses_empty_or_zero():
    with pytest.raises(FitError):
        change_pct([])
    with pytest.raises(FitError):
        change_pct([1.0, -1.0])
