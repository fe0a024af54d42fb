#!/usr/bin/env python3
"""Cycle bench: a dual-rail cell beside the static kit cells a user would otherwise build, one per
output rail (flow/char/cycle.tsv), on the same bench, every corner of corners.tsv.

usage: cycle.py OUT.tsv CELL=NETLIST REF=NETLIST ... [--area NAME=LEF|GDS ...] [--corner NAME ...]
                [--run DIR] [--table CELLS.tsv] [--pairs CYCLE.tsv] [--corners CORNERS.tsv]

  CELL=NETLIST   a dual-rail cell of cells.tsv with rows in cycle.tsv (R+C netlist)
  REF=NETLIST    each reference (kit) cell its rows name (R+C netlist extracted from the kit GDS)
  --area         placement boundary (LEF SIZE or GDS prBoundary); our cells default to
                 the LEF `make` regenerated (build/views/lef/upduo.lef), a reference cell needs
                 one (the kit's LEF)

Two implementations of the same dual-rail pins, benched alike: the cell itself, and the
reference cells together (e.g. X_T from sky130_fd_sc_hd__and2_1 on A_T, B_T and X_F from
sky130_fd_sc_hd__or2_1 on A_F, B_F).  A "copy" below is one copy of the implementation benched.
  Drivers   each input pair of the DUT is driven by a shaping copy: its through pair (the first
            input pair that the other pairs, held at a valid code, pass to the outputs unchanged:
            for an AND2, A with B = 1) is driven by ideal linear ramps (RAMP_2080 ns 20-80 %), so
            its output pair repeats the ramps, shaped by a real gate; the shaper drives the DUT's
            pair and 3 more copies with open outputs (fan-out 4 on the DUT's inputs; a copy's
            input load hardly depends on its own output load, as its first stage's output swings
            fully either way).
  Loads     each output rail of the DUT drives the matching rail of the through pair of 4 copies
            with open outputs (X_T -> A_T, X_F -> A_F: both outputs loaded alike, FO4), by the
            shapers' argument: a copy's input load hardly depends on its own output load (with
            each load copy loaded by 4 more, no delay or energy moved by 0.01 %, at 2.8 times
            the simulation time).  Side pairs of all copies sit at the through code, so the loads
            switch too.  The DUT has its own supply (VPWR and VPB); every other copy shares another.
            The identical load copies on one pair (3 on a shaper's, 4 on the DUT's) are one copy
            in the deck standing for all of them: each rail of the pair reaches it through a 0 V
            sense source, and a current-controlled source draws count - 1 times the sensed
            current from the rail, so the pair carries the load of every copy (identical copies
            switch alike: the same figures as every copy written out, flow/char/README.md).
  Cycles    spacer -> valid code -> spacer for every code of the input pairs, once for every
            order of arrival (each pair arriving last once): in a cycle the pairs' rails rise
            one at a time STEP ns apart, then fall in the same order, STEP ns apart; the next
            cycle starts STEP ns after the last fall.  A step's output edge is attributed to the
            input rail switched in that step (an arc); the function (cells.tsv) says which
            output rail moves at which step, and at the end of every step both output rails
            must sit within LEVEL x VDD of the function's value (else the implementation is not
            the cell: error).
  Figures   eval_rise_ps: evaluate delay, 50 % of the DUT's input rail to 50 % of the output
            rail rising, the worst (largest) over every code, order and arc (eval_rise_worst
            names it as "IN>OUT (AB=10, B before A)": the arc, each pair's value (A = 1, B = 0)
            and the pairs in order of arrival); spacer_fall_ps likewise for the return to the spacer
            (output falling).  energy_fJ: energy drawn from the DUT's supply (VPWR + VPB) over
            the whole cycle window (static current included), mean over the cycles; static_fJ
            states the static part: the DUT's spacer leakage (its supply current in the 0.5 ns
            before the first cycle, where the bench still sits at its DC solution in the
            spacer) times the cycle length.  Not measured before later cycles: there the
            previous cycle's tail has not died out (the kit pair at ss: 30 nA 1.5 ns after its
            output falls, against 15 pA of leakage).  Written to 1e-6 fJ: the kit pair's
            static part is about 0.0002 fJ (12 pA x 1.8 V x 8 ns at tt), which 4 decimals
            would give to one digit (15 % off).
            area_um2: the placement boundary, a reference implementation's the sum of its cells.
One ngspice session (one thread) per cell and corner holds both implementations of the cell; its
CPU seconds go to $UPDUO_BENCH_LOG as `bench cycle CELL CORNER cpu_s=.. points=N` (N = the cycles
simulated, both implementations, scripts/upduo/bench.py).
"""
import argparse
import itertools
import os
import sys

