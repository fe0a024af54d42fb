#!/usr/bin/env python3
"""Floors below figures: every absolute floor of a comparison lies below the smallest figure it is
applied to.  A floor at or above a figure accepts anything from zero to twice it (the cycle
bench's static energy once: the kit pair's 0.0002 fJ against a 0.0005 fJ floor).

usage: floors.py ACTION [ARG ...]
  fresh COMMITTED.lib FRESH.lib   limits.FRESH, as compare_libs.py applies it (every unit)
  indep LIB FIGS.json             limits.INDEP (every unit), limits.equal and limits.level, as
                                  independent.py check applies them (FIGS: its bench figures)
  sta LIB VERILOG TOP RUN_DIR     limits.FRESH time, as sta_check.py applies it (runs OpenSTA)
  fo4 FIGS.json [REPORT]          fo4_independent.LIMITS (every unit), on build/report/fo4.tsv
  cycle FIGS.json [REPORT]        cycle_independent.LIMITS (every unit), on build/report/cycle.tsv
  ties                            flow/signoff/function.py TIE_V and LEAK_A, on the DC tie reports
                                  of every tap cell's row (build/signoff/row_<cell>/function_*.rpt)
  unmet                           scripts/upduo/unmet.py compare with test_pincap.UNMET_TOL, on the
                                  pin-capacitance reports and their spec/unmet.tsv rows
  rules                           tests/rules/check_rules.py same(), on tech/sky130A.rules
  maxcap LIB [LIB ...]            limits.MAXCAP_TIME, as maxcap.py applies it (limits.reaches: the
                                  slowest tabled output transition at max_capacitance against
                                  max_transition), over every output pin of every file given
  taps DEF GDS_DIR REPORT         flow/block/check_taps.py TOL_UM, as its farthest-point search
                                  applies it (settled(): the farthest distance found against the
                                  bound on every point), over every diffusion of the routed block
                                  (DEF, the cells' GDS), both measures; every distance the block's
                                  report (taps.rpt, `make`) states must be one of them
  heights RUN_DIR                 flow/char/characterize.py's boundary height check (1e-6 um), as
                                  characterize.py applies it (its main(), stopped before the
                                  simulation), every cell of flow/char/cells.tsv: its GDS's
                                  boundary height against spec/template.spec height
  dbu RUN_DIR                     scripts/not_kit.py read_layout()'s database unit check (1e-12
                                  um), every GDS it reads: the cells of spec/cells.tsv (build/gds)
                                  and the kit's standard-cell libraries
  taps_cases RUN_DIR              tests/block/test_check_taps.py DIST_TOL, as its distance cases
                                  apply it (gives_distance(): the report's block distance against
                                  the one the case computes), every distance case, run in RUN_DIR

Each action runs the comparison as its check does (the check's own function, on the figures
`make` wrote, or the bench figures of the check's fixture) and collects every pair it compares:
(figure under test, its reference).  Then, for each unit (kind) of the comparison:
  - the smallest non-zero figure (in magnitude, either side of a pair) lies above the floor;
  - that pair passes as it is, and fails with the figure at twice and at half its value, and
    with its reference at twice and at half (so the floor also lies below half the figure);
  - a figure that is exactly zero (upd_tap_1's leakage: no device, no current path; the
    substrate probe's rail) cannot be damaged to twice or half: its pair passes as it is and
    fails with the zero replaced by the smallest non-zero figure of the kind (the floor holds a
    zero near zero, below every figure the library states).
A comparison applied to no figure of one of its units fails; a missing product fails (exit 1),
never skips.  Signed figures (internal energy) count by magnitude; a sign flip is no damage a
floor must see (|2x - x| and |x/2 - x| are what it must exceed).
Ends "N passed, N failed"; exit 0 only when all pass, 1 on a failure, 2 on bad usage.
"""
import json
import os
import re
import shutil
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree (flow/block, flow/signoff)
REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
for sub in ("tests/char", "tests/signoff", "tests/rules", "tests/block", "flow/signoff", "flow/block", "scripts",
            ""):
    sys.path.insert(0, os.path.join(REPO, sub))


class Missing(Exception):
    """A product the comparison reads is missing or unreadable."""


def need_file(path, made_by):
    if not os.path.isfile(path):
        raise Missing(f"no {os.path.relpath(path, REPO)} ({made_by})")
    return path


