#!/usr/bin/env python3
"""Characterize cells at one corner and write a Liberty library (NLDM).

usage: characterize.py CORNER OUT.lib CELL=NETLIST [CELL=NETLIST ...]
           [--describe CELL=ROW] [--area CELL=GDS|LEF] [--run DIR] [--library NAME]
           [--table CELLS.tsv] [--corners CORNERS.tsv]

  CORNER    a row of flow/char/corners.tsv (model section, temperature, supply); the name is
            the spec (tests/char/corners.py holds the committed rows to it)
  OUT.lib   written only when every measurement succeeded (library upduo__CORNER)
  CELL=NETLIST  extracted (R+C) netlist holding .subckt CELL; ports are bound by name
  --describe CELL=ROW  take the function and arcs of CELL from row ROW of cells.tsv
                       (a stand-in or reference cell); default: CELL's own row
  --area CELL=FILE     placement boundary from GDS prBoundary 235/4 or LEF SIZE;
                       default build/gds/CELL.gds
  --run DIR            run folder (default build/run/char/characterize_CORNER)
  --corners FILE       another corners table (the tests characterize a mislabelled copy)

One ngspice session per cell (one thread each, --jobs cells at a time) loads the models once
and runs, on one copy of the cell with its own supply, a source per input and a capacitor per
output, every leakage state (.op) and then every table point in turn (one transient each: the
sources and loads set by alter; the input ramps rising at T1 and falling at T2, linear, 20-80 %
time = index_1; the side inputs at their sensitizing state).  Each edge's window must end
settled (the output at its rail, the supply current steady: SETTLED, DRIFT), else no Liberty is
written.  With UPDUO_BENCH_LOG set, one line per cell gives its session's CPU seconds and table
points (`make bench`).  See the header comment of the written file for the definitions of each
figure, and flow/char/README.md for the deck's settings and the measurements behind them.
"""
import argparse
import math
import os
import sys

import charlib as cl

SLEWS = [round(0.01 * 150 ** (i / 6), 7) for i in range(7)]     # ns, 20-80 %, 0.01 .. 1.5
N_LOADS = 7
MIN_LOAD = 0.0005                                                  # pF
CAP_POINT = (3, 3)        # table point (slew index, load index) of the pin capacitance figure
LO, HI = 0.2, 0.8         # slew thresholds (fraction of the supply)
T1 = 0.5                  # ns, first input edge (rising)
SETTLE = 25.0             # ns from the end of an input ramp to the end of its window (the next edge)
SETTLED = 0.002           # output within this fraction of VDD of its rail at the window end
STATIC = 1.0              # ns: the static current is the supply current's mean over the last STATIC
DRIFT = 1e-5              # pJ: that mean taken one STATIC earlier moves the edge's energy at most this
# ngspice's own step control, chosen by a measured comparison with a tighter run (flow/char/
# README.md, "Where the time goes"): the truncation error of every charge within TRTOL x the
# larger of RELTOL x charge and CHGTOL (1/8000 of the smallest load's swing; ngspice's default
# 1e-14 C lies above it); TMAX the largest step (the quiet tails; at least two steps in STATIC)
RELTOL, CHGTOL, TRTOL = 2.5e-5, 1e-19, 1
TMAX = 0.5                # ns


def loads(max_load):
    r = max_load / MIN_LOAD
    return [round(MIN_LOAD * r ** (j / (N_LOADS - 1)), 7) for j in range(N_LOADS)]


def fmt(v):
    return f"{v + 0.0:.7g}"          # + 0.0 turns -0.0 into 0


class Target:
    """One cell to characterize: Liberty name, netlist, description row, area."""

    def __init__(self, name, netlist, row, area_file):
        self.name, self.netlist, self.row = name, os.path.abspath(netlist), row
        # the netlist first (it is the input): its ports must be the description's, by name
        cl.bind_ports(self.netlist, name, row,
                      {p: p for p in row.inputs + row.outputs + list(cl.SUPPLY_PINS)})
        w, h = cl.boundary(area_file, name)
        self.width, self.height = w, h
        self.area = round(w * h, 6)


# ---------------------------------------------------------------- deck

def window(i):
    """ns from an edge of input transition SLEWS[i] to the end of its window (the next edge)."""
    return SLEWS[i] / (HI - LO) + SETTLE