import charlib as cl
from scripts.upduo import bench as benchlog  # noqa: E402  (charlib puts the repository on the path)

RAMP_2080 = 0.05          # ns, 20-80 % time of the ideal ramps into the shapers
T0 = 1.0                  # ns, start of the first cycle (spacer before it)
STEP = 2.0                # ns between two input steps
FANOUT = 4
LEVEL = 0.02              # output level check at each step's end, fraction of VDD
STATIC_AVG = 0.5          # ns: spacer leakage averaged over this before the first cycle
TMAX = "100p"             # largest simulator step, and ngspice's truncation-error factor: no
TRTOL = 0.5               # breakpoint grid (ngspice shortens its step after every breakpoint,
                          # so a dense grid costs 7x; the ramps' corners are breakpoints of their
                          # own); the step follows the truncation error, 14 times tighter than
                          # ngspice's default (trtol 0.5 for 7), so the edges get short steps and
                          # the quiet part of each 2 ns step long ones.  Against a run at 1 ps
                          # (reltol 1e-5, trtol 1): every figure within 0.09 % at both corners (the
                          # former 10 ps at trtol 7 within 0.10 %, at 1.7 times the iterations);
                          # 50 ps / trtol 7 is 2 % off (flow/char/README.md, Cycle bench)
PAIRS_TSV = os.path.join(cl.HERE, "cycle.tsv")
OUR_LEF = cl.products.lef()


# ---------------------------------------------------------------- table and implementations

def read_pairs(path=PAIRS_TSV):
    """{cell: [(rail, ref, {ref pin: our pin})]} of the cycle table."""
    out = {}
    for n, f in cl._rows(path):
        where = f"{path}:{n}"
        if len(f) != 4:
            raise ValueError(f"{where}: malformed row (want cell rail ref pins): {' '.join(f)}")
        cell, rail, ref, pins = f
        pm = {}
        for item in pins.split(","):
            if "=" not in item:
                raise ValueError(f"{where}: malformed pin map '{item}' (want REF_PIN=OUR_PIN)")
            a, b = item.split("=", 1)
            if a in pm:
                raise ValueError(f"{where}: reference pin '{a}' mapped twice")
            pm[a] = b
        out.setdefault(cell, []).append((rail, ref, pm))
    return out


class Impl:
    """One implementation of a dual-rail cell's pins: parts [(subckt, netlist, {port: our pin})]."""

    def __init__(self, label, parts, area):
        self.label, self.parts, self.area = label, parts, area

    def copy(self, nets, supply, name, lines):
        """Instance lines of one copy: nets maps our pins to nodes (unmapped outputs open)."""
        for k, (subckt, netlist, pm) in enumerate(self.parts):
            ports = cl.subckt_ports(netlist, subckt)
            conn = []
            for p in ports:
                if p in ("VPWR", "VPB"):
                    conn.append(supply)
                elif p in ("VGND", "VNB"):
                    conn.append("0")
                else:
                    conn.append(nets.get(pm[p], f"{name}_{k}_{p.lower()}_open"))
            lines.append(f"X{name}_{k} {' '.join(conn)} {subckt}")


