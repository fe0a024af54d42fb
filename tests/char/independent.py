#!/usr/bin/env python3
"""Independent bench for a Liberty file: separate, plainly written ngspice sessions (one per cell
and corner) re-measure every kind of Liberty entry at a fixed set of grid points and compare
(limits.INDEP).  It shares no code with flow/char/ (its own deck, stimulus, crossings and
integration; it reads the Liberty with libparse.py and the netlist .subckt line itself).

usage:
  independent.py measure LIB FIGURES.json --corner NAME CELL=NETLIST ... [--area CELL=GDS|LEF]
                 [--run DIR]
  independent.py check LIB FIGURES.json
  independent.py both LIB FIGURES.json --corner NAME CELL=NETLIST ... [--area ...] [--run DIR]

The corner is given on the command line (--corner, e.g. tt_025C_1v80) and is the spec: the
bench simulates at the model section, temperature and supply parsed from that NAME
(scripts/upduo/corner.py), never at what the Liberty says; FIGURES records the name.  check
then holds the Liberty's own labels (library name <lib>__NAME, default_operating_conditions,
operating_conditions name / temperature / voltage / process, nom_process / nom_temperature /
nom_voltage, voltage_map; tests/char/corners.py lib_labels) to that name, exactly, as numbers.

The grid points (grid_points): every table entry type (cell_rise, cell_fall, rise_transition,
fall_transition, rise_power, fall_power) of every timing arc of every cell is checked at a fixed
set of table positions, both edges (input rise and fall) at each: the four corners of the table
((0,0), (0,n2-1), (n1-1,0), (n1-1,n2-1); 7 x 7 tables: fastest and slowest input transition x
smallest and largest load, where the tables run to their extremes and rise and fall lie apart),
POINT (2,4), an inner point, asymmetric so a transposed table fails, where the damaged copies
of tests/char/damage.py halve cell_rise and rise_power, and CAP_POINT (3,3), where the library
states its pin capacitance is measured: 6 points per arc, not all 49.  Every damaged copy
(tests/char/damage.py: the 14 kinds and the illegal leakage state) changes an entry at one of
these points or an entry checked apart from the tables (sense, capacitance, leakage, area,
limits): a halved point is POINT; a swapped pair of tables differs at one of the points, which
check proves on every arc (rise and fall apart beyond twice the limit at one of them).  The
Liberty's value at a grid point is its table entry, read as written (no interpolation).

measure: each netlist first holds every element class of an R+C extraction (its capacitors, with
  devices its resistors, a cell with pins its devices: scripts/upduo/spice.py; else FAIL naming
  the class lost, nothing simulated); then one ngspice session per cell of LIB given a netlist
  (RUN/<cell>/indep.sp; the device models loaded once; a cell without devices, a tap, without
  them): one DUT with a PWL source on every input and a capacitor on every output (the one
  measured and the others alike); a .control script sets the sources and capacitors (alter)
  before each analysis:
  - one operating point per input state: supply and input currents (-> leakage) and output
    levels (-> the function);
  - per timing arc, one transient per grid point: a ramp up then down on the arc's input (the
    ramp's threshold-to-threshold time = index_1 x slew_derate), the other inputs at a state
    where the Liberty function says the input matters, index_2 on every output; meas of 50 %
    delays, slews between the library's thresholds, the supply charge per edge (energy, its
    static part removed), the output level at both ends of each edge (rail to rail, ->
    timing_sense); at CAP_POINT also the input's charge during its ramps (-> pin capacitance);
  - per timing arc, one transient at input transition = the input pin's max_transition and
    load = the output pin's max_capacitance on every output (both edges' output transitions);
  and the area from the GDS prBoundary (235/4) or the LEF SIZE.
  Dual-rail cells (pins BASE_T / BASE_F): legal states only, never both rails of a pair at 1:
  leakage at every state without a pair at 1/1 (spacer included); an arc's other pairs at a
  valid code (exactly one rail 1) and its input's partner rail at 0.
  Each session's CPU seconds go to $UPDUO_BENCH_LOG (scripts/upduo/bench.py) as
  `bench indep <cell> <corner> cpu_s=<s> points=<n>`, n the (arc, grid point) pairs simulated.
check: every entry of LIB against FIGURES, each table at every grid point (a grid point the
  figures lack fails; so does a table point whose index is not the one simulated), timing_sense
  at every grid point (also max_transition = largest index_1,
  capacitance = max(rise, fall), cell_leakage_power = max over states, and per output pin the
  slowest output transition at max_capacitance: = max_transition, or at most it where
  max_capacitance is the largest index_2; limit_checks).
"""
import json
import os
import re
import subprocess
import sys

