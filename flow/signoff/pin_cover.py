"""Pin shapes must lie on their drawn layer: Magic reads a pin purpose (li1.pin 67/16,
met1.pin 68/16, ...) as conductor, so a pin shape off the drawn metal would be metal in the
extracted netlist that is not on the mask, and LVS would pass on it.

Usage: pin_cover.py GDS TOP     exit 0 when every <layer>.pin of tech/<kit>.rules lies inside
<layer> in TOP (flattened); 1 naming each uncovered piece; 2 on bad input.
"""
import os
import sys

import klayout.db as db

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, REPO)
from scripts.upduo import kit  # noqa: E402
from scripts.upduo.tables import read_rules  # noqa: E402


def uncovered(gds, top):
    layers, _ = read_rules(kit.rules_path())
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell '{top}' in {gds}")
    out = []
    for name, ld in layers.items():
        if not name.endswith(".pin") or name[:-4] not in layers:
            continue
        pi, di = ly.find_layer(*ld), ly.find_layer(*layers[name[:-4]])
        if pi is None:
            continue
        pins = db.Region(cell.begin_shapes_rec(pi))
        drawn = db.Region(cell.begin_shapes_rec(di)) if di is not None else db.Region()
        for p in (pins - drawn).each():
            b = p.bbox()
            out.append(f"{name} not on {name[:-4]} at ({b.left * ly.dbu:.3f} {b.bottom * ly.dbu:.3f} "
                       f"{b.right * ly.dbu:.3f} {b.top * ly.dbu:.3f}) um")
    return out


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: pin_cover.py GDS TOP\n")
        return 2
    try:
        kit.require()
        if not os.path.isfile(argv[1]):
            raise FileNotFoundError(f"no GDS '{argv[1]}'")
        bad = uncovered(argv[1], argv[2])
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"pin_cover.py: {e}\n")
        return 2
    for b in bad:
        sys.stderr.write(f"pin_cover.py: {argv[2]}: {b}\n")
    return 1 if bad else 0


if __name__ == "__main__":
    kit.guard("pin_cover.py")
    sys.exit(main(sys.argv))
