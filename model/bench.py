"""Command bench: fit the model from block simulations at one corner and judge it against the macro."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from conditions import comparison_conditions, conditions_file, output_points, read_fit_points  # noqa: E402
from fit import (FitError, branch_ratio, fit_branch, fit_polynomial, fit_turn_on, model_card, read_table,  # noqa: E402
                 worst_error)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
SOURCE = ROOT / "model" / "stoic_bias.va"

BLOCK_DECKS = ("reference.sp", "sink.sp", "source.sp")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; the bench runs under signoff")
    return value


def run_deck(folder, deck):
    # signoff's own time-out for the bench bounds the whole run
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / (Path(deck).stem + ".log")).write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M)
    if failed:
        raise FitError(f"ngspice failed on {folder / deck} (exit {result.returncode}); see its log")


def prepare(folder, header, netlist, decks):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(header, folder / "header.spice")
    if netlist is not None:
        shutil.copyfile(netlist, folder / "cells.spice")
    for deck in decks:
        shutil.copyfile(DECKS / deck, folder / deck)


# block simulations and the fit

def fit_corner(blocks, corner_vdd, corner_vddh, corner_temp):
    parameters = {"core_nominal": corner_vdd, "high_nominal": corner_vddh, "temp_nominal": corner_temp}

    # reference
    _, (iref, icore, ihigh) = read_table(blocks / "reference_op.txt", 3)
    reference = float(iref[0])
    if reference <= 0:
        raise FitError(f"I_REF at the operating point is {reference}")
    parameters["reference_current"] = reference
    core, (current,) = read_table(blocks / "reference_core.txt", 1)
    parameters["reference_core_slope"], parameters["reference_core_curve"] = \
        fit_polynomial(core - corner_vdd, current, reference, 2)
    temp, (current,) = read_table(blocks / "reference_temp.txt", 1)
    parameters["reference_tc1"], parameters["reference_tc2"], parameters["reference_tc3"] = \
        fit_polynomial(temp - corner_temp, current, reference, 3)
    core, (current,) = read_table(blocks / "reference_turn_on.txt", 1)
    parameters["core_on"], parameters["core_on_width"] = fit_turn_on(core, current / current[-1])
    chain_high = -float(ihigh[0])
    parameters["core_quiescent"] = -float(icore[0])

    # each bank: ratio against u, then the supplies and temperature at mid-domain
    high_quiescent = chain_high
    residuals = {}
    for bank in ("sink", "source"):
        _, (out_op, iout_op, iref_op, ihigh_op) = read_table(blocks / f"{bank}_op.txt", 4)
        delivered = -float(iout_op[0])
        ratio_op = delivered / float(iref_op[0])
        parts = [read_table(blocks / f"{bank}_out_{part}.txt", 4)[1] for part in ("low", "high")]
        node_high, node_out, iout, iref = (np.concatenate(vectors) for vectors in zip(*parts))
        u = node_out if bank == "sink" else node_high - node_out
        mid = float(out_op[0]) if bank == "sink" else corner_vddh - float(out_op[0])
        ratio = -iout / iref
        shape = fit_branch(u, ratio, mid, 0.5, float(np.median(node_high)) - 0.3)
        parameters[f"{bank}_ratio"] = shape["ratio"]
        parameters[f"{bank}_mid"] = mid
        parameters[f"{bank}_slope"] = shape["slope"]
        parameters[f"{bank}_knee"] = shape["knee"]
        parameters[f"{bank}_sharpness"] = shape["sharpness"]
        inside = (u >= 0.7) & (u <= np.median(node_high) - 0.5)
        fitted = branch_ratio(u[inside], mid, *shape.values())
        residuals[bank] = 100 * float(np.max(np.abs(fitted / ratio[inside] - 1)))
        knee = (u >= 0.05) & (u < 0.5)
        fitted = branch_ratio(u[knee], mid, *shape.values())
        residuals[f"{bank}_roll_off"] = 100 * float(np.max(np.abs(fitted / ratio[knee] - 1)))

        # the curve's value at mid-domain is the operating point's ratio
        at_mid = float(branch_ratio(mid, mid, *shape.values()))
        for sweep, key, degree, nominal in (("high", "high", 2, corner_vddh), ("core", "core", 1, corner_vdd),
                                            ("temp", "tc", 2, corner_temp)):
            scale, (_, iout, iref) = read_table(blocks / f"{bank}_{sweep}.txt", 3)
            coefficients = fit_polynomial(scale - nominal, -iout / iref, ratio_op, degree)
            if key == "tc":
                parameters[f"{bank}_tc1"], parameters[f"{bank}_tc2"] = coefficients
            elif key == "high":
                parameters[f"{bank}_high_slope"], parameters[f"{bank}_high_curve"] = coefficients
            else:
                (parameters[f"{bank}_core_slope"],) = coefficients
        if abs(at_mid / ratio_op - 1) > 1e-3:
            raise FitError(f"{bank}: the output sweep and the operating point disagree by "
                           f"{100 * (at_mid / ratio_op - 1):.3f}% at mid-domain")

        scale, (_, iout, iref) = read_table(blocks / f"{bank}_turn_on.txt", 3)
        parameters[f"{bank}_on"] = fit_turn_on(scale, (-iout / iref) / ratio_op)
        # a branch's own draw on the high supply, less what a source delivers
        own = -float(ihigh_op[0]) - chain_high
        if bank == "source":
            own -= delivered
        high_quiescent += 4 * own

    # one turn-on of the high supply serves both banks: the later of the two
    sink_on, source_on = parameters.pop("sink_on"), parameters.pop("source_on")
    parameters["high_on"], parameters["high_on_width"] = max(sink_on, source_on)
    parameters["high_quiescent"] = high_quiescent
    return parameters, residuals


# the comparison against the whole macro on transistors

def comparison_plan(corner_vdd, corner_vddh, corner_temp):
    """Supply and temperature conditions, and each one's output settings, all between the fit's points."""
    fitted = read_fit_points(corner_vdd, corner_vddh, corner_temp)
    chosen = comparison_conditions(corner_vdd, corner_vddh, corner_temp, fitted)
    return chosen, [output_points(high, fitted) for _, high, _ in chosen]


def macro_currents(folder, count):
    """Output currents (eight rows, one column a point) and quiescent currents of the comparison."""
    _, vectors = read_table(folder / "macro_points.txt", 10)
    if vectors[0].size != count:
        raise FitError(f"{folder / 'macro_points.txt'} holds {vectors[0].size} operating points, expected {count}")
    # sinks draw current out of the load sources, sources push it in
    outputs = np.array([-vectors[k] if k < 6 else vectors[k] for k in range(2, 10)])
    quiescent = -vectors[0] - vectors[1] - sum(vectors[k] for k in range(6, 10))
    return outputs, quiescent


def describe_plan(chosen, outputs):
    lines = []
    for (core, high, temp), pairs in zip(chosen, outputs):
        sinks = " ".join(f"{sink:g}" for sink, _ in pairs)
        sources = " ".join(f"{source:g}" for _, source in pairs)
        lines.append(f"compared at VDD {core:g} V, VDDH {high:g} V, {temp:g} C: sink nodes {sinks} V "
                     f"with source nodes {sources} V")
    return lines


def header_conditions(header):
    """The header's .option, .temp and .param lines, without the kit's models."""
    keep = [line for line in Path(header).read_text().splitlines()
            if re.match(r"\s*\.(option|options|temp|param)\b", line, re.I)
            and not re.search(r"mc_|corner_factor|mismatch_factor", line, re.I)]
    if not any(line.lower().startswith(".temp") for line in keep):
        raise FitError(f"{header} has no .temp line")
    return "\n".join(keep) + "\n"


def run_block(blocks, deck, header, netlist):
    """One block deck in a folder of its own, its tables then copied up to the blocks folder."""
    own = blocks / Path(deck).stem
    prepare(own, header, netlist, [deck])
    (own / ".spiceinit").write_text(block_start_up_file())
    for table in own.glob("*.txt"):
        table.unlink()
    run_deck(own, deck)
    for table in own.glob("*.txt"):
        shutil.copyfile(table, blocks / table.name)


def block_start_up_file():
    """signoff's start-up lines without HSPICE compatibility, for the block decks' .dc sweeps.

    Under ngbehavior=hsa every .dc point starts again from gmin stepping, which made these decks
    four times slower (108 s against 27 s for the reference deck at ss_cold). Without it the
    reference current moves by at most 0.015%. The comparison with the macro keeps signoff's lines.
    """
    lines = start_up_file().splitlines()
    kept = [line for line in lines if line.split() != ["set", "ngbehavior=hsa"]]
    return "\n".join(kept) + "\n"


def start_up_file():
    """signoff's ngspice start-up lines, which a folder's own .spiceinit would otherwise replace."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder and (Path(folder) / ".spiceinit").exists():
        return (Path(folder) / ".spiceinit").read_text()
    return "set num_threads=1\n"


