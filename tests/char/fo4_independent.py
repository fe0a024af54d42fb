#!/usr/bin/env python3
"""Independent check of the FO4 report (build/report/fo4.tsv): every figure it prints.

usage: fo4_independent.py measure FIGS.json [--report F] [--run DIR] [--net CELL=NETLIST ...]
                                                   simulate every figure of the report (the cells
                                                   and corners it names) into FIGS.json, once;
                                                   each netlist first holds every element class
                                                   of an R+C extraction (scripts/upduo/spice.py),
                                                   else exit 2 naming the class lost
       fo4_independent.py check FIGS.json [--report F]
                                                   compare the report with those figures
       fo4_independent.py damaged FIGS.json [--report F]
                                                   damaged copies of the report must each fail:
                                                   a delay halved, rise/fall swapped, energy
                                                   doubled, area halved
       fo4_independent.py wrong_temperature CORNER FIGS.json [--report F] [--run DIR]
                                                   fo4.py run for CORNER on the report's first
                                                   cell from a run-time copy of corners.tsv whose
                                                   row says the other end of the temperature
                                                   range (25 <-> 100 C): that report, labelled
                                                   CORNER, must fail on its delays
       fo4_independent.py gate                     the tolerance gate's own cases

The corners are the ones the report's rows name (<corner>_fo4_rise_ps ...), and each is
simulated at the model section, temperature and supply parsed from that NAME
(scripts/upduo/corner.py), never from a table: the name is the spec.

Written from the bench's stated definition (flow/char/fo4.py docstring), sharing no code with it:
a PWL ramp (20-80 % in 50 ps) drives a shaping copy of the cell; the shaper drives the cell under
test and 3 more copies; the cell under test, on its own supply, drives 4 copies; every copy driven
by the shaper or the cell under test drives 4 open copies.  Delays 50 %-50 % (fo4_rise = output
rising); energy = supply energy over each output edge (6 ns window, static current removed),
mean of both edges; the static current is the mean over each window's last ns.
The n identical copies on one node are one instance of a copy of the cell's .subckt with every
element card multiplied by n (tests/char/parallel_copies.py; the copies' alike nodes merged): 6
instances per cell instead of 37, the same figures as the 37 copies (flow/char/README.md, FO4
bench).  One ngspice session (one thread, KLU) per corner; its CPU seconds go to $UPDUO_BENCH_LOG
as `bench fo4_indep CELL+CELL.. CORNER cpu_s=.. points=N` (N = 2 transitions per cell).
Area: our cells from the GDS placement boundary, the kit's from its LEF SIZE.
Limits: delays 1 % or 0.5 ps, energy 1 % or 0.05 fJ, area 1e-4 um2 (whichever larger).  A rise /
fall pair closer than its limit could not show a swap: that fails too.  Each floor lies below half
the smallest figure it is applied to (tests/floors.py fo4): delays from 91 ps, energies from
16 fJ, areas from 3.75 um2 (the area floor: the report's 4 decimals).
Ends with "N passed, N failed"; exit 1 on a failure, 2 on bad input.
"""
import argparse
import json
import os
import re
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
from upduo import corner as cn  # noqa: E402
from upduo import bench, kit, products, spice  # noqa: E402
from upduo.gate import within  # noqa: E402
import parallel_copies  # noqa: E402  (tests/char: n copies as one instance)

REPORT = os.path.join(products.REPORT, "fo4.tsv")
NETS = {"upd_inv_1": products.rc_netlist("upd_inv_1"),
        "upd_wddl_and2_1": products.rc_netlist("upd_wddl_and2_1"),
        "sky130_fd_sc_hd__inv_1": products.kit_rc_netlist("sky130_fd_sc_hd__inv_1")}
# How each cell is benched, written here from the cells' functions (not read from flow/char):
# the input driven (and, for a dual-rail cell, its partner rail, which travels with it: a
# driver's output pair drives its load's input pair), the output measured (and its partner),
# the other inputs' levels (a dual-rail side pair at a valid code), and whether it inverts.
#   upd_inv_1 / the kit's inv_1: Y = !A.
#   upd_wddl_and2_1: X_T = A_T & B_T, X_F = A_F | B_F; arc A_T>X_T with B = 1 (B_T 1, B_F 0) and
#   A_F 0 (the A pair goes spacer <-> A = 1).
BENCH = {"upd_inv_1": {"in": ("A", None), "out": ("Y", None), "ties": {}, "invert": True},
         "sky130_fd_sc_hd__inv_1": {"in": ("A", None), "out": ("Y", None), "ties": {},
                                    "invert": True},
         "upd_wddl_and2_1": {"in": ("A_T", "A_F"), "out": ("X_T", "X_F"),
                             "ties": {"B_T": 1, "B_F": 0}, "invert": False}}
