#!/usr/bin/env python3
"""FO4 delay and energy per transition, cells side by side, at every corner of corners.tsv.

usage: fo4.py OUT.tsv CELL=NETLIST [CELL=NETLIST ...] [--describe CELL=ROW] [--area CELL=FILE]
              [--corner NAME ...] [--run DIR] [--table CELLS.tsv] [--corners CORNERS.tsv]

The same bench for every cell (its first arc from cells.tsv, side inputs at the first legal
sensitizing state, charlib.side_states): a linear ramp (RAMP_2080 ns 20-80 %) drives a shaping copy of the cell; the
shaper drives the device under test and 3 more copies; the DUT drives 4 copies; every copy that
the shaper or the DUT drives in turn drives 4 copies, so each switching node sees a fan-out of 4
copies whose own outputs are loaded alike.  The DUT has its own supply.  A dual-rail cell's
pairs travel together: each driver's output pair (the measured output and its partner rail)
drives the input pair of its loads (the switching pin and its partner), so both outputs of
every copy carry the same fan-out, and the ramp's partner rail stays 0 (spacer <-> code).
Identical copies on one node (the fan-out of 4, and of 3 beside the DUT) are one copy in the
deck standing for all of them: a 0 V source senses the current into its input pin (and the
partner rail's), and a current-controlled source draws n-1 times that current from the node, so
the node carries the load of n copies; their own loads likewise (one copy for 4).  Each node
sees the same currents as with every copy written out (identical copies switch alike), so the
figures are the same (measured: every figure of both corners to 0.0001 ps and 0.0001 fJ of the
37-copy deck, flow/char/README.md, FO4 bench) with 6 copies per bench instead of 37.
  delay    50 % DUT input to 50 % DUT output; fo4_rise = output rising (tpLH),
           fo4_fall = output falling (tpHL)
  energy   energy drawn from the DUT's supply (VPWR+VPB) over each output edge, static current
           removed, averaged over the rising and the falling edge (it includes charging the
           four loads: the full CV^2 per rise, ~0 per fall)
One ngspice session (one thread) per corner holds the benches of all cells; its CPU seconds go
to $UPDUO_BENCH_LOG as `bench fo4 CELL+CELL.. CORNER cpu_s=.. points=N` (N = 2 transitions per
cell, scripts/upduo/bench.py).
"""
import argparse
import os
import sys

import charlib as cl
from scripts.upduo import bench as benchlog  # noqa: E402  (charlib puts the repository on the path)

RAMP_2080 = 0.05          # ns, 20-80 % time of the ramp into the shaper
T1, TH = 0.5, 6.0         # ns: first edge, time between edges
FANOUT = 4


class Target:
    def __init__(self, name, netlist, row, area):
        self.name, self.netlist, self.row, self.area = name, netlist, row, area


