"""Run each block's shortest bench at the crossings in benches/crossing_corners.toml and write doc/crossings.rst."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "benches/crossing_corners.toml"
MACRO = "benches/crossings.toml"
DIAGNOSTICS = "benches/crossings_diagnostics.toml"
RUNS = ROOT / "build/crossings"
DOCUMENT = ROOT / "doc/crossings.rst"
WORKERS = 4

# configuration, bench, its block, the ramps it runs at, and the figures without a row that go in the table
BENCHES = [
    (MACRO, "startup", "beta_reference", [10, 1000], ["final_ua"]),
    (MACRO, "ratio", "master_array, cross_domain, sink_mirror, source_mirror", [None], ["iref_ua", "sink_x_offset_mv", "source_x_offset_mv"]),
    (MACRO, "sink_swing", "sink_branch", [None], []),
    (MACRO, "source_swing", "source_branch", [None], []),
    (MACRO, "sink_loop", "sink_branch", [None], []),
    (MACRO, "source_loop", "source_branch", [None], []),
    (DIAGNOSTICS, "diagnostics", "every block, device level", [None], []),
]

ROW_LINE = re.compile(r"^row (?P<name>[^,]+), (?P<verdict>[^:]+): (?P<rest>.*)$", re.MULTILINE)
ROW_FIGURE = re.compile(r"^(?P<value>\S+) (?P<unit>\S+) \((?P<limit>[^)]*)\) at ")
FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: [\w=.]+)?: (?P<figures>.*)$", re.MULTILINE)
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")


def crossing_names(config=CORNERS):
    names = [corner["name"] for corner in tomllib.loads(config.read_text()).get("corner", [])]
    if not names:
        raise SystemExit(f"{config} names no crossing")
    return names


def jobs(crossings):
    for crossing in crossings:
        for config, bench, block, ramps, extra in BENCHES:
            for ramp in ramps:
                tag = f"{bench}.{crossing}" + (f".ramp{ramp}" if ramp else "")
                command = ["signoff", "sim", config, bench, "--corner", crossing, "-j", "1",
                           "--out", f"build/crossings/{tag}"]
                if ramp:
                    command += ["--at", f"ramp_us={ramp}"]
                yield dict(tag=tag, config=config, bench=bench, block=block, crossing=crossing, ramp=ramp, extra=extra,
                           command=command)


def run(job):
    result = subprocess.run(job["command"], cwd=ROOT, capture_output=True, text=True)
    log = " ".join(job["command"]) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n"
    (RUNS / f"{job['tag']}.log").write_text(log)


def read_run(job, text):
    """The rows that signoff judged in one run, and the figures asked for in the job."""
    rows = []
    for match in ROW_LINE.finditer(text):
        figure = ROW_FIGURE.match(match["rest"])
        if figure:
            rows.append(dict(name=match["name"], verdict=match["verdict"], value=figure["value"],
                             unit=figure["unit"], limit=figure["limit"]))
        else:
            rows.append(dict(name=match["name"], verdict=match["verdict"], value="", unit="",
                             limit=match["rest"]))
    figures = {}
    for match in FIGURE_LINE.finditer(text):
        if match["bench"] == job["bench"] and match["corner"] == job["crossing"]:
            figures.update(FIGURE.findall(match["figures"]))
    extra = {name: figures.get(name, "missing") for name in job["extra"]}
    return rows, extra


def describe_run():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    state = f"commit {commit}" + (" with uncommitted changes" if dirty else "")
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"{state}, {version}, started {started}"


def table(header, lines):
    widths = [max(len(str(line[column])) for line in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def corner_table(config=CORNERS):
    lines = []
    for corner in tomllib.loads(config.read_text())["corner"]:
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                      f"{corner['params']['vddh']:.1f}", corner["temp"], corner["res"], corner["cap"]])
    return table(["Crossing", "Process", "VDD (V)", "VDDH (V)", "Temperature (C)", "Resistors", "Capacitors"],
                 lines)


INTRODUCTION = """\
.. Generated by benches/crossings.py. Edit the script and rerun make crossings.

Crossings
=========

The five signed-off corners tie each process corner to one set of supplies, temperature and
passives. The crossings below break those ties: slow devices cold with both supplies high, fast
devices hot with both supplies low, and each process corner against the opposite passive corner at
both ends of the temperature range. Each block's shortest bench runs once at each crossing, outside
CI. ``make crossings`` runs them with ``signoff sim`` on two configurations that add
``benches/crossing_corners.toml`` to a project configuration, so every row is judged by signoff
with the same limits as in CI. ``benches/crossings.toml`` includes ``signoff/stoic_bias.toml``, and
``benches/crossings_diagnostics.toml`` includes ``signoff/diagnostics.toml``, whose device-level
rows keep every block on its schematic.

