#!/usr/bin/env python3
"""Gate "not a kit cell": no Upduo cell equals a kit standard cell on diff, poly and met1.

  not_kit.py [--kit-gds F ...] GDS:CELL ...

For every given cell, every cell of the kit's standard-cell GDS libraries
($PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_*/gds/*.gds) whose placement width equals ours is
compared after aligning the lower-left corners of the cell outlines (areaid.standardc 81/4, or the
bounding box when a cell has none).  Our height differs from every kit library's, so "same
size" is taken as the stricter "same width, any height".  A kit cell is "equal" when the KLayout
XOR of diff (65/20), poly (66/20) and met1 (68/20) is empty; then the cell fails.
Ends with "N passed, N failed"; exit 1 on a failure, 2 on bad input.
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from upduo import kit  # noqa: E402

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = (81, 4)  # areaid.standardc: the cell outline in the kit's cells and ours


def shapes(layout, cell):
    """(width_dbu, {layer: Region aligned to the boundary's lower-left corner})."""
    bl = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(bl)).bbox() if bl is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
        out[name] = r.moved(-box.left, -box.bottom)
    return box.width(), out


def kit_cells(paths):
    for p in paths:
        ly = db.Layout()
        ly.read(p)
        if abs(ly.dbu - 0.001) > 1e-12:
            raise ValueError(f"{p}: database unit {ly.dbu}, expected 0.001")
        for c in ly.each_cell():
            yield p, ly, c


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--kit-gds", action="append", help="kit GDS libraries (default: all sky130_fd_sc_*)")
    ap.add_argument("cells", nargs="+", help="GDS:CELL")
    a = ap.parse_args()
    _, pdk = kit.require()
    paths = a.kit_gds or sorted(glob.glob(os.path.join(pdk, "libs.ref", "sky130_fd_sc_*", "gds", "*.gds")))
    if not paths:
        raise FileNotFoundError(f"no kit standard-cell GDS under {pdk}/libs.ref")
    ours = []
    for spec in a.cells:
        path, _, name = spec.rpartition(":")
        ly = db.Layout()
        ly.read(path)
        c = ly.cell(name)
        if c is None:
            raise ValueError(f"unknown cell '{name}' (not in {path})")
        ours.append((name, *shapes(ly, c)))
    compared = {n: 0 for n, _, _ in ours}
    equal = {n: [] for n, _, _ in ours}
    for p, ly, c in kit_cells(paths):
        w, kshapes = shapes(ly, c)
        for name, ow, oshapes in ours:
            if w != ow:
                continue
            compared[name] += 1
            if all((oshapes[k] ^ kshapes[k]).is_empty() for k in LAYERS):
                equal[name].append(f"{os.path.basename(p)}:{c.name}")
    fails = 0
    for name, _, _ in ours:
        if equal[name]:
            fails += 1
            print(f"FAIL {name}: equals kit cell(s) {', '.join(equal[name])} on diff, poly and met1")
        else:
            print(f"PASS {name}: differs from all {compared[name]} kit cells of its width")
    print(f"{len(ours) - fails} passed, {fails} failed")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
