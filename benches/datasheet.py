"""Run the datasheet benches at the five corners and collect their figures and curves under build/datasheet."""

import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/datasheet.toml"
LIMITS = ROOT / "signoff/stoic_bias.limits.toml"
OUTPUT = ROOT / "build/datasheet"
WORKERS = 2
TYPICAL = "tt"

# bench, the figures that every run must print, and the curves that it writes
BENCHES = {
    "compliance": (
        ["high_supply_v", "sink_mid_ua", "sink_compliance_1pct_v", "sink_compliance_0p1pct_v",
         "source_mid_ua", "source_compliance_1pct_v", "source_compliance_0p1pct_v",
         "sink_rout_own_gohm", "sink_rout_mid_gohm", "sink_rout_other_gohm",
         "source_rout_own_gohm", "source_rout_mid_gohm", "source_rout_other_gohm"],
        ["compliance_sink_rail.txt", "compliance_sink_domain.txt",
         "compliance_source_rail.txt", "compliance_source_domain.txt"]),
    "startup_wave": (["iref_final_ua", "sink1_final_ua", "source1_final_ua"], ["startup_wave.txt"]),
    "high_supply": (
        ["iout_change_pct", "sink_change_pct", "source_change_pct",
         "sink_sensitivity_pct_per_v", "source_sensitivity_pct_per_v"], []),
    "noise": (
        [f"{bank}_{name}" for bank in ("sink", "source") for name in (
            "noise_10hz_pa", "noise_1khz_pa", "noise_100khz_pa", "noise_total_na",
            "beta_resistor_1khz_pa", "vcm_resistor_1khz_pa", "vcp_resistor_1khz_pa",
            "vcn_resistor_1khz_pa", "beta_resistor_total_na")], []),
    "loop_wave": (
        [f"{bank}_{name}" for bank in ("sink", "source") for name in ("pm_deg", "unity_mhz", "dc_gain_db")],
        ["loop_wave_sink.txt", "loop_wave_source.txt"]),
    "overdrive": (
        [f"own_rail_{bank}_{offset}_ua" for bank in ("sink", "source") for offset in ("0v", "0p1v", "0p2v", "0p3v")]
        + ["other_rail_sink_ua", "other_rail_source_ua", "off_above_sink_ua", "off_above_source_ua",
           "off_above_high_return_ua", "off_below_sink_ua", "off_below_source_ua", "off_pin_offset_mv"], []),
    "supply_rejection": (
        ["sink_dc_ua", "source_dc_ua"]
        + [f"{bank}_{supply}_{point}_{unit}" for bank in ("sink", "source") for supply in ("high", "core")
           for point in ("1khz", "10mhz") for unit in ("ua_per_v", "db")]
        + [f"{bank}_high_{point}_ua_per_v" for bank in ("sink", "source") for point in ("10khz", "100khz", "1mhz")],
        ["supply_rejection_high.txt", "supply_rejection_core.txt"]),
    "absent_supply": (
        ["core_alone_core_ua", "core_alone_high_ua", "high_alone_core_ua", "high_alone_high_ua",
         "clamp_high_return_ma", "clamp_sources_in_ma"], []),
    "quiescent": (["iq_ua"], []),
    "prog_code": (["iref_ua", "sink_worst_error_pct", "source_worst_error_pct"]
                  + [f"{output}_ua_k{code}" for output in ("psink1", "psink2", "psrc1", "psrc2") for code in range(16)],
                  []),
    "crosstalk": (
        ["crosstalk_peak_pct", "sink_peak_pct", "source_peak_pct", "crosstalk_settle_us",
         "overload_settle_us", "release_settle_us", "source1_headroom_v", "sink1_change_pct",
         "source1_change_pct", "smallest_ua"], []),
    "output_capacitance": (
        [f"{bank}{number}_cap_{point}_ff" for bank in ("sink", "source") for number in ("1", "2", "3", "4", "")
         for point in ("100khz", "1mhz")] + ["cal_cap_ff", "cal_cap_100khz_ff"], []),
}

# benches whose rows are set at the typical corner alone
TYPICAL_ONLY = {"output_capacitance"}

# The plain cascode comparison's I-V curve, output resistance, supply rejection, crosstalk and
# output capacitance, each at the corners named. Its figures and curves are filed under the label,
# so they stay apart from the product's.
PLAIN = [("benches/datasheet_plain.toml", "compliance", "plain_compliance", [TYPICAL]),
         ("benches/datasheet_plain.toml", "supply_rejection", "plain_supply_rejection", [TYPICAL]),
         ("benches/datasheet_plain.toml", "crosstalk", "plain_crosstalk", [TYPICAL, "ss_cold"]),
         ("benches/datasheet_plain.toml", "output_capacitance", "plain_output_capacitance", [TYPICAL])]