import corners
import libparse as lp
import limits

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import bench, kit, spice  # noqa: E402

POINT = (2, 4)        # the inner point of the grid (index_1, index_2); asymmetric so a transposed
                      # table fails (damage.py halves cell_rise and rise_power here)
CAP_POINT = (3, 3)    # where the library states its pin capacitance is measured
# The transient's accuracy, chosen by a measured comparison with a tighter run (the same deck at
# a 1 ps largest step, upd_wddl_and2_1 and upd_inv_1, both corners; flow/char/README.md,
# "Independent bench: grid points and cost"): ngspice's own step control with its charge
# tolerance below the smallest load's swing (chgtol 1e-17 C; the default 1e-14 C lies above the
# 0.9 fC of 0.5 fF at 1.8 V, so the step control did not see a small load's edge) and trtol 1
# (default 7), the step at most 20 ps in the quiet parts; KLU (the same figures as SPARSE, 0.7x
# the CPU).
TMAX_PS = 20          # largest simulator step (ps)
OPTIONS = "reltol=1e-4 chgtol=1e-17 trtol=1 klu"
ZAVG = 1.0            # ns: the static current is averaged over the last ns of each edge window
# each edge's window: ns + input ramps + ns per pF of load (settles 0.2 pF; a fall edge of
# upd_wddl_and2_1 at (0,0) returns its supply current to the static level only after about 5 ns,
# and windows of 4 ns + 3 ramps + 120 ns/pF moved small-load energies by up to 0.7 %)
SETTLE = (12.0, 4, 200)
REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PG = ("VPWR", "VGND", "VPB", "VNB")
cn = corners.cn          # scripts/upduo/corner.py: the one parser of corner names


def grid_points(n1, n2):
    """The table positions (index_1, index_2) checked in every table of every timing arc, for an
    n1 x n2 table: its four corners, POINT and CAP_POINT, in that order, each once."""
    out = []
    for p in ((0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), POINT, CAP_POINT):
        if not (0 <= p[0] < n1 and 0 <= p[1] < n2):
            raise ValueError(f"a {n1} x {n2} table has no point {p} (the bench's grid points)")
        if p not in out:
            out.append(p)
    return out


def at_key(p):
    """A grid point as the figures' key: 'i,j'."""
    return f"{p[0]},{p[1]}"


# ------------------------------------------------------------------ helpers

def func_value(expr, state):
    """Liberty function to 0/1: ! & | ^ map to Python's ~ & | ^ (same precedence order)."""
    if "'" in expr:
        raise ValueError(f"function '{expr}': postfix ' not supported here")
    py = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    env = {k: int(v) for k, v in state.items()}
    return eval(py, {"__builtins__": {}}, env) & 1


def input_states(pins):
    n = len(pins)
    for code in range(2 ** n):
        yield {p: (code >> (n - 1 - k)) & 1 for k, p in enumerate(pins)}


def dual_pairs(pins):
    """{base: (base_T, base_F)} for the dual-rail pairs among pins (docs/conventions.md)."""
    out = {}
    for p in pins:
        m = re.fullmatch(r"(\w+)_([TF])", p)
        if m:
            t, f = m.group(1) + "_T", m.group(1) + "_F"
            if t not in pins or f not in pins:
                raise ValueError(f"pin {p} has no partner rail ({t} / {f})")
            out[m.group(1)] = (t, f)
    return out


def legal_states(pins):
    """Input states with no dual-rail pair at 1/1 (the spacer 0/0 is legal)."""
    pairs = dual_pairs(pins).values()
    for st in input_states(pins):
        if all(not (st[t] and st[f]) for t, f in pairs):
            yield st


def arc_side_states(pins, rel):
    """States of the pins other than rel for an arc from rel: each other pair holds a valid code
    (one rail 1), rel's partner rail is 0; single-rail pins take any value."""
    others = [p for p in pins if p != rel]
    for st in input_states(others):
        good = True
        for t, f in dual_pairs(pins).values():
            if rel in (t, f):
                if st[f if rel == t else t]:
                    good = False
            elif st[t] + st[f] != 1:
                good = False
        if good:
            yield st


def when_of(state):
    return "&".join(p if v else "!" + p for p, v in state.items())


def ports_of(netlist, subckt):
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == subckt:
            return [p for p in f[2:] if "=" not in p]
    raise ValueError(f"{netlist}: no .subckt {subckt}")