def prove(kind, pairs, ok, floor, unit=""):
    """[(passed, text)] for one unit of one comparison.  pairs: [(what, figure, reference)] every
    pair the comparison was applied to; ok(figure, reference) the comparison; floor its absolute
    floor in the unit (0 for none)."""
    name = f"{kind} {unit}".strip()
    if not pairs:
        return [(False, f"{name}: the comparison was applied to no figure")]
    res = []
    nonzero = [(min(abs(g), abs(r)), w, g, r) for w, g, r in pairs if g != 0 and r != 0]
    if not nonzero:
        return [(False, f"{name}: no non-zero figure among {len(pairs)}")]
    m, where, g, r = min(nonzero, key=lambda t: t[0])
    res.append((floor < m, f"{name}: floor {floor:g} below the smallest figure {m:.7g} "
                           f"({where}; {len(pairs)} figures)"))
    res.append((ok(g, r), f"{name}: {where} as it is ({g:.7g} vs {r:.7g}) passes"))
    for f, how in ((2.0, "twice"), (0.5, "half")):
        res.append((not ok(g * f, r), f"{name}: {where} figure at {how} its value "
                                      f"({g * f:.7g} vs {r:.7g}) fails"))
        res.append((not ok(g, r * f), f"{name}: {where} reference at {how} its value "
                                      f"({g:.7g} vs {r * f:.7g}) fails"))
    zeros = [(w, g, r) for w, g, r in pairs if g == 0 or r == 0]
    if zeros:
        # a zero cannot be damaged to twice or half: each pair with a zero side passes as it is
        # and fails with its zero at the smallest non-zero figure of the kind
        bad = [f"{w} ({g:.7g} vs {r:.7g})" for w, g, r in zeros if not ok(g, r)]
        res.append((not bad, f"{name}: {len(zeros)} pair(s) with a zero side pass as they are "
                             f"(first {zeros[0][0]}: {zeros[0][1]:.7g} vs {zeros[0][2]:.7g})"
                             + (f"; not: {', '.join(bad[:3])}" if bad else "")))
        damaged = ([(w, m, r) for w, g, r in zeros if g == 0]
                   + [(w, g, m) for w, g, r in zeros if r == 0])
        bad = [f"{w} ({g:.7g} vs {r:.7g})" for w, g, r in damaged if ok(g, r)]
        res.append((not bad, f"{name}: each of them fails with its zero at the smallest non-zero "
                             f"figure {m:.7g} (first {damaged[0][0]}: {damaged[0][1]:.7g} vs "
                             f"{damaged[0][2]:.7g})" + (f"; not: {', '.join(bad[:3])}" if bad else "")))
    return res


def by_unit(records, units, kind, ok_of, floor_of):
    """prove() for each unit of units over records [(unit, what, figure, reference)]."""
    res = []
    for u in units:
        pairs = [(w, g, r) for uu, w, g, r in records if uu == u]
        res += prove(kind, pairs, ok_of(u), floor_of(u), u)
    return res


# ------------------------------------------------------------------ the comparisons

def liberty_records(gate_names, run):
    """limits.RECORD while run() runs: [(gate, unit, what, figure, reference)]."""
    import limits
    limits.RECORD = []
    try:
        run()
        return [(gt, u, w or f"figure {k + 1}", g, r) for k, (gt, u, g, r, w) in enumerate(limits.RECORD)
                if gt in gate_names]
    finally:
        limits.RECORD = None


def fresh(committed, fresh_lib):
    import compare_libs
    import libparse as lp
    import limits
    a = lp.parse(need_file(committed, "the committed view"))
    b = lp.parse(need_file(fresh_lib, "`make` characterizes it"))
    recs = liberty_records({"fresh"}, lambda: compare_libs.compare(a, b))
    recs = [(u, f"{os.path.basename(committed)} {w}", g, r) for _, u, w, g, r in recs]
    return by_unit(recs, limits.UNITS, "limits.FRESH", lambda u: lambda g, r: limits.ok("fresh", u, g, r),
                   lambda u: limits.FRESH[u][1])


def indep(lib, figs):
    import independent
    import limits
    with open(need_file(figs, "the fixture char.independent_bench_agrees.<corner> writes it")) as f:
        fig = json.load(f)
    need_file(lib, "the committed view")
    recs = liberty_records({"indep", "equal", "level"}, lambda: independent.check(lib, fig))
    res = by_unit([(u, w, g, r) for gt, u, w, g, r in recs if gt == "indep"], limits.UNITS,
                  "limits.INDEP", lambda u: lambda g, r: limits.ok("indep", u, g, r),
                  lambda u: limits.INDEP[u][1])
    res += prove("limits.equal", [(w, g, r) for gt, u, w, g, r in recs if gt == "equal"],
                 limits.equal, 0.0)
    res += prove("limits.level", [(w, g, r) for gt, u, w, g, r in recs if gt == "level"],
                 limits.level, limits.LEVEL, "of VDD")
    return res