# The mismatch bench runs with 30 samples at the corners where the specification asks for them.
MISMATCH = ("mismatch", ["tt", "ss_cold"], 30,
            [f"{bank}{number}_dev_pct" for bank in ("sink", "source") for number in range(1, 5)])

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def corner_names(limits=LIMITS):
    names = [corner["name"] for corner in tomllib.loads(limits.read_text()).get("corner", [])]
    if TYPICAL not in names or len(names) < 3:
        raise SystemExit(f"{limits} does not give the typical corner and two extremes")
    return names


def jobs(corners, benches=None):
    """Every run of make datasheet, or those of the named benches alone."""
    wanted = set(benches or [*BENCHES, MISMATCH[0]])
    unknown = wanted - {*BENCHES, MISMATCH[0]}
    if unknown:
        raise SystemExit(f"no datasheet bench {', '.join(sorted(unknown))}")
    for bench in BENCHES:
        if bench in wanted:
            for corner in [TYPICAL] if bench in TYPICAL_ONLY else corners:
                yield dict(bench=bench, corner=corner, samples=0, tag=f"{bench}.{corner}")
    bench, mismatch_corners, samples, _ = MISMATCH
    if bench in wanted:
        for corner in mismatch_corners:
            yield dict(bench=bench, corner=corner, samples=samples, tag=f"{bench}.{corner}")
    for config, bench, label, plain_corners in PLAIN:
        if bench in wanted:
            for corner in plain_corners:
                if corner not in corners:
                    raise SystemExit(f"{label} runs at {corner}, which is not a corner of the limits")
                yield dict(bench=bench, corner=corner, samples=0, tag=f"{label}.{corner}", config=config,
                           label=label)


def command(job, runs):
    line = ["signoff", "sim", job.get("config", CONFIG), job["bench"], "--corner", job["corner"], "-j", "1",
            "--out", str((runs / job["tag"]).relative_to(ROOT))]
    if job["samples"]:
        line += ["--samples", str(job["samples"])]
    return line


def run(job, runs):
    line = command(job, runs)
    started = time.monotonic()
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    log = " ".join(line) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n"
    (runs / f"{job['tag']}.log").write_text(log)
    print(f"{job['tag']}: exit {result.returncode} after {seconds:.0f} s", flush=True)
    return result.returncode, seconds


def read_figures(text, required):
    """Every figure printed once as 'name = number' in one run log, which must hold the required ones."""
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} reads '{value}', which is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} reads {value}")
        found[name] = number
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return found


def run_folders(out, bench, corner, samples):
    """The run folders of one signoff sim call, as (sample, folder), sample 0 for a plain run."""
    base = out / "spec" / bench
    if not samples:
        folder = base / corner
        if not folder.is_dir():
            raise ValueError(f"no run folder {folder}")
        return [(0, folder)]
    found = []
    for folder in base.iterdir() if base.is_dir() else []:
        match = SAMPLE_FOLDER.match(folder.name)
        if match and match["corner"] == corner:
            found.append((int(match["sample"]), folder))
    if sorted(sample for sample, _ in found) != list(range(1, samples + 1)):
        raise ValueError(f"{base} holds {len(found)} of the {samples} samples at {corner}")
    return sorted(found)


def read_rows(out, bench, corner):
    """signoff's own verdicts of the run, from its values.csv."""
    table = out / "spec/values.csv"
    if not table.exists():
        return []
    with table.open(newline="") as handle:
        return [dict(bench=bench, corner=corner, **row) for row in csv.DictReader(handle)]


def only_missed(out):
    """Whether signoff sim exited 1 for missed rows alone, every run having measured its rows.

    A binding row that reads past its limit ends signoff sim with exit 1, as a void run does, and
    only the status column of its table tells the two apart. A void run leaves its rows not measured.
    """
    table = out / "spec/table.md"
    if not table.exists():
        return False
    statuses = []
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        statuses.append(cells[-1])
    missed = [status for status in statuses if status.startswith("missed")]
    return bool(missed) and all(status.startswith(("met", "missed")) for status in statuses)


