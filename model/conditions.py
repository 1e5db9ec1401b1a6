"""Conditions at which the model is compared with the macro, chosen between the fit's own points."""

import re
from pathlib import Path

import numpy as np

from fit import FitError

DECKS = Path(__file__).resolve().parent / "decks"
FIT_DECKS = {"reference": "reference.sp", "sink": "sink.sp", "source": "source.sp"}

# operating ranges of the specification
CORE_RANGE = (1.62, 1.98)
HIGH_RANGE = (4.5, 5.5)
TEMP_RANGE = (-40.0, 125.0)
SINK_OWN_V = 0.7
SINK_OTHER_V = 0.5

# The source nodes sit this far below the sink nodes, so that both banks cross their whole
# ranges together. A quarter volt keeps the sources' distance from VDDH between the fit's points.
SOURCE_BELOW_SINK_V = 0.25

# nearest distance to any fitted point, about a third of the fit's step
TOLERANCE = {"core": 0.015, "high": 0.03, "temp": 5.0, "sink": 0.03, "source": 0.03}

CONDITIONS = 3
OUTPUT_POINTS = 5

# the decks end their output sweeps this far past VDDH (top_end)
SWEEP_PAST_HIGH_V = 0.2

SWEEP_LINE = re.compile(r"^\s*dc\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I | re.M)
ALTER_LINE = re.compile(r"^\s*alter\s+VOUT\s+dc\s*=\s*(\S+)", re.I | re.M)
OUT_SET = re.compile(r"^\s*\.param\s+out_set\s*=\s*\{\s*vddh\s*/\s*2\s*\}", re.I | re.M)


def sweep(start, stop, step):
    count = int(round((stop - start) / step))
    if count < 1 or step <= 0:
        raise FitError(f"sweep {start} to {stop} in {step} is not a sweep")
    return [start + k * step for k in range(count + 1) if start + k * step <= stop + step * 1e-6]


def fit_points(texts, core, high, temp):
    """Every supply, temperature and output setting that the fit decks simulate at one corner.

    texts maps reference, sink and source to their deck's text. Each sweep runs with the
    other quantities at the corner's own values, so those join every set. Output settings are
    distances from the bank's own rail.
    """
    points = {"core": {core}, "high": {high}, "temp": {temp}, "sink": set(), "source": set()}
    quantity = {"vcore": "core", "vhigh": "high", "temp": "temp"}
    for deck, text in texts.items():
        found = SWEEP_LINE.findall(text)
        if not found:
            raise FitError(f"the {deck} deck has no dc sweep")
        for name, start, stop, step in found:
            if stop.startswith("$"):
                stop = high + SWEEP_PAST_HIGH_V
            try:
                values = sweep(float(start), float(stop), float(step))
            except ValueError:
                raise FitError(f"the {deck} deck sweeps {name} over '{start} {stop} {step}'") from None
            if name.lower() == "vout" and deck in ("sink", "source"):
                points[deck].update(values)
            elif name.lower() in quantity:
                points[quantity[name.lower()]].update(values)
            else:
                raise FitError(f"the {deck} deck sweeps {name}, which the comparison does not know")
        if deck in ("sink", "source"):
            if not OUT_SET.search(text):
                raise FitError(f"the {deck} deck does not hold its output at VDDH / 2")
            points[deck].add(high / 2)
            points[deck].update(float(value) for value in ALTER_LINE.findall(text))
    return {name: np.array(sorted({round(value, 9) for value in values})) for name, values in points.items()}


def read_fit_points(core, high, temp, folder=DECKS):
    texts = {}
    for deck, name in FIT_DECKS.items():
        try:
            texts[deck] = (Path(folder) / name).read_text()
        except OSError as error:
            raise FitError(f"fit deck {name}: {error}") from error
    return fit_points(texts, core, high, temp)


def clear_of(value, fitted, tolerance):
    return bool(np.all(np.abs(np.asarray(fitted) - value) >= tolerance))


def between(fitted, low, high, tolerance):
    """Midpoints of neighbouring fitted points inside low..high, clear of every fitted point."""
    fitted = np.unique(np.asarray(fitted, dtype=float))
    middles = (fitted[1:] + fitted[:-1]) / 2
    return [float(m) for m in middles if low - 1e-9 <= m <= high + 1e-9 and clear_of(m, fitted, tolerance)]


def nearest(candidates, centre, count):
    """The `count` candidates nearest to the corner's value, the lower one first on a tie."""
    if len(candidates) < count:
        raise FitError(f"only {len(candidates)} points between the fit's own near {centre}")
    return sorted(candidates, key=lambda value: (round(abs(value - centre), 9), value))[:count]


def comparison_conditions(core, high, temp, fitted):
    """Supply and temperature combinations near the corner, each between the fit's points.

    The k-th combination takes the k-th nearest midpoint of each quantity, so the three move
    together and no two combinations share a value.
    """
    chosen = []
    for name, (low, top), centre in (("core", CORE_RANGE, core), ("high", HIGH_RANGE, high),
                                     ("temp", TEMP_RANGE, temp)):
        chosen.append(nearest(between(fitted[name], low, top, TOLERANCE[name]), centre, CONDITIONS))
    return [tuple(round(value, 6) for value in values) for values in zip(*chosen)]


def output_points(high, fitted):
    """Sink node settings across the sink range, with every source node SOURCE_BELOW_SINK_V lower.

    Both settings must fall between the fit's output points. Returns (sink node, source node)
    pairs in volts from VSS.
    """
    low = max(SINK_OWN_V, SINK_OTHER_V + SOURCE_BELOW_SINK_V)
    top = high - SINK_OTHER_V
    usable = []
    for node in between(fitted["sink"], low, top, TOLERANCE["sink"]):
        source_u = high - (node - SOURCE_BELOW_SINK_V)
        if clear_of(source_u, fitted["source"], TOLERANCE["source"]):
            usable.append(node)
    if len(usable) < OUTPUT_POINTS:
        raise FitError(f"only {len(usable)} output settings at VDDH {high} V fall between the fit's points")
    picks = np.linspace(0, len(usable) - 1, OUTPUT_POINTS).round().astype(int)
    return [(round(usable[k], 6), round(usable[k] - SOURCE_BELOW_SINK_V, 6)) for k in picks]


def conditions_file(conditions, outputs):
    """The deck's .csparam lines: supplies and temperature of each condition, and its output settings."""
    lines = ["* comparison conditions, written by model/bench.py",
             f".csparam conditions={len(conditions)} points={OUTPUT_POINTS}"]
    for k, ((core, high, temp), pairs) in enumerate(zip(conditions, outputs), start=1):
        lines.append(f".csparam core_{k}={core:.6g} high_{k}={high:.6g} temp_{k}={temp:.6g}")
        for j, (sink, source) in enumerate(pairs, start=1):
            lines.append(f".csparam sink_{k}_{j}={sink:.6g} source_{k}_{j}={source:.6g}")
    return "\n".join(lines) + "\n"
