#!/usr/bin/env python3
"""rc_sane.py NETLIST: refuse an R+C netlist that holds a negative capacitor.

A negative capacitor to a node makes it unstable in simulation (Magic's extresist produces one
when it splits a node in some geometries: -3.62 fF on upd_inv_1's A with its label on the contact
pad), and one between nets that share no device is a lost capacitance (a hierarchical
extraction dropped a device-free subcell's and kept the parent's corrections against it: a row of
taps gave -0.45 fF between VPWR and VGND; flow/signoff/README.md, trap 12).  Values down to
-FLOOR_FF are accepted: the kit's sky130_fd_sc_hd__and2_1 extracts with -0.00306 fF between a
VGND sub-node and VNB, three orders below any junction capacitance at such a node, and simulates
normally.  Every capacitor card of the file is judged, whatever the number of .subckt blocks
(extract.sh writes R+C netlists flat, one .subckt, and refuses another).  Exit 0 when sane, 1
naming up to three negative capacitors, 2 on bad input.
"""
import re
import sys
import os

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

VALUE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)([a-zA-Z]*)$")
# FLOOR_FF is the sign test's margin, not a tolerance between a figure and its reference: it is
# applied to the value of every capacitor card of every R+C netlist (extract.sh on each cell, row,
# array and kit cell; the benches through charlib.negative_caps), against zero.  Its place is set
# by what must pass and what must fail: above the kit's sky130_fd_sc_hd__and2_1's -0.00306 fF
# (the cycle bench's reference pair reads that netlist) and far below the negative capacitors
# that break a netlist (-0.45 fF lost between VPWR and VGND, -3.62 fF on a split node).  It is not
# below the smallest cards (positive coupling pieces from 0.0021 fF): a card that small turned
# negative passes, as the kit's does; no figure is compared with a reference here.
FLOOR_FF = 0.01     # fF
SCALE_FF = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9}


def value_ff(tok):
    """A capacitor value in fF; ValueError for one that is not a number with a known suffix."""
    m = VALUE.match(tok)
    if not m or m.group(2).lower() not in SCALE_FF:
        raise ValueError(f"unreadable capacitor value '{tok}'")
    return float(m.group(1)) * SCALE_FF[m.group(2).lower()]


def negative_capacitors(lines):
    """Capacitor cards below -FLOOR_FF (the cards, first four fields)."""
    out = []
    for l in lines:
        f = l.split()
        if len(f) >= 4 and f[0][:1] in "Cc" and value_ff(f[3]) < -FLOOR_FF:
            out.append(" ".join(f[:4]))
    return out


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: rc_sane.py NETLIST\n")
        return 2
    try:
        lines = open(argv[1]).read().splitlines()
    except OSError as e:
        sys.stderr.write(f"rc_sane.py: {e}\n")
        return 2
    try:
        bad = negative_capacitors(lines)
    except ValueError as e:
        sys.stderr.write(f"rc_sane.py: {argv[1]}: {e}\n")
        return 2
    if bad:
        sys.stderr.write(f"negative capacitance: {'; '.join(bad[:3])}\n")
        return 1
    return 0


if __name__ == "__main__":
    kit.guard("rc_sane.py")
    sys.exit(main(sys.argv))