def pulse(v1, v2, r, th):
    """An input source's value vector (ngspice PULSE: v1, v2, delay, rise, fall, width, period),
    in s: from v1 it ramps to v2 at T1 (r ns, linear), back to v1 at T1 + th (r ns)."""
    return f"[ {v1:g} {v2:g} {T1 * 1e-9:.9g} {r * 1e-9:.9g} {r * 1e-9:.9g} {(th - r) * 1e-9:.9g} 1 ]"


def session_deck(corner, ci, t):
    """The deck of cell t's session (index ci) at one corner: one copy of the cell with its own
    supply, a source on every input and a capacitor on every output; the control part sets the
    sources and loads (alter) and runs every leakage state (op) and every table point (one
    transient each) in turn, the models loaded once.  Returns (deck, wanted, plan, leak)."""
    V = corner.vdd
    cell = t.row
    nets = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}
    lines = [f"* characterize.py {corner.name}: {t.name}, one copy, every table point in turn",
             cl.models_line(corner), f".temp {corner.temp:g}",
             f".option reltol={RELTOL:g} chgtol={CHGTOL:g} trtol={TRTOL:g}",
             f".include {t.netlist}", f"Vp p 0 {V:g}"]
    for pin in cell.inputs:
        nets[pin] = f"i_{pin.lower()}"
        lines.append(f"Vi_{pin.lower()} i_{pin.lower()} 0 PULSE(0 0 0 1e-12 1e-12 1e-9 1)")
    for o in cell.outputs:
        nets[o] = f"o_{o.lower()}"
        lines.append(f"Cl_{o.lower()} o_{o.lower()} 0 {cell.max_load:g}p")
    ports, _ = cl.bind_ports(t.netlist, t.name, cell, nets)
    lines.append(f"X1 {' '.join(ports)} {t.name}")
    # only what the measurements read is kept
    lines.append(".save i(vp) " + " ".join([f"v(i_{p.lower()}) i(vi_{p.lower()})" for p in cell.inputs]
                                          + [f"v(o_{o.lower()})" for o in cell.outputs]))
    ctrl, wanted, plan, leak = [], [], [], []

    def inputs_at(levels, switching=None, r=1e-3, th=1.0):
        # every source with the same corners, so that the static ones add no breakpoint
        for pin in cell.inputs:
            lv = V * levels.get(pin, 0)
            vec = pulse(0, V, r, th) if pin == switching else pulse(lv, lv, r, th)
            ctrl.append(f"alter @vi_{pin.lower()}[pulse] = {vec}")

    def loads_at(c):
        for o in cell.outputs:
            ctrl.append(f"alter cl_{o.lower()} = {c * 1e-12:.9g}")

    # leakage: every legal input state (no dual-rail pair at 1/1), DC; every output carries the
    # largest load (no effect on the DC point)
    loads_at(cell.max_load)
    for si, st in enumerate(cl.legal_states(cell.inputs)):
        d = f"l{ci}s{si}"
        inputs_at(st)
        terms = [f"{V:g}*i(vp)"] + [f"{V:g}*i(vi_{p.lower()})" for p in cell.inputs if st[p]]
        ctrl += ["op", f"let lk{d} = -({' + '.join(terms)})"]
        ctrl.append(f"let vo{d} = " + (" + ".join(f"{4 ** k}*v(o_{o.lower()})"
                                                  for k, o in enumerate(cell.outputs)) or "0"))
        ctrl += [f"print lk{d}", f"print vo{d}", "destroy all"]
        wanted += [f"lk{d}", f"vo{d}"]
        leak.append((ci, st, d))
    # timing: one transient per arc and table point; the side inputs at the first legal
    # sensitizing state (charlib.side_states), every output loaded alike
    hv, lo_v, hi_v = V / 2, LO * V, HI * V
    for ai, (pin, out, sense) in enumerate(cell.arcs):
        side = cl.sensitizing(cell.functions[out], cell.inputs, pin)
        a_n, y_n = f"i_{pin.lower()}", f"o_{out.lower()}"
        up = sense == "positive_unate"     # output edge after the input rises
        e1, e0 = ("rise", "fall") if up else ("fall", "rise")
        for i, s in enumerate(SLEWS):
            r, th = s / (HI - LO), window(i)
            T2, TEND = T1 + th, T1 + 2 * th
            for j, c in enumerate(loads(cell.max_load)):
                d = f"c{ci}a{ai}x{i}{j}"
                inputs_at(side, pin, r, th)
                loads_at(c)
                ctrl.append(f"tran {TMAX / 10:g}n {TEND + 0.01:.9g}n 0 {TMAX:g}n")
                for edge, oe, a, b in (("1", e1, T1, T2), ("0", e0, T2, TEND)):
                    ie = "rise" if edge == "1" else "fall"
                    ctrl.append(f"meas tran d{edge}{d} trig v({a_n}) val={hv:g} {ie}=1 "
                                f"targ v({y_n}) val={hv:g} {oe}=1")
                    va, vb = (lo_v, hi_v) if oe == "rise" else (hi_v, lo_v)
                    ctrl.append(f"meas tran s{edge}{d} trig v({y_n}) val={va:g} {oe}=1 "
                                f"targ v({y_n}) val={vb:g} {oe}=1")
                    ctrl.append(f"meas tran e{edge}{d} integ i(vp) from={a:.9g}n to={b:.9g}n")
                    # the static current (k) and the same mean one STATIC earlier (m)
                    ctrl.append(f"meas tran k{edge}{d} avg i(vp) from={b - STATIC:.9g}n to={b:.9g}n")
                    ctrl.append(f"meas tran m{edge}{d} avg i(vp) from={b - 2 * STATIC:.9g}n "
                                f"to={b - STATIC:.9g}n")
                    ctrl.append(f"meas tran v{edge}{d} find v({y_n}) at={b:.9g}n")
                    wanted += [f"{k}{edge}{d}" for k in "dsekmv"]
                    if (i, j) == CAP_POINT:
                        ctrl.append(f"meas tran q{edge}{d} integ i(vi_{pin.lower()}) "
                                    f"from={a:.9g}n to={a + r:.9g}n")
                        wanted.append(f"q{edge}{d}")
                ctrl.append("destroy all")
                plan.append((ci, ai, i, j, c, d, th))
    lines += [".control"] + ctrl + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", wanted, plan, leak