def sta(lib, verilog, top, run):
    import limits
    import sta_check
    need_file(lib, "the committed view")
    rc = []
    recs = liberty_records({"fresh"}, lambda: rc.append(sta_check.main(["sta_check.py", lib, verilog, top, run])))
    res = [(rc == [0], f"sta_check.py ran and its paths agree (exit {rc[0] if rc else '-'})")]
    pairs = [(w, g, r) for gt, u, w, g, r in recs]
    res.append((len(pairs) == 2, f"the max and the min path compared ({len(pairs)})"))
    return res + prove("limits.FRESH", pairs, lambda g, r: limits.ok("fresh", "time", g, r),
                       limits.FRESH["time"][1], "time (STA arrival)")


def maxcap(*libs):
    import limits
    import maxcap as mc
    res, pairs = [], []
    for lib in libs:
        need_file(lib, "a Liberty file: the committed view, or `make` characterizes it")
        got = []
        recs = liberty_records({"maxcap"}, lambda: got.extend(mc.check_file(lib)))
        pairs += [(f"{os.path.basename(lib)} {w}", g, r) for _, _, w, g, r in recs]
        bad = [m for ok, m in got if not ok]
        # the check as it is: every pin of the file passes (a file it cannot read fails here)
        res.append((not bad, f"maxcap.py check on {os.path.relpath(lib, REPO)}: {len(got)} pin(s), "
                             f"{len(recs)} within the window" + (f"; fails: {bad[0]}" if bad else "")))
    return res + prove("limits.MAXCAP_TIME", pairs, lambda g, r: limits.reaches(g, r),
                       limits.MAXCAP_TIME, "time")


def taps(def_path, gds_dir, report):
    import check_taps as ct
    from upduo import cells
    need_file(def_path, "`make` routes the block")
    need_file(report, "`make` writes it")
    if not os.path.isdir(gds_dir):
        raise Missing(f"no {os.path.relpath(gds_dir, REPO)} (`make` draws the cells)")
    lines = []
    ct.RECORD = []
    try:
        ct.measure(def_path, gds_dir, cells.read(), lambda ok, what: lines.append((ok, what)))
    except ct.InputError as e:
        lines.append((False, str(e)))
    finally:
        rec, ct.RECORD = ct.RECORD, None
    bad = [w for ok, w in lines if not ok]
    res = [(bool(lines) and not bad, f"check_taps.py on {os.path.relpath(def_path, REPO)}: {len(lines)} "
                                     f"lines, {len(rec)} searches" + (f"; fails: {bad[0]}" if bad else ""))]
    # the search works in the GDS's database units (tol = TOL_UM x units per um); the report
    # writes each distance / units per um with 5 decimals
    pairs = []
    for found, top, tol, what in rec:
        per_um = round(tol / ct.TOL_UM)
        pairs.append((what, found / per_um, top / per_um))
    text = open(report).read()
    figs = re.findall(r"\b([0-9]+\.[0-9]{5}) um (?:<=|past) ", text)
    ends = re.search(r"(?m)^result: (PASS|FAIL)$", text)
    res.append((bool(figs) and bool(ends), f"{os.path.relpath(report, REPO)}: {len(figs)} distances stated"
                                           + ("" if ends else "; no result line (cut short?)")))
    found = {f"{g:.5f}" for _, g, _ in pairs}
    lost = [f for f in figs if f not in found]
    res.append((not lost, "every distance the report states is one the search found here"
                          + (f"; not: {', '.join(lost[:3])} um (a stale report?)" if lost else "")))
    return res + prove("check_taps.TOL_UM", pairs, lambda g, r: ct.settled(g, r, ct.TOL_UM),
                       ct.TOL_UM, "um")


def taps_cases(run):
    import subprocess
    import test_check_taps as tc
    try:
        table = tc.cases(tc.Cells())
    except (ValueError, OSError) as e:
        raise Missing(f"test_check_taps.py cannot make its cases: {e}")
    res, pairs = [], []
    for case, make in table.items():
        work = os.path.join(run, case)
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        def_path, gds, _, _, dist, _ = make(work)
        if dist is None:
            continue
        report = os.path.join(work, "taps.rpt")
        subprocess.run([sys.executable, tc.CHECK, def_path, gds, report], capture_output=True, text=True)
        lines = open(need_file(report, "check_taps.py writes it")).read().splitlines()
        rule, *values = dist
        for m, value in zip((tc.PLACED, tc.WELL), values):
            if value is None:
                continue
            got = tc.block_distances(lines, rule, m)
            if len(got) != 1:
                res.append((False, f"{case}: the {rule} block line, {m}, gives {len(got)} distances, want one"))
                continue
            pairs.append((f"{case} {rule} {m}", got[0], value))
    return res + prove("test_check_taps.DIST_TOL", pairs, tc.gives_distance, tc.DIST_TOL, "um")