def check_part(cell, subckt, netlist, pm):
    """The netlist holds every element class of an R+C extraction (charlib.require_extraction:
    judged first), and its .subckt has the mapped pins, the supplies and the bodies, nothing else."""
    cl.require_extraction(netlist, subckt, cell)
    ports = cl.subckt_ports(netlist, subckt)
    missing = (set(cl.SUPPLY_PINS) | set(pm)) - set(ports)
    if missing:
        raise ValueError(f"subckt {subckt} in '{netlist}' lacks port(s) {sorted(missing)}")
    extra = [p for p in ports if p not in cl.SUPPLY_PINS and p not in pm]
    if extra:
        raise ValueError(f"subckt {subckt} in '{netlist}' has port(s) {extra} the bench does "
                         f"not bind")
    bad = [o for o in pm.values() if o not in cell.inputs + cell.outputs]
    if bad:
        raise ValueError(f"{subckt}: pin map names {bad}, not pins of {cell.name}")
    neg = cl.negative_caps(netlist)
    if neg:
        raise ValueError(f"netlist '{netlist}' has {len(neg)} negative capacitor(s) ({neg[0]}): "
                         f"a cell driving copies of itself is unstable; fix the extraction")


def implementations(cell, netlist, rows, nets, areas):
    """(ours, reference) Impl of a dual-rail cell."""
    mine = {p: p for p in cell.inputs + cell.outputs}
    check_part(cell, cell.name, netlist, mine)
    w, h = cl.boundary(areas.get(cell.name, OUR_LEF), cell.name)
    ours = Impl(cell.name, [(cell.name, netlist, mine)], w * h)
    parts, rails, area = [], [], 0.0
    for rail, ref, pm in rows:
        if ref not in nets:
            raise ValueError(f"no netlist for reference cell {ref} (give {ref}=NETLIST)")
        if ref not in areas:
            raise ValueError(f"no area for reference cell {ref} (give --area {ref}=LEF)")
        outs = [o for o in pm.values() if o in cell.outputs]
        if outs != [rail]:
            raise ValueError(f"{ref}: its pins must map exactly one output of {cell.name}, "
                             f"the rail {rail} (got {outs})")
        check_part(cell, ref, nets[ref], pm)
        parts.append((ref, os.path.abspath(nets[ref]), pm))
        rails.append(rail)
        w, h = cl.boundary(areas[ref], ref)
        area += w * h
    if sorted(rails) != sorted(cell.outputs):
        raise ValueError(f"cycle.tsv rows of {cell.name} cover {sorted(rails)}, not its outputs "
                         f"{sorted(cell.outputs)} once each")
    return ours, Impl("+".join(r for _, r, _ in rows), parts, area)


# ---------------------------------------------------------------- the schedule

def outputs(cell, state):
    return {o: int(cl.evaluate(cell.functions[o], state)) for o in cell.outputs}


def through(cell):
    """(pair index, side state) of the first input pair that the other pairs, at a valid code,
    pass unchanged to the output pair (spacer, both codes)."""
    pairs = cl.rail_pairs(cell.inputs)
    (ot, of), = cl.rail_pairs(cell.outputs)
    for k, (t, f) in enumerate(pairs):
        others = [pr for j, pr in enumerate(pairs) if j != k]
        for code in itertools.product((1, 0), repeat=len(others)):
            side = {}
            for (st, sf), v in zip(others, code):
                side[st], side[sf] = v, 1 - v
            if all(outputs(cell, dict(side, **{t: a, f: b})) == {ot: a, of: b}
                   for a, b in ((0, 0), (1, 0), (0, 1))):
                return k, side
    raise ValueError(f"{cell.name}: no input pair passes to the outputs at a fixed code of the "
                     f"others: no shaping copy")