def simulate(corner, targets, run, jobs):
    """One ngspice session per cell (session_deck), each its own one-thread run in RUN/<cell>, at
    most JOBS at a time; their measurements merged (names are unique per cell).  Returns
    (vals, plan, leak, {cell: (CPU seconds of its session, table points)})."""
    from concurrent.futures import ThreadPoolExecutor
    decks = []
    for ci, t in enumerate(targets):
        deck, wanted, plan, leak = session_deck(corner, ci, t)
        decks.append((t.name, os.path.join(run, t.name), deck, wanted, plan, leak))

    def one(job):
        _, folder, deck, wanted, _, _ = job
        os.makedirs(folder, exist_ok=True)
        return cl.run_session(folder, f"char_{corner.name}.sp", deck, wanted)
    vals, plan, leak, cpu = {}, [], [], {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for job, (got, cpu_s) in zip(decks, pool.map(one, decks)):
            vals.update(got)
            plan += job[4]
            leak += job[5]
            cpu[job[0]] = (cpu_s, len(job[4]))
    return vals, plan, leak, cpu


# ---------------------------------------------------------------- figures

def figures(corner, targets, vals, plan, leak):
    V = corner.vdd
    res = []
    for ci, t in enumerate(targets):
        cell = t.row
        r = {"target": t, "leak": [], "pins": {}, "arcs": []}
        for lci, st, d in leak:
            if lci != ci:
                continue
            want = sum(4 ** k * V * cl.evaluate(cell.functions[o], st)
                       for k, o in enumerate(cell.outputs))
            if abs(vals[f"vo{d}"] - want) > 0.05 * V:
                raise RuntimeError(f"{t.name}: outputs in state {cl.when_string(st)} are not "
                                   f"{cell.functions} (netlist and description disagree)")
            r["leak"].append((st, vals[f"lk{d}"] * 1e9))          # W -> nW
        for ai, (pin, out, sense) in enumerate(cell.arcs):
            up = sense == "positive_unate"
            n = len(SLEWS)
            tab = {k: [[None] * N_LOADS for _ in range(n)] for k in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "rise_power", "fall_power")}
            caps = {}
            for pci, pai, i, j, c, d, th in plan:
                if (pci, pai) != (ci, ai):
                    continue
                for edge in ("1", "0"):
                    out_rises = (edge == "1") == up
                    # settled at the window end on the rail the function says
                    rail = V if out_rises else 0.0
                    if abs(vals[f"v{edge}{d}"] - rail) > SETTLED * V:
                        raise RuntimeError(
                            f"{t.name} {pin}>{out} point ({i},{j}): output at {vals[f'v{edge}{d}']:.4g} V "
                            f"at the window end, not settled to {rail:g} V (sense {sense}?)")
                    kind = "rise" if out_rises else "fall"
                    tab[f"cell_{kind}"][i][j] = vals[f"d{edge}{d}"] * 1e9
                    tab[f"{kind}_transition"][i][j] = vals[f"s{edge}{d}"] * 1e9
                    # supply energy in the window, static current removed, minus the load's
                    # 1/2 C V^2 (switching power is the tool's), in pJ
                    q = -(vals[f"e{edge}{d}"] - vals[f"k{edge}{d}"] * th * 1e-9)
                    drift = abs(vals[f"k{edge}{d}"] - vals[f"m{edge}{d}"]) * th * 1e-9 * V * 1e12
                    if drift > DRIFT:
                        raise RuntimeError(
                            f"{t.name} {pin}>{out} point ({i},{j}): supply current not settled at the "
                            f"window end (its mean over the last {STATIC:g} ns and the {STATIC:g} ns "
                            f"before differ by {drift * 1e3:.3g} fJ over the window, more than "
                            f"{DRIFT * 1e3:g} fJ)")
                    tab[f"{kind}_power"][i][j] = (q * V - 0.5 * c * 1e-12 * V * V) * 1e12
                    if (i, j) == CAP_POINT:
                        caps["rise" if edge == "1" else "fall"] = abs(vals[f"q{edge}{d}"]) / V * 1e12
            r["arcs"].append((pin, out, sense, tab, loads(cell.max_load)))
            pr = r["pins"].setdefault(pin, {"rise": 0.0, "fall": 0.0})
            pr["rise"] = max(pr["rise"], caps["rise"])
            pr["fall"] = max(pr["fall"], caps["fall"])
        res.append(r)
    return res


