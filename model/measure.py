"""Figures read off the model's sweeps."""

import numpy as np

from fit import FitError

# The model holds from an output's own rail to this far past the other rail. Past its own rail
# the transistors conduct backwards through the output stack far more than the model says.
VALID_PAST_OTHER_RAIL_V = 0.3
# sweeps that end on the own rail land within this of it
RAIL_TOLERANCE_V = 1e-3


def checked(*vectors):
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size < 2:
        raise FitError("the sweep's vectors are empty or differ in length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("a sweep value is not a finite number")
    return arrays


def check_valid_range(u, high):
    """Refuse a sweep whose distance u from the own rail leaves the model's valid range."""
    u, high = checked(u, high)
    if np.any(u < -RAIL_TOLERANCE_V) or np.any(u > high + VALID_PAST_OTHER_RAIL_V + RAIL_TOLERANCE_V):
        raise FitError(f"the sweep runs from {u.min():.4g} V to {u.max():.4g} V from the own rail, outside "
                       f"the model's valid range of 0 V to VDDH + {VALID_PAST_OTHER_RAIL_V} V")


def change_pct(current):
    """Spread of a current over a sweep, in percent of its mean."""
    current, _ = checked(current, current)
    mean = np.mean(current)
    if mean == 0:
        raise FitError("the current's mean is zero")
    return 100.0 * float((current.max() - current.min()) / abs(mean))


def slope_pct_per_unit(axis, current):
    """Least-squares slope of a current against its axis, in percent of its mean per unit."""
    axis, current = checked(axis, current)
    slope, _ = np.polyfit(axis, current, 1)
    return 100.0 * float(slope / np.mean(current))


def compliance_point(u, current, reference, fraction):
    """Smallest distance from the own rail beyond which the current stays within `fraction`
    of `reference` all the way to the end of the sweep."""
    u, current = checked(u, current)
    if reference <= 0 or not 0 < fraction < 1:
        raise FitError("the reference must be positive and the fraction between 0 and 1")
    order = np.argsort(u)
    u, current = u[order], current[order]
    outside = np.abs(current / reference - 1) > fraction
    if not outside.any():
        raise FitError("the sweep never leaves the band, so it does not reach the roll-off")
    last = int(np.flatnonzero(outside)[-1])
    if last == u.size - 1:
        raise FitError("the current is outside the band at the end of the sweep")
    # between the last point outside and the first inside, on a straight line
    a, b = current[last] / reference - 1, current[last + 1] / reference - 1
    edge = fraction if a > 0 else -fraction
    return float(u[last] + (edge - a) / (b - a) * (u[last + 1] - u[last]))
