#!/usr/bin/env python3
"""Gate "not a kit cell": no Upduo cell contains a kit standard cell, in any orientation, on diff, poly and met1.

  not_kit.py [--kit-gds F ...] GDS:CELL ...

Kit cells: every cell of the kit's standard-cell GDS libraries
($PDK_ROOT/<kit>/libs.ref/sky130_fd_sc_*/gds/*.gds, or the --kit-gds files), each library read once.
Outline: the bounding box of areaid.standardc (81/4), or of the whole cell when it has none.

For every given cell and every kit cell:
  * the kit cell is taken in all eight orientations of klayout.db.Trans (R0, R90, R180, R270,
    M0, M45, M90, M135), outline included, and moved so its outline's lower-left corner is at
    the origin; our cell is moved the same way;
  * only orientations whose outline width is at most ours are compared (a rotated kit cell is
    as wide as the kit row is high, so it never fits a cell narrower than that);
  * the transformed outline (the window) is placed with its bottom edge on our outline's bottom
    edge and its left edge at every x = k * site_width (k = 0, 1, ...; spec/template.spec) that
    keeps it inside our outline horizontally, plus x = our width - its width (right edges
    aligned) when that is not already one of them.  Equal widths give x = 0 only.
  * at each placement, our diff (65/20), poly (66/20) and met1 (68/20) clipped to the window are
    compared with the kit cell's, also clipped to the window (shapes outside an outline, such as
    the halves of the rails, are not compared on either side).  "Equal" = the KLayout XOR is
    empty on all three layers.  Any equal placement makes our cell fail; the message names the
    kit cell, the orientation and the offset x in um.
A kit cell with nothing on diff, poly and met1 inside its outline would equal any empty window:
such a cell is not compared (none of sky130_fd_sc_hd is); its count is printed after the PASS or
FAIL line when not zero.
The PASS line gives the number of comparisons (kit cells x orientations x offsets), per
orientation.  Ends with "N passed, N failed"; exit 1 on a failure, 2 on bad input (missing or
unreadable GDS, unknown cell, missing kit, database unit other than 0.001 um).
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from upduo import kit, template  # noqa: E402

LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
BOUNDARY = (81, 4)  # areaid.standardc: the cell outline in the kit's cells and ours
ORIENTATIONS = [(n, getattr(db.Trans, n)) for n in ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")]
DBU = 0.001


def read_layout(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no GDS file {path}")
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise ValueError(f"{path}: not a readable layout ({e})") from None
    if abs(ly.dbu - DBU) > 1e-12:
        raise ValueError(f"{path}: database unit {ly.dbu}, expected {DBU}")
    return ly


def outline_and_shapes(layout, cell):
    """(outline Box, {layer: merged Region}) in the cell's own coordinates."""
    bl = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(bl)).bbox() if bl is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        out[name] = db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
    return box, out


def offsets(ours_w, kit_w, site):
    """Left-edge x of the kit window: every site step that keeps it inside, and right edges aligned."""
    xs = list(range(0, ours_w - kit_w + 1, site))
    if ours_w - kit_w not in xs:
        xs.append(ours_w - kit_w)
    return xs


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--kit-gds", action="append", help="kit GDS libraries (default: all sky130_fd_sc_*)")
    ap.add_argument("cells", nargs="+", help="GDS:CELL")
    a = ap.parse_args()
    _, pdk = kit.require()
    site = round(template.load()["site_width"] / DBU)
    if site <= 0:
        raise ValueError(f"{template.SPEC}: site_width must be positive")
    paths = a.kit_gds or sorted(glob.glob(os.path.join(pdk, "libs.ref", "sky130_fd_sc_*", "gds", "*.gds")))
    if not paths:
        raise FileNotFoundError(f"no kit standard-cell GDS under {pdk}/libs.ref")
    ours = []  # (name, width, height, {layer: Region with the outline's lower-left at the origin})
    for spec in a.cells:
        path, _, name = spec.rpartition(":")
        ly = read_layout(path)
        c = ly.cell(name)
        if c is None:
            raise ValueError(f"unknown cell '{name}' (not in {path})")
        box, sh = outline_and_shapes(ly, c)
        ours.append((name, box.width(), box.height(), {k: r.moved(-box.left, -box.bottom) for k, r in sh.items()}))
    widest = max(w for _, w, _, _ in ours)
    compared = {n: {o: 0 for o, _ in ORIENTATIONS} for n, *_ in ours}
    equal = {n: [] for n, *_ in ours}
    empty_kit = 0
    for p in paths:
        ly = read_layout(p)
        for c in ly.each_cell():
            box, sh = outline_and_shapes(ly, c)
            inside = {k: r & db.Region(box) for k, r in sh.items()}
            if all(r.is_empty() for r in inside.values()):
                empty_kit += 1
                continue
            for oname, t in ORIENTATIONS:
                tb = box.transformed(t)
                if tb.width() > widest:
                    continue
                norm = db.Trans(-tb.left, -tb.bottom) * t
                kshapes = {k: r.transformed(norm) for k, r in inside.items()}
                kw, kh = tb.width(), tb.height()
                for name, ow, _, oshapes in ours:
                    if kw > ow:
                        continue
                    for x in offsets(ow, kw, site):
                        compared[name][oname] += 1
                        window = db.Region(db.Box(x, 0, x + kw, kh))
                        if all(((oshapes[k] & window) ^ kshapes[k].moved(x, 0)).is_empty() for k in LAYERS):
                            equal[name].append(f"{os.path.basename(p)}:{c.name} ({oname} at x={x * DBU:.3f})")
    fails = 0
    for name, *_ in ours:
        n = sum(compared[name].values())
        per = ", ".join(f"{o} {compared[name][o]}" for o, _ in ORIENTATIONS)
        if equal[name]:
            fails += 1
            print(f"FAIL {name}: equals kit cell(s) {'; '.join(equal[name])} on diff, poly and met1 "
                  f"inside the kit outline ({n} comparisons)")
        else:
            print(f"PASS {name}: differs from the kit in all {n} comparisons "
                  f"(kit cells x orientations x offsets: {per})")
    if empty_kit:
        print(f"note: {empty_kit} kit cell(s) with nothing on diff, poly and met1 inside the outline not compared")
    print(f"{len(ours) - fails} passed, {fails} failed")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