KIT_AS = {"sky130_fd_sc_hd__inv_1": "upd_inv_1"}     # the description row fo4.py benches it with
METRIC = re.compile(r"(.+)_(fo4_rise_ps|fo4_fall_ps|energy_fJ)")
LIMITS = {"ps": (0.01, 0.5), "fJ": (0.01, 0.05), "um2": (0.0, 1e-4)}
T1, TH, RAMP = 0.5, 6.0, 0.05 / 0.6          # ns: first edge, edge spacing, 0-100 % ramp


def corners(report):
    """(name, section, temp_C, vdd_V) of every corner the report's rows name, in order."""
    names = []
    for metric in report:
        m = METRIC.fullmatch(metric)
        if m and m.group(1) not in names:
            names.append(m.group(1))
        elif not m and metric != "area_um2":
            raise ValueError(f"report row '{metric}' is not <corner>_fo4_rise_ps / _fo4_fall_ps / "
                             f"_energy_fJ or area_um2")
    if not names:
        raise ValueError("the report names no corner")
    return [(n,) + cn.parse(n) for n in names]


def ports(netlist, cell):
    with open(netlist) as f:
        for line in f:
            f_ = line.split()
            if len(f_) > 2 and f_[0].lower() == ".subckt" and f_[1] == cell:
                return f_[2:]
    raise ValueError(f"no .subckt {cell} in {netlist}")


def deck(corner, cells):
    name, section, temp, vdd = corner
    pdk = kit.require()[1]
    out = [f"* independent FO4 bench {name}", f".lib {pdk}/libs.tech/combined/sky130.lib.spice {section}",
           f".temp {temp}", ".option reltol=1e-4 klu"]
    for c in cells:
        out.append(f".include {NETS[c]}")
        for n in (3, 4, 12, 16):
            out.append(parallel_copies.multiplied(NETS[c], c, n))
    out.append(f"VHI vhi 0 {vdd}")
    inst = [0]

    def x(cell, a, y, sup, n=1):
        """A copy with its driven input (pair) on a (a + '_m') and its measured output (pair)
        on y (y + '_m'); other outputs open; n > 1: n copies, nodes merged (CELL__xN)."""
        d = BENCH[cell]
        conn = {"VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0"}
        conn.update({p: ("vhi" if v else "0") for p, v in d["ties"].items()})
        for pins, node in ((d["in"], a), (d["out"], y)):
            conn[pins[0]] = node
            if pins[1]:
                conn[pins[1]] = node + "_m"
        inst[0] += 1
        names = ports(NETS[cell], cell)
        for p in names:
            if p not in conn:
                conn[p] = f"open{inst[0]}_{p}"
        out.append(f"X{inst[0]} {' '.join(conn[p] for p in names)} "
                   f"{parallel_copies.name(cell, n)}")

    meas = []
    for k, c in enumerate(cells):
        s, d, i, a, y = f"s{k}", f"d{k}", f"i{k}", f"a{k}", f"y{k}"
        out += [f"V{s} {s} 0 {vdd}", f"V{d} {d} 0 {vdd}",
                f"V{i} {i} 0 PWL(0 0 {T1}n 0 {T1 + RAMP}n {vdd} {T1 + TH}n {vdd} {T1 + TH + RAMP}n 0)"]
        if BENCH[c]["in"][1]:
            out.append(f"V{i}_m {i}_m 0 0")             # the ramp's partner rail: 0
        x(c, i, a, s)                                   # shaper
        x(c, a, y, d)                                   # cell under test
        for node, n in ((a, 3), (y, 4)):                # fan-out of 4 on both switching nodes:
            x(c, node, f"{node}_0", s, n)               # the n copies on node, merged, and the
            x(c, f"{node}_0", f"{node}_0_0", s, 4 * n)  # 4 open copies on each of them
        # an inverting shaper: a falls on the first ramp edge, so y rises; else both rise
        a1, a2 = ("fall", "rise") if BENCH[c]["invert"] else ("rise", "fall")
        for tag, ain, yout, t0 in (("r", a1, "rise", T1), ("f", a2, "fall", T1 + TH)):
            meas.append(f".meas tran {tag}d{k} trig v({a}) val={vdd / 2} {ain}=1 targ v({y}) val={vdd / 2} {yout}=1")
            meas.append(f".meas tran {tag}q{k} integ i(V{d}) from={t0}n to={t0 + TH}n")
            # static current: the mean over the window's last ns (a single sample can land on
            # the trapezoidal method's step-to-step ringing of a source current)
            meas.append(f".meas tran {tag}s{k} avg i(V{d}) from={t0 + TH - 1}n to={t0 + TH}n")
    out += meas + [f".tran 1p {T1 + 2 * TH}n 0 5p", ".end"]
    return "\n".join(out) + "\n"