def placement_box(path, cell):
    if path.lower().endswith(".lef"):
        txt = open(path).read()
        m = re.search(r"MACRO\s+" + re.escape(cell) + r"\b(.*?)END\s+" + re.escape(cell), txt, re.S)
        s = m and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
        if not s:
            raise ValueError(f"{path}: no SIZE for {cell}")
        return float(s.group(1)) * float(s.group(2))
    import klayout.db as db
    ly = db.Layout()
    ly.read(path)
    li = ly.layer(235, 4)
    b = ly.cell(cell).dbbox_per_layer(li)
    if b.empty():
        raise ValueError(f"{path}: {cell} has no 235/4 boundary")
    return b.width() * b.height()


class Lib:
    def __init__(self, path):
        self.path = path
        self.g = lp.parse(path)
        a = self.g.attrs
        # thresholds and derating define the figures; the corner's conditions are not read here
        self.vin = {e: float(a[f"input_threshold_pct_{e}"]) / 100 for e in ("rise", "fall")}
        self.vout = {e: float(a[f"output_threshold_pct_{e}"]) / 100 for e in ("rise", "fall")}
        self.slo = {e: float(a[f"slew_lower_threshold_pct_{e}"]) / 100 for e in ("rise", "fall")}
        self.shi = {e: float(a[f"slew_upper_threshold_pct_{e}"]) / 100 for e in ("rise", "fall")}
        self.derate = float(a.get("slew_derate_from_library", "1"))

    def cells(self):
        return {c.name(): c for c in self.g.find("cell")}


def arcs_of(cell):
    out = []
    for pin in cell.find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for t in pin.find("timing"):
            out.append((t.attrs["related_pin"], pin.name(), pin.attrs["function"], t))
    return out


def inputs_of(cell):
    return [p.name() for p in cell.find("pin") if p.attrs.get("direction") == "input"]


# ------------------------------------------------------------------ measure

def models_path():
    pdk = os.environ.get("PDK_ROOT", "")
    kitname = os.environ.get("PDK", "sky130A")
    if kitname != "sky130A":
        raise ValueError(f"unknown kit '{kitname}' (the independent bench runs on sky130A)")
    models = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(models):
        raise ValueError(f"kit 'sky130A' models not found under PDK_ROOT={pdk}")
    return models


def side_state(cname, ins, rel, out, func):
    """The first state of the other inputs (arc_side_states' order) where rel changes out."""
    for st in arc_side_states(ins, rel):
        if func_value(func, dict(st, **{rel: 0})) != func_value(func, dict(st, **{rel: 1})):
            return st
    raise ValueError(f"{cname}: {rel} never changes {out} = {func}")


