"""Parameter fit of the stoic-bias model and its error against the transistors."""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


# ngspice wrdata tables

def read_table(path, count):
    """Read a wrdata file of `count` vectors: returns the scale and a list of vectors.

    wrdata writes a (scale, value) pair of columns for every vector. Anything else, a short
    file or a value that is not a finite number fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error}") from error
    if not lines:
        raise FitError(f"{path}: no rows")
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise FitError(f"{path}: expected {2 * count} columns, found rows of {[len(line) for line in lines[:3]]}")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not a finite number")
    scale = table[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=1e-12):
            raise FitError(f"{path}: the scale columns differ")
    return scale, [table[:, column] for column in range(1, 2 * count, 2)]


# the model's own functions, as in stoic_bias.va

def compliance(u, knee, sharpness):
    x = np.asarray(u, dtype=float) / knee
    size = np.sqrt(x * x + 1e-12)
    return x / size * np.tanh(size ** sharpness) ** (1.0 / sharpness)


def turn_on(v, threshold, width):
    return 0.5 * (1.0 + np.tanh(0.5 * (np.asarray(v, dtype=float) - threshold) / width))


def polynomial(delta, coefficients):
    """1 + c1 d + c2 d^2 + ..., the form of every supply and temperature term."""
    delta = np.asarray(delta, dtype=float)
    total = np.ones_like(delta)
    for power, coefficient in enumerate(coefficients, start=1):
        total = total + coefficient * delta ** power
    return total


# fits

def fit_polynomial(delta, value, nominal, degree):
    """Coefficients c1..cN of value / nominal = 1 + c1 d + ... + cN d^N, by least squares.

    The curve passes through the nominal value at d = 0, where the nominal comes from the
    operating point at the corner, so the model reproduces that point exactly.
    """
    delta = np.asarray(delta, dtype=float)
    value = np.asarray(value, dtype=float)
    if delta.shape != value.shape or delta.size <= degree:
        raise FitError(f"need more than {degree} points of equal length, got {delta.size} and {value.size}")
    if not nominal or not math.isfinite(nominal):
        raise FitError(f"nominal value {nominal!r} is unusable")
    basis = np.column_stack([delta ** power for power in range(1, degree + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, value / nominal - 1.0, rcond=None)
    return [float(c) for c in coefficients]


def fit_branch(u, ratio, mid, knee_end, flat_end):
    """Ratio, slope, knee and sharpness of one bank from its ratio against u.

    u is the output's distance from its own rail. The ratio and slope come from the flat part
    (knee_end to flat_end), and the knee and sharpness from the roll-off below it, so that the
    roll-off's shape cannot tilt the line inside the range.
    """
    u = np.asarray(u, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if u.shape != ratio.shape:
        raise FitError("u and ratio differ in length")
    flat = (u >= knee_end) & (u <= flat_end)
    rolling = (u >= 0.02) & (u < knee_end)
    if np.count_nonzero(flat) < 8 or np.count_nonzero(rolling) < 8:
        raise FitError(f"{np.count_nonzero(flat)} flat and {np.count_nonzero(rolling)} roll-off points; "
                       "each part needs eight")
    if np.any(ratio[flat | rolling] <= 0):
        raise FitError("a ratio in the fitted range is not positive")

    # The line comes from the flat part and the knee from the roll-off, in turns, each with the
    # other held. The roll-off's tail is divided out of the flat part, so the line is not tilted.
    roll_off = (0.1, 1.0)
    for _ in range(12):
        flat_ratio = ratio[flat] / compliance(u[flat], *roll_off)
        slope, intercept = np.polyfit(u[flat] - mid, flat_ratio, 1)
        line = (float(intercept), float(slope / intercept))

        def residual(p):
            return branch_ratio(u[rolling], mid, *line, *p) / ratio[rolling] - 1.0

        result = least_squares(residual, roll_off, bounds=([0.005, 0.2], [2.0, 10.0]),
                               x_scale=[0.05, 0.5], xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if not result.success:
            raise FitError(f"roll-off fit did not converge: {result.message}")
        roll_off = tuple(float(x) for x in result.x)
    names = ("ratio", "slope", "knee", "sharpness")
    return dict(zip(names, (*line, *roll_off)))


def branch_ratio(u, mid, ratio, slope, knee, sharpness):
    return ratio * (1.0 + slope * (np.asarray(u, dtype=float) - mid)) * compliance(u, knee, sharpness)


def fit_turn_on(v, fraction):
    """Threshold and width of the smooth step that a supply's turn-on follows."""
    v = np.asarray(v, dtype=float)
    fraction = np.asarray(fraction, dtype=float)
    if v.shape != fraction.shape or v.size < 5:
        raise FitError("turn-on needs at least five points of equal length")
    if fraction.max() < 0.9 or fraction.min() > 0.1:
        raise FitError("the turn-on sweep does not cover the step")
    threshold = float(np.interp(0.5, np.maximum.accumulate(fraction), v))
    result = least_squares(lambda p: turn_on(v, p[0], p[1]) - fraction, [threshold, 0.05],
                           bounds=([v.min(), 1e-3], [v.max(), 1.0]), max_nfev=2000)
    if not result.success:
        raise FitError(f"turn-on fit did not converge: {result.message}")
    return float(result.x[0]), float(result.x[1])


# the figure judged against the transistors

def worst_error(model, transistor):
    """Largest |model - transistor| / |transistor| in percent, and the index where it occurs."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise FitError(f"model and transistor currents differ in shape: {model.shape} and {transistor.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise FitError("a current is not a finite number")
    if np.any(transistor == 0):
        raise FitError("a transistor current is exactly zero, so its relative error is undefined")
    error = np.abs(model - transistor) / np.abs(transistor)
    index = int(np.argmax(error))
    return 100.0 * float(error.flat[index]), index


# model card

def model_card(name, parameters):
    body = "\n".join(f"+ {key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} stoic_bias_model\n{body}\n"