class _Stop(Exception):
    """characterize.py reached its simulation: every check before it passed."""


def heights(run):
    sys.path.insert(0, os.path.join(REPO, "flow", "char"))
    import characterize as ch
    import charlib as cl
    rows = cl.read_cells()
    ref = cl.template_height()
    pairs, net = [], {}
    for name in rows:
        gds = need_file(os.path.join(REPO, "build", "gds", f"{name}.gds"), "`make` draws the cell")
        net[name] = need_file(os.path.join(REPO, "build", "extract", f"{name}.rc.spice"), "`make` extracts it")
        pairs.append((f"{name} boundary height", cl.boundary(gds, name)[1], ref))
    if not pairs:
        return [(False, "no cell in flow/char/cells.tsv")]
    # the comparison is run on the cell of the smallest figure (the pair prove() damages)
    cell = min(pairs, key=lambda p: min(abs(p[1]), abs(p[2])))[0].split()[0]
    corner = next(iter(cl.read_corners(cl.CORNERS_TSV)))

    def ok(g, r):
        """characterize.py main() on CELL with its boundary height read as G and the template's as
        R: True when it reaches the simulation, False when it stops on the height."""
        saved = (cl.boundary, cl.template_height, ch.simulate, sys.argv)
        real = cl.boundary

        def simulate(*_):
            raise _Stop()
        cl.boundary = lambda path, name: (real(path, name)[0], g)
        cl.template_height = lambda: r
        ch.simulate = simulate
        sys.argv = ["characterize.py", corner, os.path.join(run, "never.lib"), f"{cell}={net[cell]}",
                    "--run", os.path.join(run, "characterize")]
        try:
            ch.main()
        except _Stop:
            return True
        except ValueError as e:
            if "is not the template's" in str(e):
                return False
            raise
        finally:
            cl.boundary, cl.template_height, ch.simulate, sys.argv = saved
        raise ValueError("characterize.py main() returned without simulating")
    os.makedirs(run, exist_ok=True)
    return prove("characterize.py boundary height", pairs, ok, 1e-6, "um")


def dbu(run):
    import glob
    import klayout.db as db
    import not_kit
    from upduo import cells, kit
    _, pdk = kit.require()
    paths = [os.path.join(REPO, "build", "gds", f"{c['name']}.gds") for c in cells.read()]
    paths += sorted(glob.glob(os.path.join(pdk, "libs.ref", "sky130_fd_sc_*", "gds", "*.gds")))
    pairs = []
    for path in paths:
        need_file(path, "`make` draws the cell, or the kit holds it")
        pairs.append((os.path.basename(path), not_kit.read_layout(path).dbu, not_kit.DBU))
    os.makedirs(run, exist_ok=True)
    first = min(pairs, key=lambda p: min(abs(p[1]), abs(p[2])))[0]

    def ok(g, r):
        """not_kit.read_layout() on a copy of the smallest figure's GDS written in unit G, with
        the unit it wants at R: True when it reads it."""
        ly = db.Layout()
        ly.read(next(p for p in paths if os.path.basename(p) == first))
        ly.dbu = g
        copy = os.path.join(run, f"dbu_{g:g}_{first}")
        ly.write(copy)
        saved = not_kit.DBU
        not_kit.DBU = r
        try:
            not_kit.read_layout(copy)
            return True
        except ValueError as e:
            if "database unit" in str(e):
                return False
            raise
        finally:
            not_kit.DBU = saved
    return prove("not_kit.read_layout database unit", pairs, ok, 1e-12, "um")


def fo4(figs, report=None):
    import fo4_independent as fo
    from upduo.gate import within
    report = need_file(report or fo.REPORT, "`make` writes it")
    head, rep = fo.read_report(report)
    fresh_figs = fo.load_figures(need_file(figs, "the fixture char.fo4.fixture.independent_figures writes it"), rep)
    seen = []
    fo.compare(rep, fresh_figs, seen)
    return by_unit(seen, fo.LIMITS, "fo4_independent.LIMITS", lambda u: lambda g, r: within(g, r, *fo.LIMITS[u]),
                   lambda u: fo.LIMITS[u][1])


