#!/usr/bin/env python3
"""Total MOSFET gate area of a top subcircuit, summed through its hierarchy from the SPICE netlists."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The product and the plain cascode comparison. Both tops carry the name stoic_bias, because the
# benches instantiate that name.
DESIGNS = (
    ("bootstrapped", ROOT / "netlist" / "stoic_bias.spice", "stoic_bias"),
    ("plain cascode", ROOT / "netlist" / "plain_cascode.spice", "stoic_bias"),
)

KIT_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    parameters: dict


@dataclass
class Subcircuit:
    name: str
    instances: list = field(default_factory=list)


def logical_lines(path):
    """Lines of a SPICE file with comments dropped and '+' continuations joined, with line numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def parse_instance(path, number, tokens):
    """An X or M card: nodes, then the cell or model name, then key=value parameters."""
    first_pair = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_pair < 3:
        raise NetlistError(f"{path}:{number}: instance {tokens[0]} has no cell name")
    parameters = {}
    for pair in tokens[first_pair:]:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise NetlistError(f"{path}:{number}: garbled parameter '{pair}' on {tokens[0]}")
        parameters[key.lower()] = value
    return Instance(tokens[0], tokens[first_pair - 1].lower(), parameters)


def read_netlist(path, subcircuits=None, seen=None):
    """Every subcircuit defined in a file and the files it includes."""
    path = Path(path).resolve()
    subcircuits = {} if subcircuits is None else subcircuits
    seen = set() if seen is None else seen
    if path in seen:
        return subcircuits
    seen.add(path)
    current = None
    for number, line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".include":
            if len(tokens) != 2:
                raise NetlistError(f"{path}:{number}: .include needs exactly one file")
            read_netlist(path.parent / tokens[1].strip("'\""), subcircuits, seen)
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            name = tokens[1].lower()
            if name in subcircuits:
                raise NetlistError(f"{path}:{number}: subcircuit {name} defined twice")
            current = Subcircuit(name)
            subcircuits[name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif keyword[0] in "xm" and current is not None:
            current.instances.append(parse_instance(path, number, tokens))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def number(instance, key, default=None):
    value = instance.parameters.get(key)
    if value is None:
        if default is None:
            raise NetlistError(f"{instance.name} ({instance.cell}) has no {key.upper()}")
        return default
    if not NUMBER.match(value):
        raise NetlistError(f"{instance.name}: {key.upper()}={value} is not a plain number in um")
    return float(value)


def gate_area(subcircuits, top, stack=()):
    """Gate area in um2 of one subcircuit, W*L*m of every kit MOSFET below it. W is the total over nf fingers."""
    name = top.lower()
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    if name in stack:
        raise NetlistError(f"subcircuit {top} instantiates itself")
    total = 0.0
    for instance in subcircuits[name].instances:
        copies = number(instance, "m", 1.0)
        if KIT_MOSFET.match(instance.cell):
            total += number(instance, "w") * number(instance, "l") * copies
        elif instance.cell in subcircuits:
            total += gate_area(subcircuits, instance.cell, stack + (name,)) * copies
        elif not KIT_DEVICE.match(instance.cell):
            raise NetlistError(f"{instance.name} in {top} instantiates {instance.cell}, which is not defined")
    return total


def block_areas(subcircuits, top):
    """Area of each instance directly under the top, grouped by the cell it instantiates."""
    groups = {}
    for instance in subcircuits[top.lower()].instances:
        if instance.cell in subcircuits:
            area = gate_area(subcircuits, instance.cell) * number(instance, "m", 1.0)
            count, total = groups.get(instance.cell, (0, 0.0))
            groups[instance.cell] = (count + 1, total + area)
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", nargs=2, action="append", metavar=("FILE", "TOP"),
                        help="a netlist and its top subcircuit (default: the product and the plain design)")
    options = parser.parse_args(argv)
    designs = [(f"{top} in {file}", Path(file), top) for file, top in options.netlist] if options.netlist else DESIGNS

    totals = []
    try:
        for label, path, top in designs:
            subcircuits = read_netlist(path)
            total = gate_area(subcircuits, top)
            totals.append(total)
            print(f"{label}: {total:.1f} um2 of gate ({path.name}, top {top})")
            for cell, (count, area) in sorted(block_areas(subcircuits, top).items()):
                print(f"    {cell:<24} x{count}  {area:10.1f} um2")
    except NetlistError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    if len(totals) == 2:
        print(f"ratio, second to first: {totals[1] / totals[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