def top_without_includes():
    lines = (ROOT / "netlist" / "stoic_bias.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner_vdd = float(environment("SIGNOFF_VDD"))
    corner_vddh = float(environment("SIGNOFF_VDDH"))
    corner_temp = float(environment("SIGNOFF_TEMP"))

    blocks = folder / "blocks"
    blocks.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=len(BLOCK_DECKS)) as pool:
        list(pool.map(lambda deck: run_block(blocks, deck, header, netlist), BLOCK_DECKS))
    parameters, residuals = fit_corner(blocks, corner_vdd, corner_vddh, corner_temp)
    card = model_card("stoic_bias_fit", parameters)
    (folder / "model_card.spice").write_text(card)
    (folder / "parameters.txt").write_text("".join(f"{k} = {v:.9g}\n" for k, v in parameters.items()))

    osdi = folder / "stoic_bias.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.exists():
        raise FitError(f"openvaf failed: {compiled.stdout}{compiled.stderr}")

    chosen, outputs = comparison_plan(corner_vdd, corner_vddh, corner_temp)
    plan = conditions_file(chosen, outputs)
    count = sum(len(pairs) for pairs in outputs)

    transistor = folder / "transistor"
    prepare(transistor, header, netlist, ["macro.sp"])
    shutil.copyfile(ROOT / "benches" / "loads.inc", transistor / "loads.inc")
    shutil.copyfile(ROOT / "benches" / "setb.inc", transistor / "setb.inc")
    (transistor / "top.spice").write_text(top_without_includes())
    (transistor / "conditions.spice").write_text(plan)
    (transistor / "dut.spice").write_text(
        ".include cells.spice\n.include top.spice\n"
        "xdut VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 PSINK1 PSINK2 PSRC1 PSRC2 EN "
        "PCODE0 PCODE1 PCODE2 PCODE3 PCODE4 PCODE5 PCODE6 PCODE7 PCODE8 PCODE9 PCODE10 PCODE11 PCODE12 PCODE13 PCODE14 PCODE15 stoic_bias_a\n.include setb.inc\n")

    model = folder / "model"
    model.mkdir(exist_ok=True)
    shutil.copyfile(DECKS / "macro.sp", model / "macro.sp")
    shutil.copyfile(ROOT / "benches" / "loads.inc", model / "loads.inc")
    (model / "header.spice").write_text(header_conditions(header))
    (model / ".spiceinit").write_text(start_up_file() + f"osdi {osdi}\n")
    (model / "conditions.spice").write_text(plan)
    (model / "dut.spice").write_text(card + "NDUT VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 stoic_bias_fit\n")

    # the decks append to their table, so nothing may be left from an earlier run
    for side in (transistor, model):
        (side / "macro_points.txt").unlink(missing_ok=True)
        run_deck(side, "macro.sp")
    measured, measured_iq = macro_currents(transistor, count)
    predicted, predicted_iq = macro_currents(model, count)

    for line in describe_plan(chosen, outputs):
        print(line)
    error, index = worst_error(predicted, measured)
    output, point = divmod(index, measured.shape[1])
    condition, setting = divmod(point, len(outputs[0]))
    core, high, temp = chosen[condition]
    names = ["SINK1", "SINK2", "SINK3", "SINK4", "SRC1", "SRC2", "SRC3", "SRC4"]
    node = outputs[condition][setting][0 if output < 4 else 1]
    print(f"worst: {names[output]} at VDD {core:g} V, VDDH {high:g} V, {temp:g} C, node {node:g} V: "
          f"model {predicted[output, point]:.6e} A, transistors {measured[output, point]:.6e} A")
    for bank in ("sink", "source"):
        print(f"{bank}_fit_residual_pct = {residuals[bank]:.5f}")
        print(f"{bank}_roll_off_residual_pct = {residuals[bank + '_roll_off']:.3f}")
    iq_error, _ = worst_error(predicted_iq, measured_iq)
    print(f"iq_error_pct = {iq_error:.4f}")
    print(f"iout_error_pct = {error:.5f}")


if __name__ == "__main__":
    try:
        main()
    except FitError as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