def cycle(figs, report=None):
    import cycle_independent as cy
    from upduo.gate import within
    report = need_file(report or cy.REPORT, "`make` writes it")
    head, rows = cy.read_report(report)
    cy.columns(head)
    with open(need_file(figs, "the fixture char.cycle.fixture.independent_figures writes it")) as f:
        fig = json.load(f)
    seen = []
    cy.compare(rows, fig, seen)
    return by_unit(seen, cy.LIMITS, "cycle_independent.LIMITS", lambda u: lambda g, r: within(g, r, *cy.LIMITS[u]),
                   lambda u: cy.LIMITS[u][1])


def ties():
    import function as fn
    from upduo import cells, gate
    taps = [c["name"] for c in cells.read() if c["kind"] == "tap"]
    res = [(bool(taps), f"tap cells in spec/cells.tsv: {', '.join(taps) or 'none'}")]
    tie, leak = [], []
    for cell in taps:
        for corner in fn.CORNERS:
            path = need_file(os.path.join(REPO, "build", "signoff", f"row_{cell}", f"function_{corner}.rpt"),
                             "`make` writes it")
            t = fn.read_ties(path)
            tie += [(f"row_{cell} {corner} {p}", v, r) for p, v, r in t["ties"]]
            leak.append((f"row_{cell} {corner} I(VPWR)",) + t["leak"])
    res += prove("function.py TIE_V", tie, lambda g, r: gate.within(g, r, 0.0, fn.TIE_V), fn.TIE_V, "V")
    res += prove("function.py LEAK_A", leak, lambda g, r: gate.within(g, r, 0.0, fn.LEAK_A), fn.LEAK_A, "A")
    return res


def unmet_rows():
    import test_pincap as tp
    from upduo import unmet
    rows = [r for r in unmet.read().values() if r.scope is None]
    res = [(bool(rows), f"figure rows in spec/unmet.tsv: {len(rows)}")]
    pairs, row_of = [], {}
    for row in rows:
        parts = row.figure.split()
        if parts[0] != "pincap_ratio" or len(parts) != 4:
            res.append((False, f"{row.figure}: a figure row of no comparison described here"))
            continue
        _, cell, pin, corner = parts
        path = need_file(os.path.join(REPO, row.where), "`make` writes it")
        got = tp.pin_results(open(path).read())
        if pin not in got:
            raise Missing(f"{row.where} has no ratio for pin {pin}")
        pairs.append((row.figure, got[pin][0], row.measured))
        row_of[row.figure] = row

    def ok(g, r):
        # the comparison as test_pincap's judge makes it: the measured ratio g against a row
        # recording r (the recorded figure damaged: a row of its own)
        row = next(iter(row_of.values()))
        return unmet.compare(unmet.Row(row.figure, row.limit, f"{r:.4f}", row.where, row.line), g,
                             tp.UNMET_TOL) == "same"
    return res + prove("unmet.compare (UNMET_TOL)", pairs, ok, tp.UNMET_TOL, "ratio")


def rules():
    import check_rules
    from upduo import kit, tables
    _, table = tables.read_rules(need_file(kit.rules_path(), "the committed rule table"))
    pairs = [(f"rule {k}", v, v) for k, v in table.items()]
    return prove("check_rules.same", pairs, check_rules.same, 0.0, "um")


ACTIONS = {"fresh": (fresh, (2,)), "indep": (indep, (2,)), "sta": (sta, (4,)), "fo4": (fo4, (1, 2)),
           "cycle": (cycle, (1, 2)), "ties": (ties, (0,)), "unmet": (unmet_rows, (0,)), "rules": (rules, (0,)),
           "maxcap": (maxcap, tuple(range(1, 17))), "taps": (taps, (3,)),
           "taps_cases": (taps_cases, (1,)), "heights": (heights, (1,)), "dbu": (dbu, (1,))}


def main(argv):
    from upduo import kit
    kit.guard("floors.py")
    if len(argv) < 2 or argv[1] not in ACTIONS or len(argv) - 2 not in ACTIONS[argv[1]][1]:
        sys.stderr.write(__doc__)
        return 2
    try:
        res = ACTIONS[argv[1]][0](*argv[2:])
    except (Missing, OSError, ValueError, KeyError) as e:
        res = [(False, f"{type(e).__name__}: {e}")]
    for ok, text in res:
        print("PASS" if ok else "FAIL", text)
    bad = sum(1 for ok, _ in res if not ok)
    print(f"{len(res) - bad} passed, {bad} failed")
    return 1 if bad or not res else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