def schedule(cell):
    """Cycles [(code, order, t_start)] and steps [(t, pin, value, cycle)] and events
    [(cycle, t, pin, in_edge, out, out_edge)] from the function."""
    pairs = cl.rail_pairs(cell.inputs)
    n = len(pairs)
    cycles, steps, events = [], [], []
    for code in itertools.product((0, 1), repeat=n):
        for last in range(n):
            order = [k for k in range(n) if k != last] + [last]
            ci = len(cycles)
            tc = T0 + ci * 2 * n * STEP
            cycles.append((code, order, tc))
            state = {p: 0 for p in cell.inputs}
            seq = [(k, 1) for k in order] + [(k, 0) for k in order]
            for i, (k, v) in enumerate(seq):
                pin = pairs[k][0] if code[k] else pairs[k][1]
                t = tc + i * STEP
                before = outputs(cell, state)
                state[pin] = v
                after = outputs(cell, state)
                steps.append((t, pin, v, ci, after))
                for o in cell.outputs:
                    if after[o] != before[o]:
                        events.append((ci, t, pin, "rise" if v else "fall", o,
                                       "rise" if after[o] else "fall"))
    return cycles, steps, events


def describe(cell, cycles, ci):
    pairs = cl.rail_pairs(cell.inputs)
    bases = [t[:-2] for t, _ in pairs]
    code, order, _ = cycles[ci]
    return (f"{''.join(bases)}={''.join(str(c) for c in code)}, "
            f"{' before '.join(bases[k] for k in order)}")


# ---------------------------------------------------------------- deck

def tns(t):
    """A time in ns as deck text on a 0.1 ps grid."""
    return f"{round(t, 4):.4f}"


def bench(b, impl, cell, V, cycles, steps, events):
    """Lines and measurement names of one implementation's bench (node prefix b)."""
    pairs = cl.rail_pairs(cell.inputs)
    (ot, of), = cl.rail_pairs(cell.outputs)
    k_thru, side = through(cell)
    tt, tf = pairs[k_thru]
    lines, n = [], [0]

    def copy(src, dst, supply):
        """A copy: its through pair on nodes src (T, F), its output pair on dst (or open)."""
        nets = {p: ("hi" if v else "0") for p, v in side.items()}
        nets[tt], nets[tf] = src
        if dst:
            nets[ot], nets[of] = dst
        impl.copy(nets, supply, f"{b}c{n[0]}", lines)
        n[0] += 1

    def fanout(src, count):
        """count copies on the pair src, outputs open: one copy standing for them all (each rail
        through a 0 V sense source, an F source drawing count - 1 times its current)."""
        sense = (f"{b}m{n[0]}t", f"{b}m{n[0]}f")
        for node, sn in zip(src, sense):
            lines.append(f"V{sn} {node} {sn} 0")
            if count > 1:
                lines.append(f"F{sn} {node} 0 V{sn} {count - 1}")
        copy(sense, None, f"{b}q")

    lines.append(f"V{b}q {b}q 0 {V:g}")
    lines.append(f"V{b}p {b}p 0 {V:g}")
    r = RAMP_2080 / 0.6
    dut_in = {}
    for k, (pt, pf) in enumerate(pairs):
        ideal = (f"{b}s{k}t", f"{b}s{k}f")
        node = (f"{b}i{k}t", f"{b}i{k}f")
        dut_in[pt], dut_in[pf] = node
        for pin, src in ((pt, ideal[0]), (pf, ideal[1])):
            pts = [(0.0, 0.0)]
            for t, p, v, _, _ in steps:
                if p == pin:
                    pts += [(t, (1 - v) * V), (t + r, v * V)]
            lines.append(f"V{src} {src} 0 PWL(" + " ".join(f"{tns(t)}n {x:g}" for t, x in pts)
                         + ")")
        copy(ideal, node, f"{b}q")                  # the shaper of pair k
        fanout(node, FANOUT - 1)                    # its other 3 loads
    nets = dict(dut_in)
    y = (f"{b}yt", f"{b}yf")
    nets[ot], nets[of] = y
    impl.copy(nets, f"{b}p", f"{b}dut", lines)       # the DUT, on its own supply
    fanout(y, FANOUT)                               # its 4 loads
    node_of = dict(dut_in, **{ot: y[0], of: y[1]})
    meas, names = [], {"delay": [], "level": [], "energy": [], "static": f"{b}k"}
    hv = V / 2
    for e, (ci, t, pin, ie, out, oe) in enumerate(events):
        nm = f"{b}d{e}"
        meas.append(f"meas tran {nm} trig v({node_of[pin]}) val={hv:g} {ie}=1 td={t:g}n "
                    f"targ v({node_of[out]}) val={hv:g} {oe}=1 td={t:g}n")
        names["delay"].append(nm)
    for s, (t, pin, v, ci, after) in enumerate(steps):
        for o in cell.outputs:
            nm = f"{b}l{s}{o.lower()}"
            meas.append(f"meas tran {nm} find v({node_of[o]}) at={t + STEP - 0.01:g}n")
            names["level"].append((nm, o, after[o], s))
    for ci, (code, order, tc) in enumerate(cycles):
        tlen = 2 * len(pairs) * STEP
        meas.append(f"meas tran {b}e{ci} integ i(v{b}p) from={tc:g}n to={tc + tlen:g}n")
        names["energy"].append(f"{b}e{ci}")
    meas.append(f"meas tran {names['static']} avg i(v{b}p) from={T0 - STATIC_AVG:g}n to={T0:g}n")
    return lines, meas, names


