#!/usr/bin/env python3
"""Sign-off copy of the flow's merged GDS: pin shapes also drawn.

Usage: signoff_gds.py IN.gds OUT.gds

OpenROAD-flow-scripts writes the block's pins (IO and supply pins of the top cell) on the pin
datatype 16 only; the kit's KLayout decks read drawing (datatype 20).  Every top-cell shape on
<layer>/16 of a routing layer is copied to <layer>/20.  Nothing else changes.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
from upduo import kit  # noqa: E402

# li1, met1..met5 (kit layer numbers); pin datatype 16 -> drawing datatype 20
ROUTING_LAYERS = (67, 68, 69, 70, 71, 72)


def main():
    if len(sys.argv) != 3:
        sys.stderr.write("usage: signoff_gds.py IN.gds OUT.gds\n")
        return 2
    src, dst = sys.argv[1:]
    try:
        kit.require()
    except kit.KitError as e:
        sys.stderr.write(f"signoff_gds.py: error: {e}\n")
        return 2
    ly = db.Layout()
    try:
        ly.read(src)
    except RuntimeError as e:
        sys.stderr.write(f"signoff_gds.py: cannot read GDS '{src}': {e}\n")
        return 2
    tops = ly.top_cells()
    if len(tops) != 1:
        sys.stderr.write(f"signoff_gds.py: '{src}' has {len(tops)} top cells, expected 1\n")
        return 2
    top = tops[0]
    copied = 0
    for layer in ROUTING_LAYERS:
        pin = ly.find_layer(layer, 16)
        if pin is None:
            continue
        drawing = ly.layer(layer, 20)
        for shape in top.shapes(pin).each():
            if not shape.is_text():
                top.shapes(drawing).insert(shape)
                copied += 1
    ly.write(dst)
    print(f"signoff_gds.py: {top.name}: {copied} pin shapes copied to drawing")
    return 0


if __name__ == "__main__":
    kit.guard("signoff_gds.py")
    sys.exit(main())
