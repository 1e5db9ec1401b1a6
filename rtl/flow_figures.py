"""Figures of the routed code register for signoff, read from the flow's reports."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/reports/sky130hd/stoic_bias_regs/base"
LOGS = ROOT / "build/flow/logs/sky130hd/stoic_bias_regs/base"

# figure name, file, pattern whose group is the number
FIGURES = [
    ("setup_slack_slow_ns", RESULTS / "6_register_figures.rpt", r"^setup slack slow (\S+)$"),
    ("hold_slack_fast_ns", RESULTS / "6_register_figures.rpt", r"^hold slack fast (\S+)$"),
    ("drc_violations", LOGS / "5_2_route.log", r"Number of violations = (\d+)\.$"),
    ("unplaced_instances", RESULTS / "6_register_figures.rpt", r"^unplaced instances (\d+)$"),
    ("unrouted_nets", RESULTS / "6_register_figures.rpt", r"^unrouted nets (\d+)$"),
]


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


def last_match(path, pattern):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    found = re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        fail(f"no line matching '{pattern}' in {path.relative_to(ROOT)}")
    return found[-1]


def main():
    # The flow script reuses results that are current for the sources, so a run earlier in the
    # same job is read rather than repeated.
    run = subprocess.run(["bash", "rtl/flow.sh"], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"the flow failed (exit {run.returncode}); see build/flow/make.log")

    values = {}
    for name, path, pattern in FIGURES:
        text = last_match(path, pattern)
        try:
            value = float(text)
        except ValueError:
            fail(f"'{text}' for {name} in {path.relative_to(ROOT)} is not a number")
        # STA gives a huge slack when no path is constrained at that corner.
        if abs(value) > 1e6:
            fail(f"{name} is {text}: no constrained path was found")
        values[name] = value

    values["unplaced_or_unrouted"] = values.pop("unplaced_instances") + values.pop("unrouted_nets")
    for name, value in values.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