def bench(ci, t, V):
    """Netlist lines and measurement names of one FO4 bench for target t (prefix b<ci>)."""
    cell = t.row
    pin, out, sense = cell.arcs[0]
    side = cl.sensitizing(cell.functions[out], cell.inputs, pin)
    # dual-rail: the partner rails travel with the switching pin and the measured output, so a
    # driver's output pair drives the copy's input pair (spacer <-> code) and both outputs of
    # every copy carry the same fan-out
    pin_mate, out_mate = cl.partner(pin, cell.inputs), cl.partner(out, cell.outputs)
    if (pin_mate is None) != (out_mate is None):
        raise ValueError(f"{t.name}: arc {pin}>{out} joins a dual-rail and a single-rail pin: "
                         f"no FO4 bench")
    b = f"b{ci}"
    lines, n = [], [0]

    def copy(inp, outp, supply, count=1):
        """A copy whose switching pin (and its partner rail) sits on node inp (inp + 'p') and
        whose measured output (and its partner) drives node outp (outp + 'p'); with count > 1 it
        stands for count identical copies on inp: each input rail reaches it through a 0 V
        sense source, and an F source draws count - 1 times the sensed current from the node."""
        nets = {"VPWR": supply, "VPB": supply, "VGND": "0", "VNB": "0"}
        ins = {pin: inp, pin_mate: inp + "p"}
        if count > 1:
            for p, node in list(ins.items()):
                if p is None:
                    continue
                sense = f"{b}s{n[0]}{'m' if p == pin_mate else 't'}"
                lines.append(f"V{sense} {node} {sense} 0")
                lines.append(f"F{sense} {node} 0 V{sense} {count - 1}")
                ins[p] = sense
        for p in cell.inputs:
            nets[p] = ins[p] if p in (pin, pin_mate) else ("hi" if side[p] else "0")
        for o in cell.outputs:
            nets[o] = outp if o == out else outp + "p" if o == out_mate else \
                f"{b}nc{n[0]}{o.lower()}"
        ports, _ = cl.bind_ports(t.netlist, t.name, cell, nets)
        lines.append(f"X{b}u{n[0]} {' '.join(ports)} {t.name}")
        n[0] += 1

    def fanout(node, skip=0):
        """FANOUT copies on node (minus skip), each loaded by FANOUT open copies: one copy
        standing for the FANOUT - skip, loaded by one standing for its FANOUT."""
        mid = f"{node}f"
        copy(node, mid, f"{b}q", FANOUT - skip)
        copy(mid, f"{mid}o", f"{b}q", FANOUT)

    r = RAMP_2080 / 0.6
    lines.append(f"V{b}q {b}q 0 {V:g}")
    lines.append(f"V{b}p {b}p 0 {V:g}")
    lines.append(f"V{b}in {b}in 0 PWL(0 0 {T1:g}n 0 {T1 + r:.6g}n {V:g} "
                 f"{T1 + TH:g}n {V:g} {T1 + TH + r:.6g}n 0)")
    if pin_mate is not None:
        lines.append(f"V{b}inp {b}inp 0 0")   # the ramp's partner rail stays 0 (spacer <-> code)
    copy(f"{b}in", f"{b}x", f"{b}q")            # shaper
    copy(f"{b}x", f"{b}y", f"{b}p")             # DUT
    fanout(f"{b}x", skip=1)                     # shaper's other 3 loads
    fanout(f"{b}y")                             # DUT's 4 loads
    up = sense == "positive_unate"
    # after the ramp rises the DUT input x goes up (positive) or down (negative)
    x1 = "rise" if up else "fall"
    x0 = "fall" if up else "rise"
    y1 = x1 if up else x0
    y0 = x0 if up else x1
    meas, names = [], {}
    hv = V / 2
    for tag, xe, ye, a, c in (("1", x1, y1, T1, T1 + TH), ("0", x0, y0, T1 + TH, T1 + 2 * TH)):
        kind = "rise" if ye == "rise" else "fall"
        meas.append(f"meas tran {b}d{tag} trig v({b}x) val={hv:g} {xe}=1 "
                    f"targ v({b}y) val={hv:g} {ye}=1")
        meas.append(f"meas tran {b}e{tag} integ i(v{b}p) from={a:g}n to={c:g}n")
        meas.append(f"meas tran {b}k{tag} find i(v{b}p) at={c:g}n")
        names[kind] = (f"{b}d{tag}", f"{b}e{tag}", f"{b}k{tag}")
    return lines, meas, names


