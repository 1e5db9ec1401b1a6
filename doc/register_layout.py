"""Writes doc/register_layout.png, the routed code register, from the flow's GDS under build/flow."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/sky130hd/stoic_bias_regs/base/6_final.gds"
LAYER_PROPERTIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/sky130hd.lyp"
PNG = ROOT / "doc/register_layout.png"
LARGEST_PNG = 100_000
PIXELS = 600


def main():
    for path in (GDS, LAYER_PROPERTIES):
        if not path.is_file():
            sys.exit(f"Error: {path} is missing; run rtl/flow.sh first")

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(PNG), PIXELS, PIXELS)

    size = PNG.stat().st_size
    if size > LARGEST_PNG:
        sys.exit(f"Error: {PNG.name} is {size} bytes, over {LARGEST_PNG}")
    print(f"wrote {PNG.relative_to(ROOT)}, {size} bytes")


if __name__ == "__main__":
    main()