{corners}

{benches}

{netlists}

The passive crossings run at 1.62 V and 5.5 V. Before choosing, we ran the benches of the first
configuration once at all four supply combinations of each passive crossing, with every block on its
schematic. At all four the high
supply at 5.5 V gave the larger sink ratio error (0.134% against 0.084% at ss with low passives and
-40 C), and that is the row nearest its limit. The core supply at 1.62 V gave the slower output
settling after the 10 us ramp (2.43 us against 1.05 us at ff with high passives and -40 C). Only the
source OTA headroom was lower at 4.5 V (0.37 V against 0.51 V at ss with low passives and -40 C).

Results
-------

Each line is one row of the specification or of the project at one crossing, as ``signoff sim``
printed it. The startup bench runs once for each supply ramp. This table was generated by
``benches/crossings.py`` from the runs in ``build/crossings`` ({run}).

{results}

{summary}

Other figures
-------------

These figures have no row and are printed by the same runs. The offsets are each branch's mirror
drain against its domain reference's drain, largest of the four.

{others}
"""


def write_document(todo, run_description, runs=RUNS, document=DOCUMENT):
    results, others, problems = [], [], []
    for job in todo:
        log = runs / f"{job['tag']}.log"
        text = log.read_text() if log.exists() else ""
        exit_code = re.search(r"^exit (-?\d+)$", text, re.MULTILINE)
        rows, extra = read_run(job, text)
        ramp = f"{job['ramp']} us" if job["ramp"] else ""
        where = f"{job['crossing']}" + (f" with the {ramp} ramp" if ramp else "")

        # signoff sim exits 1 on a miss, so only a failure with every row met is a void run.
        if not rows or exit_code is None or exit_code[1] != "0" and all(row["verdict"].startswith("met") for row in rows):
            reason = f"exit {exit_code[1]}" if exit_code else "no log"
            results.append([job["bench"], ramp, job["crossing"], "(none)", "", "", f"run void, {reason}"])
            problems.append(f"the {job['bench']} run at {where} is void ({reason})")
        for row in rows:
            figure = f"{row['value']} {row['unit']}".strip()
            results.append([job["bench"], ramp, job["crossing"], row["name"], figure, row["limit"],
                            row["verdict"]])
            if not row["verdict"].startswith("met"):
                problems.append(f"{row['name']} was {row['verdict']} at {where}")
        for name, value in extra.items():
            others.append([job["bench"], ramp, job["crossing"], name, value])

    netlists = []
    for config in dict.fromkeys(job["config"] for job in todo):
        for job in todo:
            log = runs / f"{job['tag']}.log"
            found = re.search(r"Not a sign-off\. (Schematic of [^;]*);", log.read_text()) if log.exists() else None
            if job["config"] == config and found:
                netlists.append(f"``{config}``: {found[1]}")
                break
        else:
            netlists.append(f"``{config}``: no run reported its netlists")
    netlists = ("signoff named the cells that it simulated from their schematic, and the others from "
                "their extraction:\n\n" + "\n".join(f"* {line}" for line in netlists))

    if problems:
        summary = "Not met: " + "; ".join(problems) + "."
    else:
        summary = f"All {len(results)} rows were met at their crossings."
    header = ["Bench", "Ramp", "Crossing", "Row", "Figure", "Limit", "Verdict"]
    document.write_text(INTRODUCTION.format(
        corners=corner_table(), netlists=netlists, benches=table(["Bench", "Configuration", "Block"], [[bench, f"``{config}``", block] for config, bench, block, _, _ in BENCHES]),
        run=run_description, results=table(header, results), summary=summary,
        others=table(["Bench", "Ramp", "Crossing", "Figure", "Value"], others)))
    return not problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table-only", action="store_true", help="rewrite the document from the last runs")
    arguments = parser.parse_args()

    todo = list(jobs(crossing_names()))
    description_file = RUNS / "run.txt"
    if arguments.table_only:
        if not description_file.exists():
            raise SystemExit("no runs in build/crossings: run make crossings first")
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        for old in RUNS.glob("*.log"):
            old.unlink()
        description_file.write_text(describe_run() + "\n")

        # One run folder a job, so no two runs of a bench share one.
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(run, todo))

    clean = write_document(todo, description_file.read_text().strip())
    print(f"wrote {DOCUMENT.relative_to(ROOT)}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