def run_corner(c, cell, impls, run):
    V = c.vdd
    cycles, steps, events = schedule(cell)
    lines = [f"* cycle.py {c.name}: {cell.name} cycle bench", cl.models_line(c),
             f".temp {c.temp:g}", f".option reltol=1e-4 trtol={TRTOL:g}",
             ".option klu"]         # KLU: the same figures as the default sparse solver, faster
    incl = sorted({p[1] for im in impls for p in im.parts})
    lines += [f".include {p}" for p in incl]
    lines.append(f"Vhi hi 0 {V:g}")
    meas, plan = [], []
    for i, im in enumerate(impls):
        bl, bm, names = bench(f"b{i}", im, cell, V, cycles, steps, events)
        lines += bl
        meas += bm
        plan.append(names)
    tlen = 2 * len(cl.rail_pairs(cell.inputs)) * STEP
    tend = cycles[-1][2] + tlen
    lines += [".control", f"tran 1p {tend + 0.01:g}n 0 {TMAX}"] + meas + ["quit", ".endc", ".end"]
    levels = [w for names in plan for w, *_ in names["level"]]
    wanted = levels + [w for names in plan for w in names["delay"] + names["energy"]
                       + [names["static"]]]
    # the levels first: a bench that does not compute the function leaves edges unmeasured
    deck = f"cycle_{cell.name}_{c.name}.sp"
    vals, cpu = cl.run_session(run, deck, "\n".join(lines) + "\n", wanted, required=levels)
    benchlog.record("cycle", cell.name, c.name, cpu, len(cycles) * len(impls))
    for im, names in zip(impls, plan):
        for nm, o, want, s in names["level"]:
            if abs(vals[nm] - want * V) > LEVEL * V:
                t, pin, v, ci, _ = steps[s]
                raise RuntimeError(
                    f"{im.label} at {c.name}: {o} = {vals[nm]:.3f} V at the end of step {s} "
                    f"({pin} {'rising' if v else 'falling'}, cycle {describe(cell, cycles, ci)}),"
                    f" not {want * V:g} V: it does not compute {cell.name}'s function")
    cl.require_measured(vals, wanted, os.path.join(run, deck + ".log"))
    res, detail = [], []
    for im, names in zip(impls, plan):
        ev = []
        for nm, (ci, t, pin, ie, out, oe) in zip(names["delay"], events):
            d = vals[nm] * 1e12
            label = f"{pin}>{out} ({describe(cell, cycles, ci)})"
            ev.append((oe, d, label))
            detail.append((c.name, im.label, oe, f"{d:.2f}", label))
        energies = [-vals[e] * V * 1e15 for e in names["energy"]]
        r = {}
        for edge, key in (("rise", "eval_rise"), ("fall", "spacer_fall")):
            d, label = max((d, label) for oe, d, label in ev if oe == edge)
            r[f"{key}_ps"] = f"{d:.2f}"
            r[f"{key}_worst"] = label
        r["energy_fJ"] = f"{sum(energies) / len(energies):.3f}"
        r["static_fJ"] = f"{-vals[names['static']] * V * tlen * 1e-9 * 1e15:.6f}"
        for ci, e in enumerate(energies):
            detail.append((c.name, im.label, "energy_fJ", f"{e:.3f}", describe(cell, cycles, ci)))
        res.append(r)
    return res, detail