# ---------------------------------------------------------------- Liberty

def idx(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def floor_digits(v):
    """v rounded down to the 7 significant digits fmt writes (never up past it)."""
    s = fmt(v)
    w = float(s)
    if w <= v:
        return s
    e = math.floor(math.log10(abs(v))) - 6
    return fmt(math.floor(v / 10.0 ** e) * 10.0 ** e)


def interp(lds, row, c):
    """The transition a row of a table gives at load c, as STA tools read an NLDM table: linear
    between the two index_2 points around c (at input transition = index_1[i] bilinear
    interpolation is linear in load along row i)."""
    for j in range(len(lds) - 1):
        if c <= lds[j + 1] or j == len(lds) - 2:
            a, b = lds[j], lds[j + 1]
            return row[j] + (row[j + 1] - row[j]) * (c - a) / (b - a)
    raise ValueError("table with fewer than two loads")


def max_capacitance(name, out, arcs, limit):
    """The output pin's max_capacitance (text, crossing): the load at which its slowest output
    transition -- over every arc of the pin, both edges (rise_transition, fall_transition),
    every input transition of the tables, all of them <= max_transition -- reaches max_transition
    (limit), read from the tables as written (7 digits) and interpolated as STA tools do:
    linear in load between index_2 points along each index_1 row (bilinear interpolation at an
    input transition between rows gives a value between the two rows', so the worst row
    bounds it).  The first load where any row reaches the limit, rounded down to the digits
    written; the largest index_2 when no row reaches it within the table (the characterized
    range).  Also returned: (the unrounded crossing, (arc, edge, row) or None when capped)."""
    lds = [float(fmt(c)) for c in arcs[0][4]]
    best = (lds[-1], None)
    for pin, _, _, tab, lds_a in arcs:
        if [float(fmt(c)) for c in lds_a] != lds:
            raise RuntimeError(f"{name} {out}: arcs with different load grids")
        for kind in ("rise_transition", "fall_transition"):
            for i, row in enumerate(tab[kind]):
                row = [float(fmt(v)) for v in row]
                if row[0] >= limit:
                    raise RuntimeError(
                        f"{name} {pin}>{out} {kind} at input transition {fmt(SLEWS[i])} ns: "
                        f"{fmt(row[0])} ns at the smallest load {fmt(lds[0])} pF already reaches "
                        f"max_transition {fmt(limit)} ns (the grid starts past the limit)")
                for j in range(len(lds) - 1):
                    if row[j + 1] >= limit:
                        c = lds[j] + (limit - row[j]) * (lds[j + 1] - lds[j]) / (row[j + 1] - row[j])
                        if c < best[0]:
                            best = (c, (pin, kind, i))
                        break
    c, where = best
    if where is None:
        return fmt(lds[-1]), best
    text = floor_digits(c)
    # the tables at the written load must not pass the limit (float noise in the last digit)
    while any(interp(lds, [float(fmt(v)) for v in row], float(text)) > limit
              for _, _, _, tab, _ in arcs for k in ("rise_transition", "fall_transition")
              for row in tab[k]):
        text = floor_digits(float(text) * (1 - 1e-7))
    return text, best


def table(name, tmpl, tab, lds, ind):
    s = [f"{ind}{name} (\"{tmpl}\") {{",
         f"{ind}    index_1 ({idx(SLEWS)});",
         f"{ind}    index_2 ({idx(lds)});",
         f"{ind}    values ( \\"]
    rows = [f'{ind}        "' + ", ".join(fmt(v) for v in row) + '"' for row in tab]
    s.append(", \\\n".join(rows) + ");")
    s.append(f"{ind}}}")
    return s


def liberty(corner, libname, res):
    V = corner.vdd
    o = []
    o.append(f'library ("{libname}") {{')
    o.append(f"""    /* Written by flow/char/characterize.py from extracted R+C netlists; do not edit.
       Corner {corner.name}: models {corner.section}, {corner.temp:g} C, VPWR = VPB = {V:g} V.
       Delays: 50 % input to 50 % output.  Transitions: 20-80 % time of the output edge,
       slew_derate_from_library 1.0 (table value = measured 20-80 % time); input ramps are
       linear with that 20-80 % time.  Loads: an ideal capacitor on the output.
       Pin capacitance: charge into the input pin while its ramp runs (0 to 100 % of the swing)
       divided by the swing, at input transition index_1[{CAP_POINT[0]}] and load index_2[{CAP_POINT[1]}]
       (0-based); rise_capacitance on the rising edge, fall_capacitance on the falling edge,
       capacitance = max(rise_capacitance, fall_capacitance).
       Internal power (pJ per output transition): energy from VPWR+VPB over the edge's window,
       static current (the mean over the window's last {STATIC:g} ns) removed, minus 1/2 C_load V^2
       (the load's share is switching power).
       Leakage (nW): DC power of all sources per input state; cell_leakage_power = max over states.
       Dual-rail cells (pins BASE_T / BASE_F, docs/conventions.md): legal states only, never
       both rails of a pair at 1.  A timing arc's side inputs hold a valid code (exactly one rail
       of each other pair at 1) and the switching pin's partner rail is 0, so the pin's pair
       goes spacer <-> code; leakage is given for every legal state (no pair at 1/1; the
       spacer included).
       Every output is loaded in every bench: in a timing and power bench the output not
       measured carries the same capacitor as the measured one; in the leakage benches each
       output carries the largest load.
       Area: placement boundary width x height.
       max_transition = largest index_1.  max_capacitance (per output pin, this corner): the load
       at which the pin's slowest output transition (every arc, rise and fall, every index_1 row)
       reaches max_transition, read from this file's own tables as STA tools read them (linear
       in load between index_2 points along a row; at the largest index_1 that is the
       bilinear value), written rounded down; the largest index_2 when no row reaches it. */""")
    o.append('    technology ("cmos");')
    o.append('    delay_model : "table_lookup";')
    o.append('    bus_naming_style : "%s[%d]";')
    o.append('    time_unit : "1ns";')
    o.append('    voltage_unit : "1V";')
    o.append('    current_unit : "1mA";')
    o.append('    leakage_power_unit : "1nW";')
    o.append('    pulling_resistance_unit : "1kohm";')
    o.append('    capacitive_load_unit (1.0000000, "pf");')
    o.append('    revision : 1.0000000;')
    o.append('    default_cell_leakage_power : 0.0000000;')
    o.append('    default_fanout_load : 1.0000000;')
    o.append('    default_inout_pin_cap : 0.0000000;')
    o.append('    default_input_pin_cap : 0.0000000;')
    o.append('    default_output_pin_cap : 0.0000000;')
    o.append(f'    default_max_transition : {fmt(max(SLEWS))};')
    o.append('    default_leakage_power_density : 0.0000000;')
    o.append(f'    default_operating_conditions : "{corner.name}";')
    o.append(f'    operating_conditions ("{corner.name}") {{')
    o.append(f'        voltage : {fmt(V)};')
    o.append(f'        process : {fmt(corner.process)};')
    o.append(f'        temperature : {fmt(corner.temp)};')
    o.append('        tree_type : "balanced_tree";')
    o.append('    }')
    o.append(f'    nom_process : {fmt(corner.process)};')
    o.append(f'    nom_temperature : {fmt(corner.temp)};')
    o.append(f'    nom_voltage : {fmt(V)};')
    for edge in ("fall", "rise"):
        o.append(f'    input_threshold_pct_{edge} : 50.000000;')
        o.append(f'    output_threshold_pct_{edge} : 50.000000;')
        o.append(f'    slew_lower_threshold_pct_{edge} : {LO * 100:.6f};')
        o.append(f'    slew_upper_threshold_pct_{edge} : {HI * 100:.6f};')
    o.append('    slew_derate_from_library : 1.0000000;')
    for name, v in (("VGND", 0.0), ("VNB", 0.0), ("VPB", V), ("VPWR", V)):
        o.append(f'    voltage_map ("{name}", {fmt(v)});')
    ph = '"1, 2, 3, 4, 5, 6, 7"'
    o.append('    lu_table_template ("upduo_del_7x7") {')
    o.append('        variable_1 : "input_net_transition";')
    o.append('        variable_2 : "total_output_net_capacitance";')
    o.append(f'        index_1 ({ph});')
    o.append(f'        index_2 ({ph});')
    o.append('    }')
    o.append('    power_lut_template ("upduo_pwr_7x7") {')
    o.append('        variable_1 : "input_transition_time";')
    o.append('        variable_2 : "total_output_net_capacitance";')
    o.append(f'        index_1 ({ph});')
    o.append(f'        index_2 ({ph});')
    o.append('    }')
    for r in res:
        o.append("")
        o += cell_text(r)
    o.append("}")
    return "\n".join(o) + "\n"


def cell_text(r):
    t = r["target"]
    cell = t.row
    ports = cl.subckt_ports(t.netlist, t.name)
    I = "        "
    o = [f'    cell ("{t.name}") {{', f"{I}area : {fmt(t.area)};"]
    lk = r["leak"]
    o.append(f"{I}cell_leakage_power : {fmt(max(v for _, v in lk))};")
    if cell.kind == "physical":
        o.append(f"{I}/* physical cell: no signal pins, no timing; leakage measured like any cell */")
        o.append(f"{I}dont_touch : true;")
        o.append(f"{I}dont_use : true;")
    if cell.inputs:
        for st, v in lk:
            o += [f"{I}leakage_power () {{", f"{I}    value : {fmt(v)};",
                  f'{I}    when : "{cl.when_string(st)}";', f"{I}}}"]
    pg = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
          "VPB": ("nwell", None), "VNB": ("pwell", None)}
    for p in sorted(x for x in ports if x in pg):
        typ, bias = pg[p]
        o.append(f'{I}pg_pin ("{p}") {{')
        o.append(f'{I}    pg_type : "{typ}";')
        if bias is None:
            o.append(f'{I}    physical_connection : "device_layer";')
        elif bias in ports:
            o.append(f'{I}    related_bias_pin : "{bias}";')
        o.append(f'{I}    voltage_name : "{p}";')
        o.append(f"{I}}}")
    rel = [f'{I}    related_ground_pin : "VGND";', f'{I}    related_power_pin : "VPWR";']
    for pin in cell.inputs:
        c = r["pins"].get(pin)
        if c is None:
            raise ValueError(f"{t.name}: input {pin} has no arc (add one to cells.tsv)")
        o.append(f'{I}pin ("{pin}") {{')
        o.append(f"{I}    capacitance : {fmt(max(c['rise'], c['fall']))};")
        o.append(f'{I}    direction : "input";')
        o.append(f"{I}    fall_capacitance : {fmt(c['fall'])};")
        o.append(f"{I}    max_transition : {fmt(max(SLEWS))};")
        o += rel
        o.append(f"{I}    rise_capacitance : {fmt(c['rise'])};")
        o.append(f"{I}}}")
    for out in cell.outputs:
        arcs = [a for a in r["arcs"] if a[1] == out]
        o.append(f'{I}pin ("{out}") {{')
        o.append(f'{I}    direction : "output";')
        o.append(f'{I}    function : "({cell.functions[out]})";')
        for pin, _, sense, tab, lds in arcs:
            J = I + "        "
            o.append(f"{I}    internal_power () {{")
            o += table("fall_power", "upduo_pwr_7x7", tab["fall_power"], lds, J)
            o.append(f'{J}related_pin : "{pin}";')
            o += table("rise_power", "upduo_pwr_7x7", tab["rise_power"], lds, J)
            o.append(f"{I}    }}")
        mc, _ = max_capacitance(t.name, out, arcs, max(SLEWS))
        o.append(f"{I}    max_capacitance : {mc};")
        o.append(f"{I}    max_transition : {fmt(max(SLEWS))};")
        o += rel
        for pin, _, sense, tab, lds in arcs:
            J = I + "        "
            o.append(f"{I}    timing () {{")
            o += table("cell_fall", "upduo_del_7x7", tab["cell_fall"], lds, J)
            o += table("cell_rise", "upduo_del_7x7", tab["cell_rise"], lds, J)
            o += table("fall_transition", "upduo_del_7x7", tab["fall_transition"], lds, J)
            o.append(f'{J}related_pin : "{pin}";')
            o += table("rise_transition", "upduo_del_7x7", tab["rise_transition"], lds, J)
            o.append(f'{J}timing_sense : "{sense}";')
            o.append(f'{J}timing_type : "combinational";')
            o.append(f"{I}    }}")
        o.append(f"{I}}}")
    o.append("    }")
    return o


