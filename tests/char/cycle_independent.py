#!/usr/bin/env python3
"""Independent check of the cycle report (build/report/cycle.tsv): every figure it prints.

usage: cycle_independent.py measure FIGS.json [--report F] [--run DIR] [--nets DIR]
                                   [--kit-nets DIR]
           simulate every corner the report's rows name, both columns, with a deck written here
           from the bench's stated definition (flow/char/cycle.py docstring), and store every
           event's delay and every cycle's energy in FIGS.json; each netlist first holds every
           element class of an R+C extraction (scripts/upduo/spice.py), else exit 2 naming the
           class lost, nothing simulated
       cycle_independent.py check FIGS.json [--report F]
           every figure of the report against FIGS (LIMITS), the named worst events, the areas
           against the LEFs (the kit pair: the issue's 12.51 um2), and that each damage below
           would be seen (rise and fall apart, worst and best apart)
       cycle_independent.py damaged KIND FIGS.json [--report F] [--run DIR]
           a copy of the report with one damage must fail on that figure (and the undamaged
           report must pass): halved_delay (eval_rise_ps / 2), rise_fall_swapped (eval_rise and
           spacer_fall exchanged), energy_doubled (energy_fJ x 2), best_for_worst (the best
           code's evaluate delay, and its name, for the worst's)
       cycle_independent.py gate
           the tolerance gate's own cases, just past (fails) and just inside (passes) each limit

The corners are the ones the report's rows name (<corner>_eval_rise_ps ...), each simulated at
the model section, temperature and supply parsed from that NAME (scripts/upduo/corner.py).
It shares no code with flow/char: the cells are described here (pins, function, the through
pair and its code; the kit pair's pin maps from the issue: sky130_fd_sc_hd__and2_1 computes
X_T from A_T, B_T, sky130_fd_sc_hd__or2_1 X_F from A_F, B_F), the deck is its own (the
identical open copies on a pair as one instance of the cell's .subckt with every element card
multiplied, tests/char/parallel_copies.py; ngspice's own step control on the truncation error,
trtol 0.5, largest step 200 ps, breakpoints only at the ramps' corners; KLU), and the
figures are computed here from the waveforms (wrdata): 50 % crossings by linear interpolation,
the supply energy by the trapezoid rule over each cycle, the spacer leakage as the mean current
over the 0.5 ns before the first cycle (the bench's DC solution).  One ngspice session per cell
and corner; its CPU seconds go to $UPDUO_BENCH_LOG as `bench cycle_indep CELL CORNER cpu_s=..
points=N` (N = the cycles simulated, every column).
Limits (whichever larger): delays 1 % or 0.5 ps, energy 1 % or 0.05 fJ, static part 5 % or
1e-6 fJ, area 1e-4 um2.  Against this bench at a 1 ps largest step (trtol 1), on the working
tree on 986f568 at both corners, every worst delay, mean energy and static part lay within
0.081 % (a single event within 0.20 %); the former deck (every copy written out, 10 ps, trtol
7) within 0.095 % (0.15 %), at 5 to 7 times the CPU seconds (flow/char/README.md, Cycle
bench).
Each floor lies below half the smallest
figure it is applied to (tests/floors.py cycle, on the report and these figures): delays from
170 ps, energies from 32 fJ, areas from 12.5 um2 (the floor: the report's 4 decimals), and the
static part from 0.000174 fJ (the kit pair at tt: 12 pA x 1.8 V x 8 ns); its floor is the
report's resolution, 1e-6 fJ (flow/char/cycle.py writes 6 decimals; the two benches gave the
kit pair 1.741055e-4 fJ alike to 7 digits).  The floor was 0.0005 fJ, above the kit pair's figure:
anything from zero to twice it passed.
Ends with "N passed, N failed"; exit 1 on a failure, 2 on bad input.
"""
import argparse
import copy
import json
import os
import re
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
from upduo import corner as cn  # noqa: E402
from upduo import bench, kit, products, spice  # noqa: E402
from upduo.gate import within  # noqa: E402
import parallel_copies  # noqa: E402  (tests/char: n copies as one instance)

REPORT = os.path.join(products.REPORT, "cycle.tsv")
NET = products.EXTRACT
KITNET = products.KIT_EXTRACT
OUR_LEF = os.path.join(REPO, "views", "lef", "upduo.lef")
ISSUE_PAIR_AREA = 12.51          # um2, the issue's figure for and2_1 + or2_1