def simulate(corner, cells, run):
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = os.path.join(run, f"fo4_{corner[0]}.sp")
    with open(path, "w") as f:
        f.write(deck(corner, cells))
    with open(path + ".log", "w") as lf:
        _, cpu = bench.run(["ngspice", "-b", os.path.basename(path)], cwd=run, stdout=lf,
                           stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    bench.record("fo4_indep", "+".join(cells), corner[0], cpu, 2 * len(cells))
    with open(path + ".log") as lf:
        log = lf.read()
    vals = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M)}
    res = {}
    vdd = corner[3]
    for k, c in enumerate(cells):
        need = [f"{t}{q}{k}" for t in "rf" for q in "dqs"]
        if any(n not in vals for n in need):
            raise RuntimeError(f"ngspice gave no {', '.join(n for n in need if n not in vals)} ({path})")
        e = [-(vals[f"{t}q{k}"] - vals[f"{t}s{k}"] * TH * 1e-9) * vdd * 1e15 for t in "rf"]
        res[c] = {f"{corner[0]}_fo4_rise_ps": vals[f"rd{k}"] * 1e12, f"{corner[0]}_fo4_fall_ps": vals[f"fd{k}"] * 1e12,
                  f"{corner[0]}_energy_fJ": sum(e) / 2}
    return res


