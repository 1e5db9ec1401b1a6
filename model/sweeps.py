"""Long sweeps on the model at each corner's fitted parameters; writes doc/model_sweeps.rst."""

import csv
import datetime
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import header_conditions  # noqa: E402
from fit import FitError, read_table  # noqa: E402
from measure import change_pct, check_valid_range, compliance_point, slope_pct_per_unit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "signoff" / "stoic_bias.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "sweeps"
DOC = ROOT / "doc" / "model_sweeps.rst"
RUN = "signoff sim signoff/stoic_bias.toml model"


def describe_run():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "commit unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"last run on {day} at commit {commit}" + (" with uncommitted changes" if dirty else "")


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "stoic_bias.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def run_corner(name):
    fitted = FITS / name
    for needed in ("model_card.spice", "stoic_bias.osdi", "header.spice"):
        if not (fitted / needed).exists():
            raise FitError(f"{fitted / needed} is missing: run `{RUN}` first")
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(ROOT / "model" / "decks" / "sweeps.sp", folder / "sweeps.sp")
    shutil.copyfile(ROOT / "benches" / "loads.inc", folder / "loads.inc")
    (folder / "header.spice").write_text(header_conditions(fitted / "header.spice"))
    (folder / ".spiceinit").write_text(f"osdi {fitted / 'stoic_bias.osdi'}\n")
    card = (fitted / "model_card.spice").read_text()
    (folder / "dut.spice").write_text(card + "NDUT VDD VDDH VSS SINK1 SINK2 SINK3 SINK4 SRC1 SRC2 SRC3 SRC4 stoic_bias_fit\n")
    result = subprocess.run(["ngspice", "-b", "sweeps.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweeps.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise FitError(f"ngspice failed in {folder}; see sweeps.log")
    return folder


def figures(folder):
    found = {}
    for sweep, unit in (("high", "V"), ("core", "V"), ("temp", "C")):
        axis, (sink, source) = read_table(folder / f"sweep_{sweep}.txt", 2)
        for bank, current in (("sink", -sink), ("source", source)):
            found[f"{bank}_{sweep}_change_pct"] = change_pct(current)
            found[f"{bank}_{sweep}_slope_pct_per_{unit}"] = slope_pct_per_unit(axis, current)
            if sweep == "temp":
                found[f"{bank}_current_min_ua"] = 1e6 * float(current.min())
                found[f"{bank}_current_max_ua"] = 1e6 * float(current.max())
    for bank in ("sink", "source"):
        _, (high, node, current) = read_table(folder / f"sweep_{bank}_load.txt", 3)
        current = -current if bank == "sink" else current
        u = node if bank == "sink" else high - node
        check_valid_range(u, high)
        mid = float(np.interp(np.median(high) / 2, u, current)) if bank == "sink" else \
            float(np.interp(np.median(high) / 2, u[::-1], current[::-1]))
        inside = (u >= 0.7) & (u <= high - 0.5)
        found[f"{bank}_current_mid_ua"] = 1e6 * mid
        found[f"{bank}_range_shift_pct"] = change_pct(current[inside])
        found[f"{bank}_compliance_1pct_v"] = compliance_point(u, current, mid, 0.01)
        found[f"{bank}_compliance_01pct_v"] = compliance_point(u, current, mid, 0.001)
    return found


ROWS = [
    ("Output current at mid-domain, corner supplies and temperature", "current_mid_ua", "uA", None),
    ("Least output current, -40 to 125 C", "current_min_ua", "uA", None),
    ("Greatest output current, -40 to 125 C", "current_max_ua", "uA", None),
    ("Change over -40 to 125 C", "temp_change_pct", "%", None),
    ("Mean temperature slope", "temp_slope_pct_per_C", "%/C", None),
    ("Change over VDDH 4.5 to 5.5 V", "high_change_pct", "%", None),
    ("Slope against VDDH", "high_slope_pct_per_V", "%/V", None),
    ("Change over VDD 1.62 to 1.98 V", "core_change_pct", "%", 2.0),
    ("Slope against VDD", "core_slope_pct_per_V", "%/V", None),
    ("Shift over the output range", "range_shift_pct", "%", 0.2),
    ("Compliance, 1% below mid-domain (from own rail)", "compliance_1pct_v", "V", None),
    ("Compliance, 0.1% below mid-domain (from own rail)", "compliance_01pct_v", "V", None),
]


def document(table, names):
    lines = [
        ".. Generated by model/sweeps.py (make sweeps). Edit the script, not this file.",
        "",
        "Model sweeps",
        "============",
        "",
        "Every figure on this page is a model figure. It comes from the Verilog-A model with the "
        f"parameter set that ``{RUN}`` fitted at each corner, swept in ngspice by ``make sweeps`` "
        f"({describe_run()}). "
        "The supplies and temperature are swept one at a time from the corner's own conditions, "
        "with every output at mid-domain. The load sweep moves one bank in 5 mV steps from its own "
        "rail to the other, which keeps it inside the model's valid range. Where the specification gives a limit for the same figure on transistors, "
        "the limit is shown and a figure beyond it is marked MISS.",
        "",
    ]
    for bank, title in (("sink", "Sinks"), ("source", "Sources")):
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Figure\n     - Unit\n     - Limit\n" + "".join(f"     - {n}\n" for n in names).rstrip("\n"))
        for label, key, unit, limit in ROWS:
            cells = []
            for name in names:
                value = table[name][f"{bank}_{key}"]
                text = f"{value:.4g}"
                if limit is not None and value > limit:
                    text += " MISS"
                cells.append(text)
            limit_text = f"at most {limit:g}" if limit is not None else ""
            lines.append(f"   * - {label}\n     - {unit}\n     - {limit_text}\n"
                         + "".join(f"     - {c}\n" for c in cells).rstrip("\n"))
        lines.append("")
    return "\n".join(lines) + "\n"


def main():
    names = corners()
    table = {}
    for name in names:
        table[name] = figures(run_corner(name))
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "value"])
        for name in names:
            for key, value in table[name].items():
                writer.writerow([name, key, f"{value:.9g}"])
    DOC.write_text(document(table, names))
    misses = [(name, key) for name in names for _, key, _, limit in ROWS for bank in ("sink", "source")
              if limit is not None and table[name][f"{bank}_{key}"] > limit]
    print(f"model sweeps at {len(names)} corners written to {DOC.relative_to(ROOT)}; {len(misses)} misses")


if __name__ == "__main__":
    try:
        main()
    except FitError as failure:
        print(f"model sweeps failed: {failure}", file=sys.stderr)
        sys.exit(1)