# the cells, described here: pairs (letter, T rail, F rail), output rails and their functions,
# the through pair of the shaping and load copies with the other pairs' code
CELLS = {
    "upd_wddl_and2_1": {
        "pairs": [("A", "A_T", "A_F"), ("B", "B_T", "B_F")],
        "outs": {"X_T": lambda s: s["A_T"] & s["B_T"], "X_F": lambda s: s["A_F"] | s["B_F"]},
        "through": "A", "side": {"B_T": 1, "B_F": 0},
        "parts": {"ours": [("upd_wddl_and2_1", None)],
                  "sky130_fd_sc_hd__and2_1+sky130_fd_sc_hd__or2_1": [
                      ("sky130_fd_sc_hd__and2_1", {"A": "A_T", "B": "B_T", "X": "X_T"}),
                      ("sky130_fd_sc_hd__or2_1", {"A": "A_F", "B": "B_F", "X": "X_F"})]}},
}
T0, STEP, RAMP = 1.0, 2.0, 0.05 / 0.6      # ns: first cycle, step spacing, 0-100 % ramp
TMAX_PS = 200        # largest simulator step and ngspice's truncation-error factor: the
TRTOL = 0.5          # step follows the waveforms' truncation error, 14 times tighter than
                     # ngspice's default (trtol 7), short on the edges, long in between; the
                     # ramps' corners are breakpoints (measured: the module docstring)
METRIC = re.compile(r"(.+)_(eval_rise_ps|eval_rise_worst|spacer_fall_ps|spacer_fall_worst|"
                    r"energy_fJ|static_fJ)")
LIMITS = {"ps": (0.01, 0.5), "fJ": (0.01, 0.05), "static": (0.05, 1e-6), "um2": (0.0, 1e-4)}
KINDS = ("halved_delay", "rise_fall_swapped", "energy_doubled", "best_for_worst")


# ------------------------------------------------------------------ report

