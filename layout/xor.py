#!/usr/bin/env python3
"""XOR each cell's GDS in one folder against another, layer by layer, flattened."""

import argparse
import sys
from pathlib import Path

import klayout.db as db


def layers(layout):
    return {(info.layer, info.datatype): index for index, info in
            ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def compare(old_path, new_path):
    old, new = db.Layout(), db.Layout()
    old.read(str(old_path))
    new.read(str(new_path))
    old_layers, new_layers = layers(old), layers(new)
    rows = []
    for key in sorted(set(old_layers) | set(new_layers)):
        regions = []
        for layout, found in ((old, old_layers), (new, new_layers)):
            region = db.Region()
            if key in found:
                region = db.Region(layout.top_cell().begin_shapes_rec(found[key]))
            regions.append(region)
        difference = regions[0] ^ regions[1]
        rows.append((key, regions[0].count(), regions[1].count(), difference.count(), difference.area() * old.dbu ** 2))

    # labels, as (text, position, layer)
    texts = []
    for layout, found in ((old, old_layers), (new, new_layers)):
        seen = set()
        for key, index in found.items():
            iterator = layout.top_cell().begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    seen.add((text.string, text.x, text.y, key))
                iterator.next()
        texts.append(seen)
    return rows, texts[0] ^ texts[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", help="folder of the reference GDS files")
    parser.add_argument("new", help="folder of the GDS files to compare")
    args = parser.parse_args()

    clean = True
    for old_path in sorted(Path(args.old).glob("*.gds")):
        new_path = Path(args.new) / old_path.name
        if not new_path.exists():
            print(f"{old_path.stem}: missing in {args.new}")
            clean = False
            continue
        rows, labels = compare(old_path, new_path)
        print(f"{old_path.stem}:")
        for (layer, datatype), before, after, count, area in rows:
            print(f"  {layer}/{datatype}: {before} and {after} polygons, XOR {count} polygons, {area:.6f} um2")
            clean &= before == after and count == 0
        print(f"  labels differing: {len(labels)}")
        clean &= not labels
    print("identical" if clean else "DIFFERENT")
    sys.exit(0 if clean else 1)


if __name__ == "__main__":
    main()