def cell_deck(lib, cond, cname, cell, netlist, models):
    """One ngspice session for one cell (cond: (section, temp_C, vdd_V) parsed from the corner
    name): one DUT, a PWL source on every input, a capacitor on every output; a .control script
    sets the sources and loads (alter) and runs an op per legal input state, then one transient
    per timing arc and point (grid_points, the pin's limits).  Returns (deck text, plan, points):
    plan lists what each measurement is, points the (arc, grid point) pairs simulated."""
    section, temp, V = cond
    ins = inputs_of(cell)
    outs = [p.name() for p in cell.find("pin") if p.attrs.get("direction") == "output"]
    ports = ports_of(netlist, cname)
    conn = {p: f"in_{p}" for p in ins}
    conn.update({o: f"out_{o}" for o in outs})
    conn.update(VPWR="sup", VPB="sup", VGND="0", VNB="0")
    bad = [p for p in ports if p not in conn]
    if bad:
        raise ValueError(f"{cname}: port(s) {bad} of {netlist} not bound")
    L = [f"* independent bench for {os.path.basename(lib.path)}: {cname}"]
    # a netlist without devices (a tap) needs no device models (their loading is most of a
    # session's cost)
    if spice.element_classes(netlist, cname)["devices"]:
        L.append(f".lib {models} {section}")
    L += [f".temp {temp:g}", f".include {os.path.abspath(netlist)}", f"VDD sup 0 {V}"]
    L += [f"VIN_{p} in_{p} 0 PWL(0 0 1n 0)" for p in ins]
    L.append(f"XDUT " + " ".join(conn[p] for p in ports) + f" {cname}")
    L += [f"CLOAD_{o} out_{o} 0 1f" for o in outs]
    L.append(".save i(VDD) " + " ".join(f"v(in_{p}) i(VIN_{p})" for p in ins) + " "
             + " ".join(f"v(out_{o})" for o in outs))
    L.append(f".options {OPTIONS}")
    C = [".control"]       # the script: every source and load set before every analysis
    plan = []

    def hold(st):
        for p in ins:
            v = V if st[p] else 0
            C.append(f"alter @VIN_{p}[pwl] = [ 0 {v} 1n {v} ]")

    # DC: one operating point per legal input state (no dual-rail pair at 1/1)
    for k, st in enumerate(legal_states(ins)):
        hold(st)
        C.append("op")
        names = {"i": f"li_L{k}", "in": {}, "out": {}}
        C.append(f"let li_L{k} = vdd#branch")
        for p in ins:
            if st[p]:
                C.append(f"let lii_L{k}_{p} = vin_{p.lower()}#branch")
                names["in"][p] = f"lii_L{k}_{p}"
        for o in outs:
            C.append(f"let lo_L{k}_{o} = v(out_{o})")
            names["out"][o] = f"lo_L{k}_{o}"
        C.append("print " + " ".join([names["i"]] + list(names["in"].values())
                                     + list(names["out"].values())))
        C.append("destroy all")
        plan.append(("leak", when_of(st), None, names))
    # timing: per arc, a transient at each grid point and one at the pin's limits
    points, capped = 0, set()
    for a, (rel, out, func, tg) in enumerate(arcs_of(cell)):
        side = side_state(cname, ins, rel, out, func.strip('"'))
        i1, i2, _ = lp.table(tg.one("cell_rise"))
        runs = [((pi, pj), i1[pi], i2[pj]) for pi, pj in grid_points(len(i1), len(i2))]
        points += len(runs)
        # the pin's limits: input transition at the input pin's max_transition, load at the
        # output pin's max_capacitance (where the slowest output edge must reach the output's
        # max_transition); a Liberty without them cannot be checked (ValueError)
        runs.append(("lim", cell.one("pin", rel).num("max_transition"),
                     cell.one("pin", out).num("max_capacitance")))
        for at, slew, load in runs:
            tag = f"a{a}_" + ("lim" if at == "lim" else f"p{at[0]}{at[1]}")
            ramp_r = slew * lib.derate / (lib.shi["rise"] - lib.slo["rise"])
            ramp_f = slew * lib.derate / (lib.shi["fall"] - lib.slo["fall"])
            t1 = 1.0
            th = SETTLE[0] + SETTLE[1] * max(ramp_r, ramp_f) + SETTLE[2] * load   # ns
            t2, t3 = t1 + th, t1 + 2 * th
            hold(dict(side, **{rel: 0}))
            C.append(f"alter @VIN_{rel}[pwl] = [ 0 0 {t1}n 0 {t1 + ramp_r:.9g}n {V} "
                     f"{t2:.9g}n {V} {t2 + ramp_f:.9g}n 0 ]")
            for o in outs:           # every output loaded alike, measured or not
                C.append(f"alter @CLOAD_{o}[capacitance] = {load:.9g}p")
            C.append(f"tran 0.1p {t3 + 0.1:.9g}n 0 {TMAX_PS:g}p")
            x, y = f"v(in_{rel})", f"v(out_{out})"
            for k, (ie, lo_, hi_) in enumerate((("RISE", t1, t2), ("FALL", t2, t3))):
                e = ie.lower()
                # output edge direction is found by measuring both; only one exists
                for oe in ("rise", "fall"):
                    C.append(f"meas tran d{k}{oe[0]}_{tag} TRIG {x} VAL={lib.vin[e] * V:.9g} "
                             f"{ie}=1 TARG {y} VAL={lib.vout[oe] * V:.9g} {oe.upper()}=1")
                    a_, b_ = ((lib.slo[oe], lib.shi[oe]) if oe == "rise"
                              else (lib.shi[oe], lib.slo[oe]))
                    C.append(f"meas tran s{k}{oe[0]}_{tag} TRIG {y} VAL={a_ * V:.9g} "
                             f"{oe.upper()}=1 TARG {y} VAL={b_ * V:.9g} {oe.upper()}=1")
                C.append(f"meas tran q{k}_{tag} INTEG i(VDD) FROM={lo_:.9g}n TO={hi_:.9g}n")
                # the static current: its mean over the window's last ns (the output has
                # settled), not one sample, which the simulator's step makes noisy
                C.append(f"meas tran z{k}_{tag} AVG i(VDD) FROM={hi_ - ZAVG:.9g}n TO={hi_:.9g}n")
                C.append(f"meas tran y{k}_{tag} FIND {y} AT={hi_:.9g}n")
                C.append(f"meas tran y{k}s_{tag} FIND {y} AT={lo_:.9g}n")
            n = {"slew": slew, "load": load, "t": (t1, t2, t3), "at": at}
            plan.append(("timing", (rel, out), tag, n))
            if at == CAP_POINT and rel not in capped:
                # the input pin's charge during its ramps gives its capacitance (first arc of
                # the pin)
                capped.add(rel)
                C.append(f"meas tran c0_{tag} INTEG i(VIN_{rel}) FROM={t1}n "
                         f"TO={t1 + ramp_r:.9g}n")
                C.append(f"meas tran c1_{tag} INTEG i(VIN_{rel}) FROM={t2:.9g}n "
                         f"TO={t2 + ramp_f:.9g}n")
                plan.append(("cap", rel, tag, n))
            C.append("destroy all")
    C.append(".endc")
    return "\n".join(L + C + [".end"]) + "\n", plan, points


