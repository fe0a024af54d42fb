#!/usr/bin/env python3
"""canonical.py NETLIST OUT: write the extracted NETLIST in canonical order to OUT.

Magic writes the elements of one extraction in another order on each run (the coupling
capacitors, and the two nodes of a capacitor), and ngspice's figures depend on the order in their
last digits; extract.sh therefore writes every netlist it accepts through this script, so that
two extractions of one layout are the same file (scripts/upduo/spice.py, canonical_text, says the
order).  Exit 0 when written, 1 naming the file and line of a netlist it cannot read (OUT is not
written), 2 on bad arguments.
"""
import os
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit, spice  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: canonical.py NETLIST OUT\n")
        return 2
    src, dst = argv[1:]
    try:
        spice.canonicalize(src, dst)
    except FileNotFoundError as e:
        sys.stderr.write(f"canonical.py: {e}\n")
        return 2
    except spice.Unreadable as e:
        sys.stderr.write(f"canonical.py: cannot read the netlist: {e}\n")
        return 1
    return 0


if __name__ == "__main__":
    kit.guard("canonical.py")
    sys.exit(main(sys.argv))