def collect(job, runs, curves):
    """Figures, rows and curves of one finished job, or a ValueError saying why the run is void."""
    out = runs / job["tag"]
    log = runs / f"{job['tag']}.log"
    text = log.read_text() if log.exists() else ""
    exit_code = re.search(r"^exit (-?\d+)$", text, re.MULTILINE)
    if exit_code is None:
        raise ValueError("signoff sim left no log")
    if exit_code[1] != "0" and not (exit_code[1] == "1" and only_missed(out)):
        raise ValueError(f"signoff sim exited {exit_code[1]}")

    if job["samples"]:
        required, wanted = MISMATCH[3], []
    else:
        required, wanted = BENCHES[job["bench"]]
    figures = []
    for sample, folder in run_folders(out, job["bench"], job["corner"], job["samples"]):
        run_log = folder / "run.log"
        if not run_log.exists():
            raise ValueError(f"no {run_log}")
        for name, value in read_figures(run_log.read_text(), required).items():
            figures.append(dict(bench=job.get("label", job["bench"]), corner=job["corner"], sample=sample or "", figure=name,
                                value=f"{value:.10g}"))
        for curve in wanted:
            source = folder / curve
            if not source.exists() or source.stat().st_size == 0:
                raise ValueError(f"no curve {curve}")
            target = curves / job["corner"] / (f"{job['label']}_{curve}" if "label" in job else curve)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(source, target)
    return figures, read_rows(out, job.get("label", job["bench"]), job["corner"])


def summarise(figures, typical=TYPICAL):
    """Least, typical and greatest value of every figure over the corners, sampled runs aside."""
    by_figure = {}
    for line in figures:
        if line["sample"] != "":
            continue
        by_figure.setdefault((line["bench"], line["figure"]), []).append((float(line["value"]), line["corner"]))
    summary = []
    for (bench, figure), values in by_figure.items():
        corners = [corner for _, corner in values]
        if len(set(corners)) != len(corners):
            raise ValueError(f"{bench}.{figure} has two values at one corner")
        typical_values = [value for value, corner in values if corner == typical]
        if not typical_values:
            raise ValueError(f"{bench}.{figure} has no value at {typical}")
        least = min(values)
        greatest = max(values)
        summary.append(dict(bench=bench, figure=figure, least=least[0], least_corner=least[1],
                            typical=typical_values[0], greatest=greatest[0], greatest_corner=greatest[1]))
    return summary


def write_csv(path, lines, columns):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        writer.writerows(lines)


def describe_run(started):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    return f"{state}, {version}, started {started.strftime('%Y-%m-%d %H:%M UTC')}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", help="these benches alone (the collection then holds only them)")
    arguments = parser.parse_args(argv)
    corners = corner_names()
    todo = list(jobs(corners, arguments.benches))
    runs = OUTPUT / "runs"
    curves = OUTPUT / "curves"

    # Old results go first, so a failed run leaves nothing behind that could be plotted.
    shutil.rmtree(OUTPUT, ignore_errors=True)
    runs.mkdir(parents=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    state = describe_run(started)
    clock = time.monotonic()

    # One output folder a job, so no two runs of a bench share one.
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda job: run(job, runs), todo))
    elapsed = time.monotonic() - clock

    figures, rows, problems = [], [], []
    for job in todo:
        try:
            job_figures, job_rows = collect(job, runs, curves)
        except ValueError as error:
            problems.append(f"{job['tag']}: {error}")
            continue
        figures += job_figures
        rows += job_rows
    if problems:
        shutil.rmtree(curves, ignore_errors=True)
        print("void runs, nothing collected:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1

    summary = summarise(figures)
    write_csv(OUTPUT / "figures.csv", figures, ["bench", "corner", "sample", "figure", "value"])
    write_csv(OUTPUT / "rows.csv", rows, ["bench", "corner", "row", "where", "value", "unit", "netlist"])
    write_csv(OUTPUT / "summary.csv", summary,
              ["bench", "figure", "least", "least_corner", "typical", "greatest", "greatest_corner"])
    only = f", benches {' '.join(arguments.benches)} alone" if arguments.benches else ""
    (OUTPUT / "run.txt").write_text(f"{state}, {elapsed / 60:.1f} minutes for {len(todo)} "
                                    f"signoff sim calls, {WORKERS} at a time{only}\n")

    width = max(len(f"{line['bench']}.{line['figure']}") for line in summary)
    for line in summary:
        print(f"{line['bench'] + '.' + line['figure']:<{width}}  {line['least']:>12.6g} ({line['least_corner']})"
              f"  {line['typical']:>12.6g}  {line['greatest']:>12.6g} ({line['greatest_corner']})")
    print(f"wrote {len(figures)} figures to {(OUTPUT / 'figures.csv').relative_to(ROOT)} "
          f"in {elapsed / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