def run_deck(run, text):
    """One ngspice session (one thread) in RUN; ({measure name: value}, CPU seconds)."""
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(run, "indep.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(run, "indep.log"), "w") as lf:
        rc, cpu = bench.run(["ngspice", "-b", "indep.sp"], cwd=run, stdout=lf,
                            stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if rc:
        raise RuntimeError(f"ngspice exited {rc}; see {run}/indep.log")
    vals = {}
    for line in open(os.path.join(run, "indep.log")):
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals, cpu


def measure(lib_path, corner, cellnets, areas, run):
    """Figures of the cells of LIB at the corner NAME's section, temperature and supply: one
    ngspice session per cell (run/<cell>/)."""
    cond = cn.parse(corner)
    V = cond[2]
    lib = Lib(lib_path)
    cells = lib.cells()
    for c in cellnets:
        if c not in cells:
            raise ValueError(f"cell {c} is not in {lib_path}")
    # the netlists first: an R+C extraction that lost a class of elements (its capacitors, its
    # resistors, a cell with pins its devices) is named before anything is measured on it
    for c, nl in cellnets.items():
        spice.require_classes(nl, "rc", bool(inputs_of(cells[c])), c)
    models = models_path()
    fig = {"corner": corner, "section": cond[0], "temp": cond[1], "V": V, "cells": {}}
    for c, nl in cellnets.items():
        text, plan, points = cell_deck(lib, cond, c, cells[c], nl, models)
        crun = os.path.join(run, c)
        vals, cpu = run_deck(crun, text)
        print(bench.record("indep", c, corner, cpu, points))

        def get(name):
            if name.lower() not in vals:
                raise RuntimeError(f"ngspice gave no {name}; see {crun}/indep.log")
            return vals[name.lower()]

        F = fig["cells"][c] = {"area": placement_box(areas[c], c), "leak": {}, "out": {},
                               "grid": {}, "lim": {}, "cap": {}}
        for kind, key, tag, n in plan:
            if kind == "leak":
                p = -V * get(n["i"]) - sum(V * get(x) for x in n["in"].values())
                F["leak"][key] = p * 1e9                                   # nW
                F["out"][key] = {o: get(x) / V for o, x in n["out"].items()}
            elif kind == "timing":
                rel, out = key
                t1, t2, t3 = n["t"]
                r = {"slew": n["slew"], "load": n["load"]}
                for k, ie in ((0, "rise"), (1, "fall")):
                    start, end = get(f"y{k}s_{tag}") / V, get(f"y{k}_{tag}") / V
                    if not ((start < 0.01 and end > 0.99) or (start > 0.99 and end < 0.01)):
                        raise RuntimeError(f"{c} {rel}>{out} at {n['at']}: output did not switch "
                                           f"rail to rail on input {ie} ({start:.3f} -> "
                                           f"{end:.3f} of VDD)")
                    oe = "rise" if end > start else "fall"
                    r[f"in_{ie}_out"] = oe
                    r[f"cell_{oe}"] = get(f"d{k}{oe[0]}_{tag}") * 1e9
                    r[f"{oe}_transition"] = get(f"s{k}{oe[0]}_{tag}") * 1e9
                    w = (t2 - t1) if k == 0 else (t3 - t2)
                    e = -(get(f"q{k}_{tag}") - get(f"z{k}_{tag}") * w * 1e-9) * V     # J
                    r[f"{oe}_power"] = (e - 0.5 * n["load"] * 1e-12 * V * V) * 1e12  # pJ
                if r["in_rise_out"] == r["in_fall_out"]:
                    raise RuntimeError(f"{c}: output moved the same way on both input edges")
                r["timing_sense"] = ("positive_unate" if r["in_rise_out"] == "rise"
                                     else "negative_unate")
                if n["at"] == "lim":
                    F["lim"][f"{rel}>{out}"] = r
                else:
                    F["grid"].setdefault(f"{rel}>{out}", {})[at_key(n["at"])] = r
            else:
                F["cap"][key] = {"rise": abs(get(f"c0_{tag}")) / V * 1e12,
                                 "fall": abs(get(f"c1_{tag}")) / V * 1e12,
                                 "slew": n["slew"], "load": n["load"]}
    return fig


# ------------------------------------------------------------------ check

def check(lib_path, fig):
    """List of (ok, message) for every check of LIB against measured figures."""
    lib = Lib(lib_path)
    res = []

    def gate(unit, what, got, want):
        good = limits.ok("indep", unit, got, want, what)
        res.append((good, f"{what}: Liberty {got:.6g} vs bench {want:.6g} "
                          f"(limit {limits.bound('indep', unit, want):.3g})"))

    def same(what, got, want):
        # figures written from the same numbers: relative float noise only, no floor
        # (limits.equal)
        good = limits.equal(got, want, what)
        res.append((good, f"{what}: {got:.7g} vs {want:.7g}"))

    # the corner name is the spec: the figures were measured at it, the labels must say it
    cond = cn.parse(fig["corner"])
    if (fig.get("section"), fig.get("temp"), fig.get("V")) != cond:
        res.append((False, f"figures measured at ({fig.get('section')}, {fig.get('temp')} C, "
                           f"{fig.get('V')} V), not at the name {fig['corner']}'s {cond}"))
    res += [(ok, msg) for ok, _, msg in corners.lib_labels(lib.g, fig["corner"])]
    cells = lib.cells()
    for c, F in fig["cells"].items():
        if c not in cells:
            res.append((False, f"{c}: missing from the Liberty"))
            continue
        cell = cells[c]
        gate("area", f"{c} area", cell.num("area"), F["area"])
        # leakage per state and the cell's figure (= max over states)
        groups = cell.find("leakage_power")
        seen = set()
        for g in groups:
            w = g.attrs.get("when", "")
            if w not in F["leak"]:
                res.append((False, f"{c} leakage when '{w}': no such state measured"))
                continue
            seen.add(w)
            gate("leakage", f"{c} leakage_power when {w}", g.num("value"), F["leak"][w])
        states = set(F["leak"])
        if groups and seen != states:
            res.append((False, f"{c} leakage states missing: {sorted(states - seen)}"))
        gate("leakage", f"{c} cell_leakage_power (max over states)",
             cell.num("cell_leakage_power"), max(F["leak"].values()))
        if groups:
            same(f"{c} cell_leakage_power = max(leakage_power)", cell.num("cell_leakage_power"),
                 max(g.num("value") for g in groups))
        # function at every state
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            f = pin.attrs["function"].strip('"')
            for w, outs in F["out"].items():
                st = {}
                for term in w.split("&"):
                    st[term.lstrip("!")] = 0 if term.startswith("!") else 1
                want = func_value(f, st)
                got = outs[pin.name()]
                res.append((limits.level(got, want, f"{c} {pin.name()} at {w}"),
                            f"{c} {pin.name()} = {f} at {w}: output {got:.3f} of VDD"))
        # pins: capacitance and ranges
        idx1, idx2 = set(), set()
        for rel, out, func, tg in arcs_of(cell):
            for tname in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                i1, i2, _ = lp.table(tg.one(tname))
                idx1 |= set(i1)
                idx2 |= set(i2)
        for pin in cell.find("pin"):
            name = pin.name()
            if pin.attrs.get("direction") == "input":
                m = F["cap"].get(name)
                if m is None:
                    res.append((False, f"{c} pin {name}: no capacitance measured"))
                    continue
                rc, fc = pin.num("rise_capacitance"), pin.num("fall_capacitance")
                gate("cap", f"{c} {name} rise_capacitance", rc, m["rise"])
                gate("cap", f"{c} {name} fall_capacitance", fc, m["fall"])
                gate("cap", f"{c} {name} capacitance (max of rise, fall)", pin.num("capacitance"),
                     max(m["rise"], m["fall"]))
                same(f"{c} {name} capacitance = max(rise_capacitance, fall_capacitance)",
                     pin.num("capacitance"), max(rc, fc))
                if idx1:
                    same(f"{c} {name} max_transition = largest index_1",
                         pin.num("max_transition"), max(idx1))
            elif pin.attrs.get("direction") == "output" and idx2:
                same(f"{c} {name} max_transition = largest index_1",
                     pin.num("max_transition"), max(idx1))
                res += limit_checks(c, cell, pin, F.get("lim", {}), max(idx2))
        # arcs: every table entry type at every point of the grid (grid_points)
        for rel, out, func, tg in arcs_of(cell):
            key = f"{rel}>{out}"
            n1, n2 = (len(x) for x in lp.table(tg.one("cell_rise"))[:2])
            want = grid_points(n1, n2)
            got = F.get("grid", {}).get(key, {})
            miss = [p for p in want if at_key(p) not in got]
            if miss:
                res.append((False, f"{c} arc {key}: not measured at table point(s) "
                                   f"{', '.join(at_key(p) for p in miss)}"))
                continue
            senses = sorted({got[at_key(p)]["timing_sense"] for p in want})
            res.append((senses == [tg.attrs.get("timing_sense")],
                        f"{c} {key} timing_sense: Liberty {tg.attrs.get('timing_sense')} vs "
                        f"bench {' / '.join(senses)} (at {len(want)} table points)"))
            ip = [g for g in cell.one("pin", out).find("internal_power")
                  if g.attrs.get("related_pin") == rel]
            if len(ip) != 1:
                res.append((False, f"{c} {key}: want one internal_power, found {len(ip)}"))
                continue
            for pi, pj in want:
                rr = got[at_key((pi, pj))]
                for tname, unit, parent in (("cell_rise", "time", tg), ("cell_fall", "time", tg),
                                            ("rise_transition", "time", tg),
                                            ("fall_transition", "time", tg),
                                            ("rise_power", "energy", ip[0]),
                                            ("fall_power", "energy", ip[0])):
                    i1, i2, vals = lp.table(parent.one(tname))
                    if not (pi < len(i1) and pj < len(i2) and limits.equal(i1[pi], rr["slew"])
                            and limits.equal(i2[pj], rr["load"])):
                        res.append((False, f"{c} {key} {tname}: table point ({pi},{pj}) is not "
                                           f"the bench's ({rr['slew']}, {rr['load']})"))
                        continue
                    gate(unit, f"{c} {key} {tname}[{pi}][{pj}]", vals[pi][pj], rr[tname])
            # the checks can tell rise from fall only where they differ: at one of the points
            # measured, they must lie apart by more than twice the limit
            for a, b, unit in (("cell_rise", "cell_fall", "time"),
                               ("rise_transition", "fall_transition", "time"),
                               ("rise_power", "fall_power", "energy")):
                seps = []
                for p in want:
                    rr = got[at_key(p)]
                    seps.append((abs(rr[a] - rr[b]) > 2 * limits.bound(
                        "indep", unit, max(abs(rr[a]), abs(rr[b]))), p, rr[a], rr[b]))
                sep = [s for s in seps if s[0]]
                shown = sep[0] if sep else max(seps, key=lambda s: abs(s[2] - s[3]))
                res.append((bool(sep), f"{c} {key} {a} and {b} differ beyond twice the limit at "
                                       f"one point ([{shown[1][0]}][{shown[1][1]}] "
                                       f"{shown[2]:.5g} / {shown[3]:.5g}): a swap is caught"))
        for name, m in F["cap"].items():
            sep = abs(m["rise"] - m["fall"]) > 2 * limits.bound("indep", "cap", max(m["rise"], m["fall"]))
            res.append((sep, f"{c} {name} rise/fall capacitance differ beyond twice the limit "
                             f"({m['rise']:.5g} / {m['fall']:.5g}): a swap is caught"))
        lk = sorted(F["leak"].values())
        if len(lk) > 1:
            sep = lk[-1] - lk[0] > 2 * limits.bound("indep", "leakage", lk[-1])
            res.append((sep, f"{c} leakage max and min differ beyond twice the limit "
                             f"({lk[-1]:.5g} / {lk[0]:.5g}): min-for-max is caught"))
    return res


def limit_checks(c, cell, pin, lim, top):
    """The output pin's max_capacitance against the bench: at load = max_capacitance and input
    transition = the input pin's max_transition, the slowest output transition the bench measured
    (every arc of the pin, rise and fall) must equal the pin's max_transition (limits.INDEP
    time) when max_capacitance lies below the largest index_2 (top), and be at most it (or
    within that limit of it: the two benches agree on a transition to that limit, no closer)
    when max_capacitance is top (max_transition not reached in the characterized range).
    A max_capacitance the bench did not simulate at, or past top, fails."""
    name = pin.name()
    if "max_capacitance" not in pin.attrs:
        return [(False, f"{c} {name} max_capacitance: missing")]
    mc, mt = pin.num("max_capacitance"), pin.num("max_transition")
    keys = [f"{rel}>{out}" for rel, out, _, _ in arcs_of(cell) if out == name]
    res, slow = [], []
    for key in keys:
        r = lim.get(key)
        if r is None:
            res.append((False, f"{c} {name} max_capacitance: arc {key} not simulated at the "
                               f"pin's limits"))
            continue
        want = cell.one("pin", key.split(">")[0]).num("max_transition")
        if not (limits.equal(mc, r["load"], f"{c} {name} max_capacitance")
                and limits.equal(want, r["slew"], f"{c} {key} input max_transition")):
            res.append((False, f"{c} {name} max_capacitance {mc:.7g} pF / input max_transition "
                               f"{want:.7g} ns: the bench simulated {key} at {r['load']:.7g} pF / "
                               f"{r['slew']:.7g} ns"))
            continue
        slow += [(r[f"{e}_transition"], f"{key} {e}", want) for e in ("rise", "fall")]
    if not keys:
        res.append((False, f"{c} {name} max_capacitance: the pin has no timing arc"))
    if res:
        return res
    got, where, tin = max(slow)
    what = (f"{c} {name} max_capacitance {mc:.7g} pF: slowest output transition there "
            f"({where}, input transition {tin:.7g} ns)")
    if mc > top * (1 + 1e-9):
        res.append((False, f"{c} {name} max_capacitance {mc:.7g} pF lies past the largest "
                           f"index_2 {top:.7g} pF (the characterized range)"))
    elif mc >= top * (1 - 1e-9):
        good = got <= mt or limits.ok("indep", "time", mt, got, what)
        res.append((good, f"{what}: bench {got:.6g} ns at most max_transition {mt:.6g} ns "
                          f"(max_capacitance = largest index_2; limit "
                          f"{limits.bound('indep', 'time', got):.3g})"))
    else:
        good = limits.ok("indep", "time", mt, got, what)
        res.append((good, f"{what}: bench {got:.6g} ns = max_transition {mt:.6g} ns "
                          f"(limit {limits.bound('indep', 'time', got):.3g})"))
    return res


def report(res):
    bad = [m for ok, m in res if not ok]
    for ok, m in res:
        print(("PASS " if ok else "FAIL ") + m)
    print(f"{len(res)} checks, {len(bad)} failed")
    return 1 if bad or not res else 0


def main(argv):
    if len(argv) < 3 or argv[0] not in ("measure", "check", "both"):
        sys.stderr.write(__doc__)
        return 2
    mode, lib, figs = argv[0], argv[1], argv[2]
    try:
        if mode in ("measure", "both"):
            nets, areas, run, corner = {}, {}, None, None
            rest = argv[3:]
            k = 0
            while k < len(rest):
                if rest[k] == "--corner":
                    corner = rest[k + 1]
                    k += 2
                elif rest[k] == "--area":
                    c, f = rest[k + 1].split("=", 1)
                    areas[c] = f
                    k += 2
                elif rest[k] == "--run":
                    run = rest[k + 1]
                    k += 2
                else:
                    c, f = rest[k].split("=", 1)
                    nets[c] = f
                    k += 1
            if corner is None:
                raise ValueError("measure needs --corner NAME (the spec of the conditions)")
            for c in nets:
                areas.setdefault(c, os.path.join(REPO, "build", "gds", f"{c}.gds"))
            fig = measure(lib, corner, nets, areas, run or os.path.join(REPO, "build", "run", "char",
                                                                "independent"))
            with open(figs, "w") as f:
                json.dump(fig, f, indent=1, sort_keys=True)
        if mode in ("check", "both"):
            with open(figs) as f:
                fig = json.load(f)
            return report(check(lib, fig))
        return 0
    except (OSError, ValueError, RuntimeError, KeyError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        return 1


if __name__ == "__main__":
    kit.guard("independent.py")
    sys.exit(main(sys.argv[1:]))
