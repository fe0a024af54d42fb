#!/usr/bin/env python3
"""rc_sane.py NETLIST: refuse a leaf cell's R+C netlist that holds a negative capacitor.

A negative capacitor to a node makes it unstable in simulation (Magic's extresist produces one
when it splits a node in some geometries).  Only a netlist with a single .subckt (a leaf cell) is
judged: in a hierarchical netlist the parent's capacitors are corrections to its children's and
may be negative.  Exit 0 when sane, 1 naming up to three negative capacitors, 2 on bad input.
"""
import re
import sys
import os

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

VALUE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)([a-zA-Z]*)$")


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: rc_sane.py NETLIST\n")
        return 2
    try:
        lines = open(argv[1]).read().splitlines()
    except OSError as e:
        sys.stderr.write(f"rc_sane.py: {e}\n")
        return 2
    if sum(1 for l in lines if l.lower().startswith(".subckt")) != 1:
        return 0
    bad = []
    for l in lines:
        f = l.split()
        if len(f) >= 4 and f[0][:1] in "Cc":
            m = VALUE.match(f[3])
            if not m:
                sys.stderr.write(f"rc_sane.py: {argv[1]}: unreadable capacitor value '{f[3]}'\n")
                return 2
            if float(m.group(1)) < 0:
                bad.append(" ".join(f[:4]))
    if bad:
        sys.stderr.write(f"negative capacitance: {'; '.join(bad[:3])}\n")
        return 1
    return 0


if __name__ == "__main__":
    kit.guard("rc_sane.py")
    sys.exit(main(sys.argv))