# ---------------------------------------------------------------- main

def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("corner")
    ap.add_argument("out")
    ap.add_argument("cells", nargs="+", metavar="CELL=NETLIST")
    ap.add_argument("--describe", action="append")
    ap.add_argument("--area", action="append")
    ap.add_argument("--run")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("NUM_CORES", "2")),
                    help="ngspice sessions at a time, one thread each (default $NUM_CORES or 2)")
    ap.add_argument("--table", default=cl.CELLS_TSV, help="cell table (default flow/char/cells.tsv)")
    ap.add_argument("--library")
    ap.add_argument("--corners", default=cl.CORNERS_TSV,
                    help="corners table (default flow/char/corners.tsv)")
    a = ap.parse_args()
    corner = cl.corner(a.corner, a.corners)
    rows = cl.read_cells(a.table)
    desc = cl.parse_pairs(a.describe, "--describe")
    area = cl.parse_pairs(a.area, "--area")
    targets = []
    for item in a.cells:
        if "=" not in item:
            raise ValueError(f"malformed cell argument '{item}' (want CELL=NETLIST)")
        name, net = item.split("=", 1)
        row = cl.cell_row(rows, desc.get(name, name))
        cl.require_extraction(net, name, row)     # the netlist first: no element class lost
        af = area.get(name, os.path.join(cl.REPO, "build", "gds", f"{name}.gds"))
        t = Target(name, net, row, af)
        if name in rows and name not in desc and abs(t.height - cl.template_height()) > 1e-6:
            raise ValueError(f"{name}: boundary height {t.height} is not the template's "
                             f"{cl.template_height()}")
        neg = cl.negative_caps(t.netlist)
        if neg:
            sys.stderr.write(f"warning: {name}: netlist has {len(neg)} negative capacitor(s) "
                             f"({neg[0]}); pins are driven by ideal sources here, but check the "
                             f"extraction\n")
        targets.append(t)
    for k in list(desc) + list(area):
        if k not in [t.name for t in targets]:
            raise ValueError(f"option names cell '{k}' that is not characterized")
    run = a.run or cl.runs.run_dir("char", f"characterize_{corner.name}")
    os.makedirs(run, exist_ok=True)
    vals, plan, leak, cpu = simulate(corner, targets, run, a.jobs)
    res = figures(corner, targets, vals, plan, leak)
    text = liberty(corner, a.library or f"upduo__{corner.name}", res)
    out = os.path.abspath(a.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)
    for t in targets:      # `make bench`: one line per cell (scripts/upduo/bench.py)
        cl.bench.record("char", t.name, corner.name, *cpu[t.name])
    print(f"characterize: {corner.name}: {len(targets)} cell(s), {len(plan)} table points -> {a.out}")


if __name__ == "__main__":
    try:
        cl.kit.main_guard(main)
    except RuntimeError as e:
        sys.stderr.write(f"error: {e}\n")
        sys.exit(1)
