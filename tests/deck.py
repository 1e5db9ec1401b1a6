"""Runs a bench deck in ngspice at the typical corner and reads its printed figures."""

import os
import re
import subprocess
from pathlib import Path

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def read_figures(text, names):
    if "Error" in text or "error:" in text:
        raise RuntimeError("ngspice reported an error")
    found = {name: float(value) for name, value in FIGURE_LINE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"figures missing from the bench output: {', '.join(missing)}")
    return {name: found[name] for name in names}


def typical_deck(deck, header=""):
    """The deck with the kit's typical models after its title line."""
    title, body = deck.split("\n", 1)
    return f"{title}\n.lib {KIT_LIBRARY} tt\n.temp 27\n{header}\n{body}"


def run_deck(folder, name, deck, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    return read_figures(result.stdout + result.stderr, names)