def area(cell):
    if cell.startswith("upd_"):
        import klayout.db as db
        ly = db.Layout()
        ly.read(os.path.join(REPO, "build", "gds", cell + ".gds"))
        b = db.Region(ly.cell(cell).begin_shapes_rec(ly.layer(235, 4))).bbox()
        return b.width() * b.height() * ly.dbu ** 2
    lef = os.path.join(kit.require()[1], "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
    text = open(lef).read()
    m = re.search(rf"MACRO {cell}\n(?:.*\n)*?\s+SIZE ([\d.]+) BY ([\d.]+)", text)
    return float(m.group(1)) * float(m.group(2))


def read_report(path):
    rows, head = {}, None
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        f = line.rstrip("\n").split("\t")
        if head is None:
            head = f[1:]
        else:
            rows[f[0]] = {c: float(v) for c, v in zip(head, f[1:])}
    return head, rows


def compare(report, fresh, seen=None):
    """[(ok, text)] for every figure of the report against the fresh values.  seen, a list, gets
    (unit, what, report, independent) of every figure held to LIMITS (tests/floors.py reads it)."""
    out = []
    for metric, cols in report.items():
        unit = metric.rsplit("_", 1)[1]
        rel, ab = LIMITS[unit]
        for cell, got in cols.items():
            ref = fresh[cell][metric]
            if seen is not None:
                seen.append((unit, f"{cell} {metric}", got, ref))
            ok = within(got, ref, rel, ab)
            out.append((ok, f"{cell} {metric}: report {got:.4f}, independent {ref:.4f} (limit {rel:.0%} or {ab} {unit})"))
    for cell in fresh:
        for m in fresh[cell]:
            if m.endswith("_fo4_rise_ps"):
                r, f_ = fresh[cell][m], fresh[cell][m.replace("rise", "fall")]
                sep = abs(r - f_) > max(LIMITS["ps"][0] * max(r, f_), LIMITS["ps"][1])
                out.append((sep, f"{cell} {m[:-8]}: rise {r:.2f} / fall {f_:.2f} ps far enough apart to show a swap"))
    return out


def fresh_values(head, report, run):
    fresh = {c: {} for c in head}
    for corner in corners(report):
        for c, v in simulate(corner, head, run).items():
            fresh[c].update(v)
    for c in head:
        fresh[c]["area_um2"] = area(c)
    return fresh


def load_figures(path, report):
    """The figures `measure` wrote: {cell: {metric: value}}; ValueError unless they hold every
    cell and figure of the report."""
    with open(path) as f:
        fresh = json.load(f)
    missing = [f"{c} {m}" for m, cols in report.items() for c in cols if m not in fresh.get(c, {})]
    if missing:
        raise ValueError(f"{path} lacks {len(missing)} figure(s) of the report, e.g. {missing[0]}")
    return fresh


def measure(args):
    head, report = read_report(args.report)
    missing = [c for c in head if c not in NETS or c not in BENCH]
    if missing:
        raise ValueError(f"report column(s) {', '.join(missing)} have no known netlist")
    # the netlists first: an R+C extraction that lost a class of elements (its devices, capacitors
    # or resistors) is named before anything is simulated on it
    for c in head:
        spice.require_classes(NETS[c], "rc", True, c)
    fresh = fresh_values(head, report, args.run or os.path.join(REPO, "build", "run", "char",
                                                                "fo4_independent"))
    with open(args.figures + ".tmp", "w") as f:
        json.dump(fresh, f, indent=1, sort_keys=True)
    os.replace(args.figures + ".tmp", args.figures)
    print(f"{sum(len(v) for v in fresh.values())} figures of {len(head)} cells -> {args.figures}")
    return 0


def damaged(args):
    head, report = read_report(args.report)
    fresh = load_figures(args.figures, report)
    c, tt, ss = head[0], corners(report)[0][0], corners(report)[-1][0]

    def edit(fn):
        r = {m: dict(v) for m, v in report.items()}
        fn(r)
        return r

    def swap(r):
        r[f"{ss}_fo4_rise_ps"][c], r[f"{ss}_fo4_fall_ps"][c] = r[f"{ss}_fo4_fall_ps"][c], r[f"{ss}_fo4_rise_ps"][c]

    cases = [("delay halved", edit(lambda r: r[f"{tt}_fo4_fall_ps"].update({c: r[f"{tt}_fo4_fall_ps"][c] / 2})),
              f"{tt}_fo4_fall_ps"),
             ("rise and fall swapped", edit(swap), f"{ss}_fo4_rise_ps"),
             ("energy doubled", edit(lambda r: r[f"{tt}_energy_fJ"].update({c: r[f"{tt}_energy_fJ"][c] * 2})),
              f"{tt}_energy_fJ"),
             ("area halved", edit(lambda r: r["area_um2"].update({c: r["area_um2"][c] / 2})), "area_um2")]
    bad = 0
    for name, rep, metric in cases:
        fails = [t for ok, t in compare(rep, fresh) if not ok]
        ok = any(f"{c} {metric}:" in t for t in fails)
        bad += not ok
        print("PASS" if ok else "FAIL", f"damaged copy ({name}) caught" if ok else f"damaged copy ({name}) not caught")
    print(f"{len(cases) - bad} passed, {bad} failed")
    return 1 if bad else 0


def check(args):
    head, report = read_report(args.report)
    fresh = load_figures(args.figures, report)
    res = compare(report, fresh)
    for ok, text in res:
        print("PASS" if ok else "FAIL", text)
    bad = sum(1 for ok, _ in res if not ok)
    print(f"{len(res) - bad} passed, {bad} failed")
    return 1 if bad else 0


def wrong_temperature(args):
    """A report made at the wrong temperature for a right corner name must fail on its delays.
    One cell shows it (the report's first): the bench takes its conditions from the name."""
    import corners as ct                      # tests/char/corners.py: the table copy
    name = args.corner
    section, temp, vdd = cn.parse(name)
    wrong = ct.other_temp(temp)
    run = args.run or os.path.join(REPO, "build", "run", "char", f"fo4_wrong_{name}")
    os.makedirs(run, exist_ok=True)
    tsv = os.path.join(run, f"corners_{name}_at_{wrong}C.tsv")
    with open(tsv, "w") as f:
        f.write(ct.damage_table(open(ct.CORNERS_TSV).read(), name, {"temp_C": f"{wrong}"}))
    head, report = read_report(args.report)
    fresh = load_figures(args.figures, report)
    c = head[0]
    bad_rep = os.path.join(run, f"fo4_{name}_at_{wrong}C.tsv")
    cmd = [sys.executable, os.path.join(REPO, "flow", "char", "fo4.py"), bad_rep, f"{c}={NETS[c]}"]
    if c in KIT_AS:
        lef = os.path.join(kit.require()[1], "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")
        cmd += ["--describe", f"{c}={KIT_AS[c]}", "--area", f"{c}={lef}"]
    cmd += ["--corner", name, "--corners", tsv, "--run", os.path.join(run, "fo4")]
    r = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"fo4.py exited {r.returncode}: {r.stderr.strip()[-300:]}")
    h2, rep = read_report(bad_rep)
    if h2 != [c]:
        raise ValueError(f"{bad_rep}: columns {h2}, want [{c}]")
    res = compare(rep, {c: {m: fresh[c][m] for m in rep}})
    got = [t for ok, t in res if not ok]
    for ok, t in res:
        print("PASS" if ok else "FAIL", t)
    worst = max(((abs(rep[m][c] - fresh[c][m]) / fresh[c][m], m, c) for m in rep for c in rep[m]
                 if m.endswith("_ps")), default=(0, "", ""))
    print(f"worst FO4 delay error: {worst[0]:.1%} ({worst[2]} {worst[1]}: report made at {wrong} C "
          f"vs the bench at the name's {temp} C)")
    fails = []
    if not any(re.match(rf"\S+ {name}_fo4_(rise|fall)_ps:", t) for t in got):
        fails.append(f"no FO4 delay of {name} rejected")
    if any(" area_um2:" in t for t in got):
        fails.append("the area failed: the report differs in more than its temperature")
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED",
          f"FO4 report made at {wrong} C, labelled {name}: "
          + ("caught on the delays" if not fails else "not caught as it must be"))
    return 1 if fails else 0