def read_report(path):
    if not os.path.isfile(path):
        raise ValueError(f"no report '{path}' (make cycle-report)")
    head, rows = None, {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        f = line.rstrip("\n").split("\t")
        if head is None:
            head = f[1:]
        else:
            rows[f[0]] = dict(zip(head, f[1:]))
    if not head:
        raise ValueError(f"report '{path}' has no header row")
    return head, rows


def corners_of(rows):
    names = []
    for metric in rows:
        m = METRIC.fullmatch(metric)
        if m and m.group(1) not in names:
            names.append(m.group(1))
        elif not m and metric != "area_um2":
            raise ValueError(f"report row '{metric}' is not area_um2 or <corner>_<figure>")
    if not names:
        raise ValueError("the report names no corner")
    return [(n,) + cn.parse(n) for n in names]


def columns(head):
    """[(column, cell, implementation key)]: each dual-rail cell, then its kit pair."""
    out = []
    for col in head:
        for cell, d in CELLS.items():
            if col == cell:
                out.append((col, cell, "ours"))
            elif col in d["parts"]:
                out.append((col, cell, col))
    missing = [c for c in head if c not in [o[0] for o in out]]
    if missing:
        raise ValueError(f"report column(s) {missing} are not described here")
    return out


# ------------------------------------------------------------------ deck

def ports(netlist, cell):
    text = open(netlist).read().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return f[2:]
    raise ValueError(f"no .subckt {cell} in {netlist}")


NETDIRS = {"ours": NET, "kit": KITNET}


def netlist_of(sub):
    return os.path.join(NETDIRS["ours" if sub.startswith("upd_") else "kit"], f"{sub}.rc.spice")


def cycles_of(d):
    """[(values {letter: 0/1}, order [letters])]: codes 00 01 10 11, each pair arriving last once."""
    letters = [p[0] for p in d["pairs"]]
    out = []
    for code in range(2 ** len(letters)):
        vals = {L: (code >> (len(letters) - 1 - k)) & 1 for k, L in enumerate(letters)}
        for last in letters:
            out.append((vals, [L for L in letters if L != last] + [last]))
    return out


def label(d, vals, order, pin, out):
    letters = "".join(p[0] for p in d["pairs"])
    return (f"{pin}>{out} ({letters}={''.join(str(vals[L]) for L in letters)}, "
            f"{' before '.join(order)})")


def deck(corner, cell, impls):
    name, section, temp, vdd = corner
    d = CELLS[cell]
    pdk = kit.require()[1]
    # The kit's continuous model set (its FET, diode, resistor and capacitor models, without the
    # legacy discrete models the combined library's corner sections add): every device of these
    # netlists is a sky130_fd_pr FET, and it loads in 1.2-1.6 CPU s instead of 4.5-5.4
    # (flow/char/README.md, "Cost of the cycle bench and its independent twin").
    L = [f"* independent cycle bench {name}", f".lib {pdk}/libs.tech/combined/continuous/sky130.lib.spice {section}",
         f".temp {temp}", f".option reltol=1e-4 trtol={TRTOL:g} klu", f"VHI vhi 0 {vdd}"]
    subs = sorted({s for im in impls for s, _ in d["parts"][im]})
    L += [f".include {netlist_of(s)}" for s in subs]
    # the 3 open copies on a shaper's pair and the 4 on the DUT's: one instance each, every
    # element card multiplied (tests/char/parallel_copies.py)
    L += [parallel_copies.multiplied(netlist_of(s), s, n) for s in subs for n in (3, 4)]
    rail = {p[0]: (p[1], p[2]) for p in d["pairs"]}
    thru_t, thru_f = rail[d["through"]]
    ncyc = cycles_of(d)
    clen = 2 * len(d["pairs"]) * STEP
    vecs = []
    for k, im in enumerate(impls):
        n = [0]

        def inst(pins, sup, copies=1):
            """One copy of implementation im (copies > 1: that many, nodes merged): pins maps
            our pin names to nodes."""
            for sub, pm in d["parts"][im]:
                n[0] += 1
                conn = []
                for p in ports(netlist_of(sub), sub):
                    ours = p if pm is None else pm.get(p)
                    if p in ("VPWR", "VPB"):
                        conn.append(sup)
                    elif p in ("VGND", "VNB"):
                        conn.append("0")
                    elif ours in pins:
                        conn.append(pins[ours])
                    else:
                        conn.append(f"nc{k}_{n[0]}_{p}")
                L.append(f"X{k}_{n[0]} {' '.join(conn)} {parallel_copies.name(sub, copies)}")

        def thru(src, dst, sup, copies=1):
            pins = {p: ("vhi" if v else "0") for p, v in d["side"].items()}
            pins[thru_t], pins[thru_f] = src
            if dst:
                pins["X_T"], pins["X_F"] = dst
            inst(pins, sup, copies)

        sup, dut = f"s{k}", f"d{k}"
        L += [f"V{sup} {sup} 0 {vdd}", f"V{dut} {dut} 0 {vdd}"]
        dutpins = {}
        for letter, (pt, pf) in rail.items():
            ideal = (f"id{k}{letter}t", f"id{k}{letter}f")
            node = (f"in{k}{letter}t", f"in{k}{letter}f")
            dutpins[pt], dutpins[pf] = node
            for r, src, want in ((pt, ideal[0], 1), (pf, ideal[1], 0)):
                pts = ["0 0"]
                for ci, (vals, order) in enumerate(ncyc):
                    if vals[letter] != want:
                        continue
                    tc = T0 + ci * clen
                    up = tc + order.index(letter) * STEP
                    down = up + len(order) * STEP
                    pts += [f"{up:.4f}n 0", f"{up + RAMP:.4f}n {vdd}", f"{down:.4f}n {vdd}",
                            f"{down + RAMP:.4f}n 0"]
                L.append(f"V{src} {src} 0 PWL({' '.join(pts)})")
            thru(ideal, node, sup)                       # shaper
            thru(node, None, sup, 3)                     # its 3 other loads, outputs open
        y = (f"y{k}t", f"y{k}f")
        inst(dict(dutpins, X_T=y[0], X_F=y[1]), dut)     # the cell under test
        thru(y, None, sup, 4)                            # 4 loads, outputs open
        vecs += [f"v({v})" for v in list(dutpins.values()) + list(y)] + [f"i(V{dut})"]
    tend = T0 + len(ncyc) * clen
    L += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {tend}n 0 {TMAX_PS:g}p",
          f"wrdata waves.txt {' '.join(vecs)}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", tend


def simulate(corner, cell, impls, run):
    """{impl: {"events": [[label, edge, ps]], "energy": [fJ per cycle], "static": fJ}}."""
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text, tend = deck(corner, cell, impls)
    path = os.path.join(run, f"cycle_{corner[0]}.sp")
    with open(path, "w") as f:
        f.write(text)
    waves = os.path.join(run, "waves.txt")
    if os.path.exists(waves):
        os.remove(waves)
    with open(path + ".log", "w") as lf:
        _, cpu = bench.run(["ngspice", "-b", os.path.basename(path)], cwd=run, stdout=lf,
                           stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    bench.record("cycle_indep", cell, corner[0], cpu, len(cycles_of(CELLS[cell])) * len(impls))
    if not os.path.isfile(waves):
        raise RuntimeError(f"ngspice wrote no waveforms ({path}.log)")
    rows = [l.split() for l in open(waves)]
    names = rows[0]
    data = [[float(x) for x in r] for r in rows[1:] if r]
    t = [r[0] * 1e9 for r in data]                    # ns
    if not t or t[-1] < tend - 0.01:
        raise RuntimeError(f"the simulation stopped at {t[-1] if t else 0:.3f} ns of {tend} "
                           f"({path}.log)")
    col = {n.lower(): k for k, n in enumerate(names)}
    vdd = corner[3]
    d = CELLS[cell]
    ncyc = cycles_of(d)
    clen = 2 * len(d["pairs"]) * STEP
    rail = {p[0]: (p[1], p[2]) for p in d["pairs"]}
    out = {}

    def wave(name):
        k = col[name.lower()]
        return [r[k] for r in data]

    def cross(w, level, rising, after):
        for i in range(1, len(t)):
            if t[i] <= after:
                continue
            a, b = w[i - 1], w[i]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1])
        raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing after {after} ns")

    def integral(w, a, b):
        """Trapezoid integral of w over [a, b] (ns), the ends interpolated."""
        def at(x):
            for i in range(1, len(t)):
                if t[i] >= x:
                    return w[i - 1] + (x - t[i - 1]) / (t[i] - t[i - 1]) * (w[i] - w[i - 1])
            return w[-1]
        pts = [(a, at(a))] + [(t[i], w[i]) for i in range(len(t)) if a < t[i] < b] + [(b, at(b))]
        return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))

    for k, im in enumerate(impls):
        node = {}
        for letter, (pt, pf) in rail.items():
            node[pt], node[pf] = f"v(in{k}{letter}t)", f"v(in{k}{letter}f)"
        node["X_T"], node["X_F"] = f"v(y{k}t)", f"v(y{k}f)"
        cur = wave(f"i(V{'d'}{k})")
        events, energy = [], []
        for ci, (vals, order) in enumerate(ncyc):
            tc = T0 + ci * clen
            state = {p: 0 for pr in d["pairs"] for p in pr[1:]}
            seq = [(L, 1) for L in order] + [(L, 0) for L in order]
            for s, (letter, v) in enumerate(seq):
                pin = rail[letter][0] if vals[letter] else rail[letter][1]
                ts = tc + s * STEP
                before = {o: f(state) for o, f in d["outs"].items()}
                state[pin] = v
                after = {o: f(state) for o, f in d["outs"].items()}
                for o in d["outs"]:
                    lvl = wave(node[o])[min(range(len(t)), key=lambda i: abs(t[i] - (ts + STEP - 0.01)))]
                    if abs(lvl - after[o] * vdd) > 0.02 * vdd:
                        raise RuntimeError(f"{im}: {o} at {lvl:.3f} V after step {s} of cycle "
                                           f"{ci}: not the function's {after[o]}")
                    if after[o] != before[o]:
                        ti = cross(wave(node[pin]), vdd / 2, bool(v), ts)
                        to = cross(wave(node[o]), vdd / 2, bool(after[o]), ts)
                        events.append([label(d, vals, order, pin, o),
                                       "rise" if after[o] else "fall", (to - ti) * 1e3])
            energy.append(-integral(cur, tc, tc + clen) * 1e-9 * vdd * 1e15)
        static = -integral(cur, T0 - 0.5, T0) / 0.5 * vdd * clen * 1e-9 * 1e15
        out[im] = {"events": events, "energy": energy, "static": static}
    return out