KEYS = ("eval_rise_ps", "eval_rise_worst", "spacer_fall_ps", "spacer_fall_worst", "energy_fJ",
        "static_fJ")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+", metavar="CELL=NETLIST")
    ap.add_argument("--area", action="append")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--run")
    ap.add_argument("--table", default=cl.CELLS_TSV, help="cell table (default flow/char/cells.tsv)")
    ap.add_argument("--pairs", default=PAIRS_TSV, help="cycle table (default flow/char/cycle.tsv)")
    ap.add_argument("--corners", default=cl.CORNERS_TSV,
                    help="corners table (default flow/char/corners.tsv)")
    a = ap.parse_intermixed_args()
    rows = cl.read_cells(a.table)
    table = read_pairs(a.pairs)
    nets = cl.parse_pairs(a.cells, "cell argument")
    for k, v in nets.items():
        if not os.path.isfile(v):
            raise FileNotFoundError(f"no netlist '{v}' for {k}")
    areas = cl.parse_pairs(a.area, "--area")
    refs = {ref for rs in table.values() for _, ref, _ in rs}
    duts = [k for k in nets if k not in refs]
    if not duts:
        raise ValueError("no dual-rail cell given (CELL=NETLIST of a cell in cycle.tsv)")
    benched = []
    for name in duts:
        cell = cl.cell_row(rows, name)
        if name not in table:
            raise ValueError(f"cell '{name}' has no rows in {os.path.relpath(a.pairs, cl.REPO)}")
        if cell.kind != "logic" or len(cl.rail_pairs(cell.outputs)) != 1 \
                or len(cell.outputs) != 2 or any(cl.partner(p, cell.inputs) is None
                                                 for p in cell.inputs):
            raise ValueError(f"cell '{name}' is not a dual-rail cell with dual-rail inputs and one "
                             f"output pair: no cycle bench")
        through(cell)
        ours, ref = implementations(cell, os.path.abspath(nets[name]), table[name], nets, areas)
        benched.append((cell, ours, ref))
    corners = [cl.corner(n, a.corners) for n in (a.corner or list(cl.read_corners(a.corners)))]
    run = a.run or cl.runs.run_dir("char", "cycle")
    os.makedirs(run, exist_ok=True)
    cols, out_rows, details = [], {"area_um2": []}, []
    for cell, ours, ref in benched:
        cols += [ours.label, ref.label]
        out_rows["area_um2"] += [f"{ours.area:.4f}", f"{ref.area:.4f}"]
    for c in corners:
        for cell, ours, ref in benched:
            res, detail = run_corner(c, cell, [ours, ref], run)
            details += detail
            for key in KEYS:
                out_rows.setdefault(f"{c.name}_{key}", [])
                out_rows[f"{c.name}_{key}"] += [r[key] for r in res]
    text = ["# Cycle bench (flow/char/cycle.py): each dual-rail cell beside the kit cells that "
            "compute its rails, same bench: inputs through shaping copies, FO4 loads on both "
            "output rails; R+C netlists.",
            f"# Cycles spacer -> code -> spacer for every code and arrival order, {STEP:g} ns "
            "between input steps. eval_rise / spacer_fall: 50-50 % delay of the output rail "
            "rising (evaluate) / falling (return to spacer), worst over codes, orders and arcs "
            "(_worst names it). energy: DUT supply (VPWR+VPB) energy per cycle, whole cycle, "
            "static current included (static = its spacer part).",
            "\t".join(["metric"] + cols)]
    text += ["\t".join([k] + v) for k, v in out_rows.items()]
    out = os.path.abspath(a.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(os.path.join(run, "events.tsv"), "w") as f:
        f.write("corner\timplementation\tedge\tvalue\twhere\n")
        f.write("".join("\t".join(d) + "\n" for d in details))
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