def run_corner(c, targets, run):
    V = c.vdd
    # KLU: the same figures as ngspice's default sparse solver, in 0.6 of its time (README)
    lines = [f"* fo4.py {c.name}: FO4 benches", cl.models_line(c), f".temp {c.temp:g}",
             ".option reltol=1e-4", ".option klu"]
    lines += [f".include {p}" for p in sorted({t.netlist for t in targets})]
    lines.append(f"Vhi hi 0 {V:g}")
    grid = cl.breakpoint_grid([T1, T1 + TH], TH)
    lines.append("Vbrk brk 0 PWL(" + " ".join(f"{p:g}n 0" for p in grid) + ")")
    lines.append("Rbrk brk 0 1k")
    meas, plan = [], []
    for ci, t in enumerate(targets):
        bl, bm, names = bench(ci, t, V)
        lines += bl
        meas += bm
        plan.append(names)
    lines += [".control", f"tran 1p {T1 + 2 * TH + 0.01:g}n 0 20p"] + meas + ["quit", ".endc", ".end"]
    wanted = [w for names in plan for trio in names.values() for w in trio]
    vals, cpu = cl.run_session(run, f"fo4_{c.name}.sp", "\n".join(lines) + "\n", wanted)
    benchlog.record("fo4", "+".join(t.name for t in targets), c.name, cpu, 2 * len(targets))
    out = []
    for names in plan:
        r = {}
        energies = []
        for kind in ("rise", "fall"):
            d, e, k = names[kind]
            r[f"fo4_{kind}_ps"] = vals[d] * 1e12
            energies.append(-(vals[e] - vals[k] * TH * 1e-9) * V * 1e15)   # fJ
        r["energy_fJ"] = sum(energies) / 2
        out.append(r)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+", metavar="CELL=NETLIST")
    ap.add_argument("--describe", action="append")
    ap.add_argument("--area", action="append")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--run")
    ap.add_argument("--table", default=cl.CELLS_TSV, help="cell table (default flow/char/cells.tsv)")
    ap.add_argument("--corners", default=cl.CORNERS_TSV,
                    help="corners table (default flow/char/corners.tsv)")
    a = ap.parse_args()
    rows = cl.read_cells(a.table)
    desc = cl.parse_pairs(a.describe, "--describe")
    area = cl.parse_pairs(a.area, "--area")
    targets = []
    for item in a.cells:
        if "=" not in item:
            raise ValueError(f"malformed cell argument '{item}' (want CELL=NETLIST)")
        name, net = item.split("=", 1)
        row = cl.cell_row(rows, desc.get(name, name))
        if row.kind != "logic":
            raise ValueError(f"cell '{name}' has no arc (kind {row.kind}): no FO4")
        cl.require_extraction(net, name, row)     # the netlist first: no element class lost
        cl.bind_ports(net, name, row, {p: p for p in row.inputs + row.outputs + list(cl.SUPPLY_PINS)})
        neg = cl.negative_caps(net)
        if neg:
            raise ValueError(f"netlist '{net}' has {len(neg)} negative capacitor(s) ({neg[0]}): "
                             f"a cell driving copies of itself is unstable; fix the extraction")
        w, h = cl.boundary(area.get(name, os.path.join(cl.REPO, "build", "gds", f"{name}.gds")),
                           name)
        targets.append(Target(name, os.path.abspath(net), row, w * h))
    corners = [cl.corner(n, a.corners) for n in (a.corner or list(cl.read_corners(a.corners)))]
    run = a.run or cl.runs.run_dir("char", "fo4")
    os.makedirs(run, exist_ok=True)
    rows_out = [("area_um2", [f"{t.area:.4f}" for t in targets])]
    for c in corners:
        res = run_corner(c, targets, run)
        for key in ("fo4_rise_ps", "fo4_fall_ps", "energy_fJ"):
            rows_out.append((f"{c.name}_{key}", [f"{r[key]:.2f}" for r in res]))
    text = ["# FO4 bench (flow/char/fo4.py): each cell drives 4 copies of itself, input shaped "
            "by a copy; R+C netlists.",
            "# fo4_rise = output rising (tpLH), fo4_fall = output falling (tpHL), 50-50 %; "
            "energy = DUT supply energy per output transition (mean of rise and fall).",
            "\t".join(["metric"] + [t.name for t in targets])]
    text += ["\t".join([k] + v) for k, v in rows_out]
    out = os.path.abspath(a.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(text) + "\n")
    os.replace(out + ".tmp", out)
    print("\n".join(text))


if __name__ == "__main__":
    try:
        cl.kit.main_guard(main)
    except RuntimeError as e:
        sys.stderr.write(f"error: {e}\n")
        sys.exit(1)