def lef_area(path, cell):
    text = open(path).read()
    m = re.search(rf"MACRO {re.escape(cell)}\n(?:.*\n)*?\s+SIZE ([\d.]+) BY ([\d.]+)", text)
    if not m:
        raise ValueError(f"no SIZE of {cell} in {path}")
    return float(m.group(1)) * float(m.group(2))


def measure(args):
    head, rows = read_report(args.report)
    cols = columns(head)
    # the netlists first: an R+C extraction that lost a class of elements (its devices, capacitors
    # or resistors) is named before anything is simulated on it
    for sub in dict.fromkeys(s for _, cell, im in cols for s, _ in CELLS[cell]["parts"][im]):
        spice.require_classes(netlist_of(sub), "rc", True, sub)
    figs = {"corners": {}, "area": {}}
    kit_lef = os.path.join(kit.require()[1], "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    for col, cell, im in cols:
        parts = CELLS[cell]["parts"][im]
        figs["area"][col] = sum(lef_area(OUR_LEF if s.startswith("upd_") else kit_lef, s)
                                for s, _ in parts)
    run = os.path.abspath(args.run or os.path.join(REPO, "build", "run", "char",
                                                   "cycle_independent"))
    for corner in corners_of(rows):
        figs["corners"][corner[0]] = {}
        for cell in dict.fromkeys(c for _, c, _ in cols):
            ims = [im for _, c, im in cols if c == cell]
            res = simulate(corner, cell, ims, os.path.join(run, corner[0]))
            for col, c, im in cols:
                if c == cell:
                    figs["corners"][corner[0]][col] = res[im]
    with open(args.figs, "w") as f:
        json.dump(figs, f, indent=1)
    print(f"measured {len(figs['corners'])} corner(s), {len(cols)} column(s) -> {args.figs}")
    print("1 passed, 0 failed")
    return 0


# ------------------------------------------------------------------ check

def compare(rows, figs, seen=None):
    """[(ok, text)] for every figure of the report against the independent figures.  seen, a
    list, gets (unit, what, report, independent) of every figure held to LIMITS (tests/floors.py
    reads it)."""
    out = []

    def gate(what, got, ref, unit):
        if seen is not None:
            seen.append((unit, what, got, ref))
        rel, ab = LIMITS[unit]
        out.append((within(got, ref, rel, ab), f"{what}: report {got:.7g}, independent {ref:.7g} "
                                               f"(limit {rel:.0%} or {ab} {unit})"))

    for col, a in rows.get("area_um2", {}).items():
        gate(f"{col} area_um2", float(a), figs["area"][col], "um2")
    for corner, cols in figs["corners"].items():
        for col, f in cols.items():
            for key, edge in (("eval_rise", "rise"), ("spacer_fall", "fall")):
                ev = [e for e in f["events"] if e[1] == edge]
                worst = max(ev, key=lambda e: e[2])
                best = min(ev, key=lambda e: e[2])
                got = float(rows[f"{corner}_{key}_ps"][col])
                gate(f"{col} {corner}_{key}_ps (worst of {len(ev)} events)", got, worst[2], "ps")
                name = rows[f"{corner}_{key}_worst"][col]
                named = [e for e in ev if e[0] == name]
                rel, ab = LIMITS["ps"]
                if seen is not None and named:
                    seen.append(("ps", f"{col} {corner}_{key}_worst", named[0][2], worst[2]))
                out.append((bool(named) and within(named[0][2], worst[2], rel, ab),
                            f"{col} {corner}_{key}_worst '{name}' is a worst event "
                            f"(independent: {named[0][2] if named else float('nan'):.2f} ps, "
                            f"worst {worst[0]} {worst[2]:.2f} ps)"))
                lim = max(rel * worst[2], ab)
                out.append((worst[2] - best[2] > 2 * lim,
                            f"{col} {corner}_{key}: worst {worst[2]:.2f} and best {best[2]:.2f} ps "
                            f"lie apart: the best for the worst is caught"))
            r = max(e[2] for e in f["events"] if e[1] == "rise")
            fl = max(e[2] for e in f["events"] if e[1] == "fall")
            out.append((abs(r - fl) > 2 * max(LIMITS["ps"][0] * max(r, fl), LIMITS["ps"][1]),
                        f"{col} {corner}: eval_rise {r:.2f} / spacer_fall {fl:.2f} ps lie apart: "
                        f"a swap is caught"))
            gate(f"{col} {corner}_energy_fJ (mean of {len(f['energy'])} cycles)",
                 float(rows[f"{corner}_energy_fJ"][col]), sum(f["energy"]) / len(f["energy"]), "fJ")
            gate(f"{col} {corner}_static_fJ", float(rows[f"{corner}_static_fJ"][col]),
                 f["static"], "static")
    return out


def finish(res):
    for ok, text in res:
        print("PASS" if ok else "FAIL", text)
    bad = sum(1 for ok, _ in res if not ok)
    print(f"{len(res) - bad} passed, {bad} failed")
    return 1 if bad else 0


def check(args):
    head, rows = read_report(args.report)
    columns(head)
    figs = json.load(open(args.figs))
    res = compare(rows, figs)
    for col in head:
        if col in CELLS["upd_wddl_and2_1"]["parts"]:
            a = figs["area"][col]
            res.append((round(a, 2) == ISSUE_PAIR_AREA,
                        f"{col}: kit LEF area {a:.4f} um2 is the issue's {ISSUE_PAIR_AREA} um2"))
    return finish(res)


def damaged(args):
    head, rows = read_report(args.report)
    cols = columns(head)
    figs = json.load(open(args.figs))
    col = cols[0][0]
    cnames = [c[0] for c in corners_of(rows)]
    first, last = cnames[0], cnames[-1]
    bad = copy.deepcopy(rows)
    if args.kind == "halved_delay":
        metric = f"{first}_eval_rise_ps"
        bad[metric][col] = f"{float(rows[metric][col]) / 2:.2f}"
    elif args.kind == "rise_fall_swapped":
        metric = f"{last}_eval_rise_ps"
        for suffix in ("ps", "worst"):
            a, b = f"{last}_eval_rise_{suffix}", f"{last}_spacer_fall_{suffix}"
            bad[a][col], bad[b][col] = rows[b][col], rows[a][col]
    elif args.kind == "energy_doubled":
        metric = f"{first}_energy_fJ"
        bad[metric][col] = f"{float(rows[metric][col]) * 2:.3f}"
    elif args.kind == "best_for_worst":
        metric = f"{first}_eval_rise_ps"
        ev = [e for e in figs["corners"][first][col]["events"] if e[1] == "rise"]
        best = min(ev, key=lambda e: e[2])
        bad[metric][col] = f"{best[2]:.2f}"
        bad[f"{first}_eval_rise_worst"][col] = best[0]
    else:
        raise ValueError(f"unknown damage '{args.kind}' (one of {', '.join(KINDS)})")
    res = []
    control = [t for ok, t in compare(rows, figs) if not ok]
    res.append((not control, f"control: the undamaged report passes ({len(control)} failure(s))"))
    fails = [t for ok, t in compare(bad, figs) if not ok]
    hit = [t for t in fails if t.startswith(f"{col} {metric}")]
    res.append((bool(hit), f"damaged copy ({args.kind}) fails on {col} {metric}: "
                           f"{hit[0] if hit else 'not caught'}"))
    return finish(res)


def gate(args):
    res = []
    for unit, (rel, ab) in LIMITS.items():
        for ref in ([1000.0, ab / rel / 10] if rel else [1.0]):
            lim = max(rel * ref, ab)
            kind = "relative" if rel * ref >= ab else "absolute"
            for sign in (+1, -1):
                side = "above" if sign > 0 else "below"
                res.append((not within(ref + sign * lim * 1.001, ref, rel, ab),
                            f"{unit} {kind} {side} just past fails"))
                res.append((within(ref + sign * lim * 0.999, ref, rel, ab),
                            f"{unit} {kind} {side} just inside passes"))
    return finish(res)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("action", choices=["measure", "check", "damaged", "gate"])
    ap.add_argument("rest", nargs="*")
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--run")
    ap.add_argument("--nets", default=NET, help="our R+C netlists (default build/extract)")
    ap.add_argument("--kit-nets", default=KITNET, help="the kit's (default build/extract/kit)")
    a = ap.parse_args()
    NETDIRS["ours"], NETDIRS["kit"] = os.path.abspath(a.nets), os.path.abspath(a.kit_nets)
    need = {"measure": 1, "check": 1, "damaged": 2, "gate": 0}[a.action]
    if len(a.rest) != need:
        ap.error(f"{a.action} takes {need} argument(s)")
    if a.action == "damaged":
        a.kind, a.figs = a.rest
        if a.kind not in KINDS:
            raise ValueError(f"unknown damage '{a.kind}' (one of {', '.join(KINDS)})")
    elif need:
        a.figs = a.rest[0]
    return {"measure": measure, "check": check, "damaged": damaged, "gate": gate}[a.action](a)


if __name__ == "__main__":
    try:
        sys.exit(kit.main_guard(main))
    except RuntimeError as e:
        print(f"FAIL: {e}")
        sys.exit(1)
