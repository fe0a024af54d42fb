#!/usr/bin/env python3
"""Independent bench for a Liberty file: a separate, plainly written transient deck per corner
re-measures every kind of Liberty entry and compares (limits.INDEP).  It shares no code with
flow/char/ (it reads the Liberty with libparse.py and the netlist .subckt line itself).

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

measure: each netlist first holds every element class of an R+C extraction (its capacitors, with
  devices its resistors, a cell with pins its devices: scripts/upduo/spice.py; else FAIL naming
  the class lost, nothing simulated); then for each cell of LIB given a netlist, one deck with
  - a DUT at table points POINT and FAR_POINT of every timing arc: PWL ramp up then down on the arc's input
    (the ramp's threshold-to-threshold time = index_1 x slew_derate), the other inputs at a
    state where the Liberty function says the input matters, a capacitor of index_2 on every
    output (the one measured and the others alike); .meas of 50 % delays, slews between the library's thresholds, the supply charge per
    edge (energy), the output level at the end of each edge (-> timing_sense);
  - a DUT at CAP_POINT whose input charge during the ramp gives the pin capacitance;
  - one DC copy per input state: supply and input currents (-> leakage) and output level (->
    the function), read in the transient at t = 0.2 ns;
  and the area from the GDS prBoundary (235/4) or the LEF SIZE.
  Dual-rail cells (pins BASE_T / BASE_F): legal states only, never both rails of a pair at 1:
  leakage at every state without a pair at 1/1 (spacer included); an arc's other pairs at a
  valid code (exactly one rail 1) and its input's partner rail at 0.
  - per timing arc, a DUT at input transition = the input pin's max_transition and load = the
    output pin's max_capacitance on every output (both edges' output transitions);
check: every entry of LIB against FIGURES (also max_transition = largest index_1,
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
from scripts.upduo import kit, spice  # noqa: E402

POINT = (2, 4)        # (index_1, index_2) position checked; asymmetric so a transposed table fails
FAR_POINT = (2, 6)    # also checked: at the largest load the output edge dominates, so rise and
                      # fall stay apart where they cross near POINT (upd_wddl_and2_1: within 10 %)
CAP_POINT = (3, 3)    # where the library states its pin capacitance is measured
TMAX_PS = 5           # largest simulator step; 1 ps took 9 minutes a corner once upd_wddl_and2_1
                      # joined, and changed no delay, slew, energy or charge by more than 0.2 %
ZAVG = 1.0            # ns: the static current is averaged over the last ns of each edge window
REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PG = ("VPWR", "VGND", "VPB", "VNB")
cn = corners.cn          # scripts/upduo/corner.py: the one parser of corner names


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

def deck_for(lib, cond, cells, nets, run):
    """cond: (section, temp_C, vdd_V) parsed from the corner name."""
    section, temp, V = cond
    pdk = os.environ.get("PDK_ROOT", "")
    kitname = os.environ.get("PDK", "sky130A")
    if kitname != "sky130A":
        raise ValueError(f"unknown kit '{kitname}' (the independent bench runs on sky130A)")
    models = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(models):
        raise ValueError(f"kit 'sky130A' models not found under PDK_ROOT={pdk}")
    L = [f"* independent bench for {os.path.basename(lib.path)}",
         f".lib {models} {section}", f".temp {temp:g}"]
    for n in sorted(set(nets.values())):
        L.append(f".include {os.path.abspath(n)}")
    L.append(f"VHIGH vhigh 0 {V}")
    meas, plan, tend = [], [], 1.0
    for cname, cell in cells.items():
        ins, nl = inputs_of(cell), nets[cname]
        ports = ports_of(nl, cname)

        def inst(name, conn, supply):
            conn = dict(conn, VPWR=supply, VPB=supply, VGND="0", VNB="0")
            bad = [p for p in ports if p not in conn]
            if bad:
                raise ValueError(f"{cname}: port(s) {bad} of {nl} not bound")
            L.append(f"X{name} " + " ".join(conn[p] for p in ports) + f" {cname}")

        outs = [p.name() for p in cell.find("pin") if p.attrs.get("direction") == "output"]
        # DC copies, one per legal input state (no dual-rail pair at 1/1)
        for k, st in enumerate(legal_states(ins)):
            tag = f"{cname}_L{k}"
            L.append(f"VDD_{tag} sup_{tag} 0 {V}")
            conn = {}
            for p in ins:
                L.append(f"VIN_{tag}_{p} in_{tag}_{p} 0 {V if st[p] else 0}")
                conn[p] = f"in_{tag}_{p}"
            for o in outs:
                conn[o] = f"out_{tag}_{o}"
            inst(tag, conn, f"sup_{tag}")
            names = {"i": f"li_{tag}", "in": {}, "out": {}}
            meas.append(f".meas tran li_{tag} FIND i(VDD_{tag}) AT=0.2n")
            for p in ins:
                if st[p]:
                    meas.append(f".meas tran lii_{tag}_{p} FIND i(VIN_{tag}_{p}) AT=0.2n")
                    names["in"][p] = f"lii_{tag}_{p}"
            for o in outs:
                meas.append(f".meas tran lo_{tag}_{o} FIND v(out_{tag}_{o}) AT=0.2n")
                names["out"][o] = f"lo_{tag}_{o}"
            plan.append(("leak", cname, when_of(st), st, names))
        # timing DUTs
        for a, (rel, out, func, tg) in enumerate(arcs_of(cell)):
            func = func.strip('"')
            side = None
            for st in arc_side_states(ins, rel):
                if func_value(func, dict(st, **{rel: 0})) != func_value(func, dict(st, **{rel: 1})):
                    side = st
                    break
            if side is None:
                raise ValueError(f"{cname}: {rel} never changes {out} = {func}")
            i1, i2, _ = lp.table(tg.one("cell_rise"))
            points = [(what, i1[pi], i2[pj]) for what, (pi, pj) in
                      (("arc", POINT), ("far", FAR_POINT), ("cap", CAP_POINT))]
            # the pin's limits: input transition at the input pin's max_transition, load at the
            # output pin's max_capacitance (where the slowest output edge must reach the
            # output's max_transition); a Liberty without them cannot be checked (ValueError)
            points.append(("lim", cell.one("pin", rel).num("max_transition"),
                           cell.one("pin", out).num("max_capacitance")))
            for what, slew, load in points:
                tag = f"{cname}_{what}{a}"
                ramp_r = slew * lib.derate / (lib.shi["rise"] - lib.slo["rise"])
                ramp_f = slew * lib.derate / (lib.shi["fall"] - lib.slo["fall"])
                t1 = 1.0
                th = 12.0 + 4 * max(ramp_r, ramp_f) + 200 * load     # ns, settles 0.2 pF
                t2, t3 = t1 + th, t1 + 2 * th
                tend = max(tend, t3 + 0.1)
                L.append(f"VDD_{tag} sup_{tag} 0 {V}")
                L.append(f"VIN_{tag} in_{tag} 0 PWL(0 0 {t1}n 0 {t1 + ramp_r:.9g}n {V} "
                         f"{t2}n {V} {t2 + ramp_f:.9g}n 0)")
                conn = {p: ("vhigh" if side[p] else "0") for p in side}
                conn[rel] = f"in_{tag}"
                for o in outs:
                    conn[o] = f"out_{tag}_{o}"
                inst(tag, conn, f"sup_{tag}")
                for o in outs:           # every output loaded alike, measured or not
                    L.append(f"CLOAD_{tag}_{o} out_{tag}_{o} 0 {load}p")
                y = f"v(out_{tag}_{out})"
                n = {"slew": slew, "load": load, "t": (t1, t2, t3), "ramp": (ramp_r, ramp_f)}
                if what in ("arc", "far", "lim"):
                    for k, (ie, lo_, hi_) in enumerate((("RISE", t1, t2), ("FALL", t2, t3))):
                        e = ie.lower()
                        # output edge direction is found by measuring both; only one exists
                        for oe in ("rise", "fall"):
                            meas.append(f".meas tran d{k}{oe[0]}_{tag} TRIG v(in_{tag}) "
                                        f"VAL={lib.vin[e] * V} {ie}=1 TARG {y} "
                                        f"VAL={lib.vout[oe] * V} {oe.upper()}=1")
                            a_, b_ = ((lib.slo[oe], lib.shi[oe]) if oe == "rise"
                                      else (lib.shi[oe], lib.slo[oe]))
                            meas.append(f".meas tran s{k}{oe[0]}_{tag} TRIG {y} VAL={a_ * V} "
                                        f"{oe.upper()}=1 TARG {y} VAL={b_ * V} {oe.upper()}=1")
                        meas.append(f".meas tran q{k}_{tag} INTEG i(VDD_{tag}) "
                                    f"FROM={lo_}n TO={hi_}n")
                        # the static current: its mean over the window's last ns (the output has
                        # settled), not one sample, which the simulator's step makes noisy
                        meas.append(f".meas tran z{k}_{tag} AVG i(VDD_{tag}) FROM={hi_ - ZAVG:.9g}n TO={hi_}n")
                        meas.append(f".meas tran y{k}_{tag} FIND {y} AT={hi_}n")
                        meas.append(f".meas tran y{k}s_{tag} FIND {y} AT={lo_}n")
                    plan.append((what, cname, (rel, out), tag, n))
                else:
                    meas.append(f".meas tran c0_{tag} INTEG i(VIN_{tag}) FROM={t1}n "
                                f"TO={t1 + ramp_r:.9g}n")
                    meas.append(f".meas tran c1_{tag} INTEG i(VIN_{tag}) FROM={t2}n "
                                f"TO={t2 + ramp_f:.9g}n")
                    plan.append(("cap", cname, rel, tag, n))
    L.append(".options reltol=1e-4")
    L.append(f".tran 0.1p {tend}n 0 {TMAX_PS:g}p")
    L += meas
    L.append(".end")
    return "\n".join(L) + "\n", plan


def run_deck(run, text):
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(os.path.join(run, "indep.sp"), "w") as f:
        f.write(text)
    with open(os.path.join(run, "indep.log"), "w") as lf:
        subprocess.run(["ngspice", "-b", "indep.sp"], cwd=run, stdout=lf, stderr=subprocess.STDOUT)
    vals = {}
    for line in open(os.path.join(run, "indep.log")):
        m = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line.strip())
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    return vals


def measure(lib_path, corner, cellnets, areas, run):
    """Figures of the cells of LIB at the corner NAME's section, temperature and supply."""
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
    sel = {c: cells[c] for c in cellnets}
    text, plan = deck_for(lib, cond, sel, cellnets, run)
    vals = run_deck(run, text)

    def get(name):
        if name.lower() not in vals:
            raise RuntimeError(f"ngspice gave no {name}; see {run}/indep.log")
        return vals[name.lower()]

    fig = {"corner": corner, "section": cond[0], "temp": cond[1], "V": V, "cells": {}}
    for c in sel:
        fig["cells"][c] = {"area": placement_box(areas[c], c), "leak": {}, "out": {},
                           "arcs": {}, "far": {}, "lim": {}, "cap": {}}
    for kind, c, key, tag, n in plan:
        F = fig["cells"][c]
        if kind == "leak":
            p = -V * get(n["i"]) - sum(V * get(x) for x in n["in"].values())
            F["leak"][key] = p * 1e9                                   # nW
            F["out"][key] = {o: get(x) / V for o, x in n["out"].items()}
        elif kind in ("arc", "far", "lim"):
            rel, out = key
            t1, t2, t3 = n["t"]
            r = {"slew": n["slew"], "load": n["load"]}
            for k, ie in ((0, "rise"), (1, "fall")):
                start, end = get(f"y{k}s_{tag}") / V, get(f"y{k}_{tag}") / V
                if not ((start < 0.01 and end > 0.99) or (start > 0.99 and end < 0.01)):
                    raise RuntimeError(f"{c}: output did not switch rail to rail on input "
                                       f"{ie} ({start:.3f} -> {end:.3f} of VDD)")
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
            F[{"arc": "arcs", "far": "far", "lim": "lim"}[kind]][f"{rel}>{out}"] = r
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
        # arcs
        for rel, out, func, tg in arcs_of(cell):
            key = f"{rel}>{out}"
            r = F["arcs"].get(key)
            if r is None:
                res.append((False, f"{c} arc {key}: not measured"))
                continue
            res.append((tg.attrs.get("timing_sense") == r["timing_sense"],
                        f"{c} {key} timing_sense: Liberty {tg.attrs.get('timing_sense')} vs "
                        f"bench {r['timing_sense']}"))
            ip = [g for g in cell.one("pin", out).find("internal_power")
                  if g.attrs.get("related_pin") == rel]
            if len(ip) != 1:
                res.append((False, f"{c} {key}: want one internal_power, found {len(ip)}"))
                continue
            # every table entry type at POINT, and at FAR_POINT where it was measured
            for (pi, pj), rr in ((POINT, r), (FAR_POINT, F.get("far", {}).get(key))):
                if rr is None:
                    continue
                for tname, unit, parent in (("cell_rise", "time", tg), ("cell_fall", "time", tg),
                                            ("rise_transition", "time", tg),
                                            ("fall_transition", "time", tg),
                                            ("rise_power", "energy", ip[0]),
                                            ("fall_power", "energy", ip[0])):
                    i1, i2, vals = lp.table(parent.one(tname))
                    if not (limits.equal(i1[pi], rr["slew"]) and limits.equal(i2[pj], rr["load"])):
                        res.append((False, f"{c} {key} {tname}: table point ({pi},{pj}) is "
                                           f"({i1[pi]}, {i2[pj]}), bench measured at "
                                           f"({rr['slew']}, {rr['load']})"))
                        continue
                    gate(unit, f"{c} {key} {tname}[{pi}][{pj}]", vals[pi][pj], rr[tname])
        # the checks can tell rise from fall only where they differ: at one of the points
        # measured, they must lie apart by more than twice the limit
        for key, r in F["arcs"].items():
            pts = [(POINT, r)] + ([(FAR_POINT, F["far"][key])] if key in F.get("far", {}) else [])
            for a, b, unit in (("cell_rise", "cell_fall", "time"),
                               ("rise_transition", "fall_transition", "time"),
                               ("rise_power", "fall_power", "energy")):
                seps = [(abs(rr[a] - rr[b]) > 2 * limits.bound("indep", unit,
                                                                max(abs(rr[a]), abs(rr[b]))),
                         f"[{pi}][{pj}] {rr[a]:.5g} / {rr[b]:.5g}") for (pi, pj), rr in pts]
                res.append((any(ok for ok, _ in seps),
                            f"{c} {key} {a} and {b} differ beyond twice the limit at one point "
                            f"({'; '.join(t for _, t in seps)}): a swap is caught"))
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