def gate(args):
    """Just past each limit (both sides, relative and absolute) must fail, just inside must pass."""
    cases = []
    for unit, (rel, ab) in LIMITS.items():
        for ref in ([100.0, 1.0] if rel else [1.0]):      # relative dominates at 100, absolute at 1
            lim = max(rel * ref, ab)
            kind = "relative" if rel * ref >= ab else "absolute"
            for sign in (+1, -1):
                cases.append((f"{unit} {kind} {'above' if sign > 0 else 'below'} just past", ref + sign * lim * 1.001, ref, False, unit))
                cases.append((f"{unit} {kind} {'above' if sign > 0 else 'below'} just inside", ref + sign * lim * 0.999, ref, True, unit))
    bad = 0
    for name, got, ref, want, unit in cases:
        ok = within(got, ref, *LIMITS[unit]) == want
        bad += not ok
        print("PASS" if ok else "FAIL", name)
    print(f"{len(cases) - bad} passed, {bad} failed")
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("action", choices=["measure", "check", "damaged", "wrong_temperature", "gate"])
    ap.add_argument("args", nargs="*", help="FIGS.json; wrong_temperature: CORNER FIGS.json")
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--run")
    ap.add_argument("--net", action="append", default=[], metavar="CELL=NETLIST",
                    help="another R+C netlist for a cell of the report (the tests' damaged copies)")
    a = ap.parse_args()
    for item in a.net:
        c, sep, path = item.partition("=")
        if not sep or c not in NETS:
            raise ValueError(f"--net '{item}': want CELL=NETLIST, CELL one of {', '.join(NETS)}")
        NETS[c] = os.path.abspath(path)
    want = {"measure": 1, "check": 1, "damaged": 1, "wrong_temperature": 2, "gate": 0}[a.action]
    if len(a.args) != want:
        ap.error(f"{a.action} takes {want} argument(s): {' '.join(a.args) or 'none given'}")
    if a.action == "wrong_temperature":
        a.corner = a.args[0]
    if want:
        a.figures = a.args[-1]
    return {"measure": measure, "check": check, "damaged": damaged, "wrong_temperature": wrong_temperature,
            "gate": gate}[a.action](a)


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
