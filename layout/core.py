#!/usr/bin/env python3
"""gdstk layout of the stoic-bias drawn blocks: every cell to build/layout, pictures on request."""

import argparse
import os
import struct
import zlib
from pathlib import Path

import gdstk

from branches import draw_branch, draw_sink_ota, draw_sink_stack, draw_source_ota, draw_source_stack
from kit import LAYER
from level_up import draw_level_up
from master_array import draw_master_array
from mirrors import draw_sink_mirror, draw_source_mirror
from prog_mirrors import draw_prog_sink_mirror, draw_prog_source_mirror

ROOT = Path(__file__).resolve().parent.parent

PNG_SOFTWARE = "stoic-bias layout/core.py (gdstk drawing, KLayout LayoutView rendering)"
PNG_WIDTH = {"master_array": 1400, "sink_branch": 1400, "sink_ota": 900, "sink_stack": 700,
             "source_branch": 1400, "source_ota": 900, "source_stack": 700,
             "sink_mirror": 1400, "source_mirror": 1400, "level_up": 700,
             "prog_sink_mirror": 1400, "prog_source_mirror": 1400}


def render(gds, png, width):
    """Render a GDS with the kit's layer colours and name the generator in a tEXt chunk."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), 0)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implant and marker layers cover the devices, so they are hidden
    hidden = {LAYER[name] for name in ("hvi", "hvntm", "nsdm", "psdm", "npc", "licon", "mcon", "boundary")}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    bounds = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(width * bounds.height() / bounds.width()) + 20)
    view.zoom_box(bounds.enlarged(bounds.width() * 0.01, bounds.width() * 0.01))
    view.save_image(str(png), width, height)

    data = Path(png).read_bytes()
    text = b"Software\0" + PNG_SOFTWARE.encode("latin-1")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end = data.rindex(b"IEND") - 4
    Path(png).write_bytes(data[:end] + chunk + data[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"), help="folder for the GDS files")
    parser.add_argument("--png", metavar="DIR", help="also render each cell to DIR/CELL.png")
    args = parser.parse_args()

    # one library per leaf, and each placed branch with its own copies of its leaves
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("master_array", draw_master_array), ("sink_ota", draw_sink_ota),
                       ("sink_stack", draw_sink_stack), ("source_ota", draw_source_ota),
                       ("source_stack", draw_source_stack), ("sink_mirror", draw_sink_mirror),
                       ("source_mirror", draw_source_mirror), ("level_up", draw_level_up),
                       ("prog_sink_mirror", draw_prog_sink_mirror),
                       ("prog_source_mirror", draw_prog_source_mirror)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        draw(lib)
        lib.write_gds(out / f"{name}.gds")
    for name, ota, stack in (("sink_branch", draw_sink_ota, draw_sink_stack),
                             ("source_branch", draw_source_ota, draw_source_stack)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        draw_branch(lib, name, ota(lib), stack(lib))
        lib.write_gds(out / f"{name}.gds")
    print(f"wrote {', '.join(PNG_WIDTH)} to {out}")

    if args.png:
        folder = Path(args.png)
        folder.mkdir(parents=True, exist_ok=True)
        for name, width in PNG_WIDTH.items():
            png = folder / f"{name}.png"
            render(out / f"{name}.gds", png, width)
            print(f"rendered {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
