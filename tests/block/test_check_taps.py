#!/usr/bin/env python3
"""Cases of flow/block/check_taps.py (latch-up tap distance, LU.2 / LU.3 of the rule table).

Usage: test_check_taps.py CASE [RUN]   (CASE names below; RUN the run folder, default
build/run/block/check_taps; the case works in RUN/CASE; exit 0 when the case behaves as it must)

Two sources of DEF, both written into the case's folder, read with the cells' GDS `make` built
(build/gds/<cell>.gds):

  - rows written here (synthetic): rows of the library's cells at chosen positions, row r at
    y = r x height, N for even r and FS for odd r (as the flow's rows), every row the same length
    so each well band is a strip.  A row is the tap cell, a gap g1, one logic cell, a gap g2 and
    more logic cells: the gaps (each <= 2 x nwell_ext_x, so the n-well stays whole) move the far
    diffusion by g1 + g2 in 1 nm steps.  The taps are well taps (FIXED, as tapcell places them),
    fillers tap cells PLACED.  With one tap in the diffusion's band, the distance is that of a
    diffusion corner from the tap's contact (computed here from the cells' GDS, exact in nm); the
    case takes the smallest g1 + g2 that puts it past the limit (just past) or the largest that
    keeps it within (just inside), and the gate must report that very distance for the placed
    cells, and for the well taps the distance of the run's far end (the least distance a logic
    cell keeps its diffusion of that kind from its edges, over the y range its diffusions take).
    For LU.2 (n diffusion) a second row of taps (FS) shares the first row's n-well band, so only
    the n diffusion lacks a tap; for LU.3 (p diffusion) one row suffices: its p diffusion lies
    farther from the n-tap contact (in y) than its n diffusion from the p-tap contact.  In the
    filler cases the run past the first logic cell holds filler taps: the placed cells pass, the
    well taps alone are just past or just within.
  - the routed block's DEF as `make` wrote it (build/block/results/upduo/upd_block/base/
    6_final.def), with one edit: the taps of two rows that share a well band removed (the rows
    refilled with logic cells, a tap left at each end), the well taps of two rows sharing a band
    made fillers (PLACED), a line cut, a field garbled.

A must-fail case passes when check_taps.py exits 1, its report ends "result: FAIL" and a FAIL
line holds every text the case names; a must-pass case when it exits 0, the report has no FAIL
line and ends "result: PASS"; a distance case also when the block lines of the rule give the
distances computed here, to 1e-5 um.
"""
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CHECK = os.path.join(REPO, "flow", "block", "check_taps.py")
VERDICT = os.path.join(REPO, "flow", "signoff", "verdict.py")
GDS = os.path.join(REPO, "build", "gds")
BLOCK_DEF = os.path.join(REPO, "build", "block", "results", "upduo", "upd_block", "base", "6_final.def")
RUN = os.path.join(REPO, "build", "run", "block", "check_taps")
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
from upduo import cells as cell_list  # noqa: E402
from upduo import deffile, kit, tables  # noqa: E402
from upduo.gds import CellGds  # noqa: E402

NM = 1000  # DEF units per um (and the GDS grid)
RULES = {"n": "LU.2", "p": "LU.3"}


def um_nm(v):
    return int(round(v * NM))


class Cells:
    """The library's cells from their GDS, in nm: width, diffusion boxes of each kind, tap
    contacts of each kind (n: nsdm tap in nwell, p: psdm tap outside), as drawn (N)."""

    def __init__(self):
        lib = cell_list.read()
        self.tap = next(c["name"] for c in lib if c["kind"] == "tap")
        logic = [c["name"] for c in lib if c["kind"] == "logic"]
        self.geo = {}
        for name in [self.tap] + logic:
            g = CellGds(os.path.join(GDS, name + ".gds"), name)
            nw = g.region("nwell")

            def bx(region):
                return [tuple(round(v * g.dbu * NM) for v in (b.left, b.bottom, b.right, b.top))
                        for b in (p.bbox() for p in region.each_merged())]

            diff, con = g.region("diff"), g.region("licon1") & g.region("tap")
            self.geo[name] = {"w": um_nm(g.boundary()[2] - g.boundary()[0]),
                              "h": um_nm(g.boundary()[3] - g.boundary()[1]),
                              "diff": {"p": bx(diff & nw), "n": bx(diff - nw)},
                              "contact": {"n": bx(con & g.region("nsdm") & nw), "p": bx(con & g.region("psdm") - nw)}}
        self.logic = logic
        by_w = sorted(logic, key=lambda c: self.geo[c]["w"])
        self.narrow, self.wide = by_w[0], by_w[-1]
        self.height = self.geo[self.tap]["h"]
        self.site = self.geo[self.tap]["w"]


def corner_dist2(d, c):
    """Largest squared distance (nm^2) from a corner of box d to box c."""
    out = 0
    for x in (d[0], d[2]):
        for y in (d[1], d[3]):
            dx = max(c[0] - x, 0, x - c[2])
            dy = max(c[1] - y, 0, y - c[3])
            out = max(out, dx * dx + dy * dy)
    return out


FILLER = "filler"  # an item: the tap cell placed as filler (PLACED); a tap cell item is a well tap


def layout_row(cells, items):
    """[(cell or FILLER, x)] of a row of items (cell names, FILLER, or ints: a gap in nm) from
    x = 0, and its length."""
    x, out = 0, []
    for it in items:
        if isinstance(it, int):
            x += it
        else:
            out.append((it, x))
            x += cells.geo[cells.tap if it == FILLER else it]["w"]
    return out, x


def tap_contact(cells, placed, kind):
    """The contact (nm box) of the row's one well tap serving the kind's diffusion."""
    tap = next(x for c, x in placed if c == cells.tap)
    (c,) = cells.geo[cells.tap]["contact"]["p" if kind == "n" else "n"]
    return (c[0] + tap, c[1], c[2] + tap, c[3])


def dense_distance2(cells, placed, length, kind):
    """Squared distance (nm^2) of the far end of the run after the row's one well tap, as full of
    logic diffusion as a row can be: from the least distance a logic cell keeps its diffusion of
    the kind from its edges, over the y range these diffusions take."""
    tap = next(x for c, x in placed if c == cells.tap)
    logic = [cells.narrow, cells.wide] + list(cells.logic)
    off = min(min(d[0], cells.geo[c]["w"] - d[2]) for c in logic for d in cells.geo[c]["diff"][kind])
    y0 = min(d[1] for c in logic for d in cells.geo[c]["diff"][kind])
    y1 = max(d[3] for c in logic for d in cells.geo[c]["diff"][kind])
    run = (tap + cells.site + off, y0, length - off, y1)
    return corner_dist2(run, tap_contact(cells, placed, kind))


def far_distance2(cells, placed, kind):
    """Squared distance (nm^2) of the kind's diffusion farthest from the row's one tap contact of
    the other kind (row N at y = 0, the tap first)."""
    con = tap_contact(cells, placed, kind)
    return max(corner_dist2((d[0] + x, d[1], d[2] + x, d[3]), con)
               for cell, x in placed if cell != FILLER for d in cells.geo[cell]["diff"][kind])


def tuned_row(cells, kind, limit_nm, past, fillers=False):
    """Items of row 0 whose kind's diffusion lies just past (past=True) or just inside the limit
    from the one tap contact, and the distances (um) of the placed cells and of the well taps
    then.  With fillers, the row past its first logic cell holds filler taps, and it is the well
    taps' distance that is just past or inside."""
    lim2 = limit_nm * limit_nm
    gmax = 2 * um_nm(tables.read_template(os.path.join(REPO, "spec", "template.spec"))["nwell_ext_x"])
    for a in range(0, 6):
        for b in range(0, 12):
            run = [cells.wide] * a + [cells.narrow] * b
            if fillers:
                run = [FILLER] * (sum(cells.geo[c]["w"] for c in run) // cells.site)

            def items(g):
                return [cells.tap, g // 2, cells.narrow, g - g // 2] + run

            def both(g):
                placed, length = layout_row(cells, items(g))
                return far_distance2(cells, placed, kind), dense_distance2(cells, placed, length, kind)

            def d2(g):
                return both(g)[1 if fillers else 0]

            if d2(0) > lim2 or d2(2 * gmax) <= lim2:
                continue
            g = next(g for g in range(2 * gmax + 1) if d2(g) > lim2)  # the first gap past the limit
            g = g if past else g - 1
            return items(g), tuple(v ** 0.5 / NM for v in both(g))
    raise AssertionError(f"no row of {cells.wide} / {cells.narrow} brings the {kind} diffusion to the limit")


def taps_row(cells, length):
    """Taps filling a row of the given length (nm), the spare length in two gaps after the first
    and second tap."""
    n = length // cells.site
    spare = length - n * cells.site
    return [cells.tap, spare // 2, cells.tap, spare - spare // 2] + [cells.tap] * (n - 2)


def filled_row(cells, length):
    """A row of taps and logic cells (tap, narrow, tap, wide, ...) of the given length: each
    diffusion a cell away from a tap."""
    items, n = [cells.tap], cells.geo[cells.tap]["w"]
    pattern = [cells.narrow, cells.tap, cells.wide, cells.tap]
    k = 0
    while n + cells.geo[pattern[k % 4]]["w"] + cells.site <= length:
        items.append(pattern[k % 4])
        n += cells.geo[pattern[k % 4]]["w"]
        k += 1
    while n + cells.site <= length:
        items.append(cells.tap)
        n += cells.site
    spare = length - n
    return items[:1] + [spare // 2] + items[1:2] + [spare - spare // 2] + items[2:]


def write_def(path, cells, rows, design="taps_case"):
    """A DEF of rows (lists of items), row r at y = r x height, N / FS alternately."""
    comps, row_lines, length = [], [], 0
    for r, items in enumerate(rows):
        placed, length = layout_row(cells, items)
        orient = "N" if r % 2 == 0 else "FS"
        y = r * cells.height
        row_lines.append(f"ROW ROW_{r} upduo_site 0 {y} {orient} DO {length // cells.site} BY 1 STEP {cells.site} 0 ;")
        for k, (cell, x) in enumerate(placed):
            master, status = (cells.tap, "PLACED") if cell == FILLER else \
                (cell, "FIXED" if cell == cells.tap else "PLACED")
            comps.append(f"    - r{r}_{k} {master} + SOURCE DIST + {status} ( {x} {y} ) {orient} ;")
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {design} ;",
             f"UNITS DISTANCE MICRONS {NM} ;", f"DIEAREA ( 0 0 ) ( {length} {len(rows) * cells.height} ) ;"]
    lines += row_lines + [f"COMPONENTS {len(comps)} ;"] + comps + ["END COMPONENTS", "END DESIGN"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def synthetic(cells, work, kind, past, extra_rows=False, fillers=False):
    """Row 0 tuned for the kind (LU.2: a row of taps above it sharing its n-well band); with
    extra_rows two more rows, taps and logic mixed, that pass.  Returns (DEF path, (placed cells'
    distance, well taps' distance) um)."""
    _, rules = tables.read_rules(kit.rules_path())
    limit_nm = um_nm(rules[RULES[kind]])
    row0, dist = tuned_row(cells, kind, limit_nm, past, fillers)
    length = layout_row(cells, row0)[1]
    rows = [row0]
    if kind == "n" or extra_rows:
        rows.append(taps_row(cells, length))
    if extra_rows:
        rows += [filled_row(cells, length), taps_row(cells, length)]
    for r in rows:
        assert layout_row(cells, r)[1] == length, "rows of different length"
    path = os.path.join(work, "case.def")
    write_def(path, cells, rows)
    return path, dist


def edit_block_def(work, pattern, repl, count=1):
    with open(BLOCK_DEF) as f:
        text = f.read()
    text, n = re.subn(pattern, repl, text, count=count, flags=re.M)
    if n != count:
        raise AssertionError(f"edit '{pattern}' applied {n} times to {BLOCK_DEF}")
    path = os.path.join(work, "6_final.def")
    with open(path, "w") as f:
        f.write(text)
    return path


def band_rows(rows, kind):
    """The first two rows (DEF ROW tuples, by y) sharing a well band of the kind (n diffusion: a
    p-well band, rows FS then N; p diffusion: an n-well band, N then FS) whose other bands each
    hold a third row, so the damage touches that kind's band only."""
    want = ("N", "FS") if kind == "p" else ("FS", "N")
    for i in range(1, len(rows) - 2):
        if (rows[i][4], rows[i + 1][4]) == want:
            return rows[i], rows[i + 1]
    raise AssertionError(f"no two inner rows {' '.join(want)} among {len(rows)} rows")


def block_taps_removed(cells, work, kind):
    """The routed block's DEF with every tap of two rows sharing a well band (the kind's: a p-well
    band for n, an n-well band for p) removed but one at each row end, the rows refilled with
    their logic cells and more logic cells."""
    d = deffile.read(BLOCK_DEF)
    rows = sorted(d.rows, key=lambda r: r[3])
    pair = band_rows(rows, kind)
    with open(BLOCK_DEF) as f:
        text = f.read()
    head, body, tail = re.match(r"(.*^\s*COMPONENTS\s+\d+\s*;\n)(.*?)(^\s*END\s+COMPONENTS.*)", text,
                                flags=re.S | re.M).groups()
    keep, new = [], []
    for stmt in re.findall(r"^\s*-.*?;\s*$", body, flags=re.M | re.S):
        tok = stmt.split()
        y = int(tok[tok.index("(") + 2])
        if y not in (pair[0][3], pair[1][3]):
            keep.append(stmt.rstrip())
    scale = d.units // NM
    for name, _, x0, y, orient in pair:
        logic = sorted((c for c in d.components if c.y == y and c.master != cells.tap), key=lambda c: c.x)
        row_len = max(c.x + cells.geo[c.master]["w"] * scale for c in d.components if c.y == y) - x0
        inner = row_len // scale - 2 * cells.site - sum(cells.geo[c.master]["w"] for c in logic)
        wn, ww = cells.geo[cells.narrow]["w"], cells.geo[cells.wide]["w"]
        fill = None
        for extra in range(0, 4):  # taps beside the end taps when the rest is not a sum of the cells
            rest = inner - extra * cells.site
            for a in range(rest // ww + 1):
                if (rest - a * ww) % wn == 0:
                    fill, spare = [cells.wide] * a + [cells.narrow] * ((rest - a * ww) // wn), extra
                    break
            if fill is not None:
                break
        assert fill is not None, f"row {name}: cannot refill {inner} nm"
        seq = [(cells.tap, f"DMG_{name}_tap0")] + [(cells.tap, f"DMG_{name}_tapx{k}") for k in range(spare)]
        seq += [(c.master, c.name) for c in logic] + [(m, f"DMG_{name}_fill{k}") for k, m in enumerate(fill)]
        seq += [(cells.tap, f"DMG_{name}_tap1")]
        x = x0
        for master, inst in seq:  # the taps left at the row ends are well taps (FIXED)
            status = "FIXED" if master == cells.tap else "PLACED"
            new.append(f"    - {inst} {master} + SOURCE DIST + {status} ( {x} {y} ) {orient} ;")
            x += cells.geo[master]["w"] * scale
        assert x == x0 + row_len, f"row {name}: refilled to {x}, not {x0 + row_len}"
    comps = keep + new
    head = re.sub(r"^(\s*COMPONENTS\s+)\d+", lambda m: f"{m.group(1)}{len(comps)}", head, flags=re.M)
    path = os.path.join(work, "6_final.def")
    with open(path, "w") as f:
        f.write(head + "\n".join(comps) + "\n" + tail)
    return path


def block_well_taps_made_fillers(work, kind):
    """The routed block's DEF with the well taps (FIXED tap components) of two rows sharing a well
    band (the kind's) made fillers (PLACED): the same layout, only the tapcell step's taps gone."""
    d = deffile.read(BLOCK_DEF)
    rows = sorted(d.rows, key=lambda r: r[3])
    pair = band_rows(rows, kind)
    ys = {str(pair[0][3]), str(pair[1][3])}
    n = 0

    def unfix(m):
        nonlocal n
        if m.group(2) in ys:
            n += 1
            return m.group(1).replace("+ FIXED", "+ PLACED")
        return m.group(0)

    with open(BLOCK_DEF) as f:
        text = f.read()
    text = re.sub(r"^(\s*- \S+ \S+ .*\+ FIXED \( -?\d+ (-?\d+) \).*)$", unfix, text, flags=re.M)
    if not n:
        raise AssertionError(f"no FIXED component in rows {pair[0][0]}, {pair[1][0]} of {BLOCK_DEF}")
    path = os.path.join(work, "6_final.def")
    with open(path, "w") as f:
        f.write(text)
    return path


def gds_without(work, cell):
    """A GDS folder with links to every cell's GDS but CELL's."""
    folder = os.path.join(work, "gds")
    os.makedirs(folder)
    for f in os.listdir(GDS):
        if f.endswith(".gds") and f != cell + ".gds":
            os.symlink(os.path.join(GDS, f), os.path.join(folder, f))
    return folder


PLACED, WELL = "placed cells", "well taps only"  # the report's two measures
# The report's distance against the one computed here: the report's resolution (5 decimals) and
# the search's (check_taps.TOL_UM), far below the smallest distance a case tunes (15 um less a
# nm or two: the cases sit at the LU limits), so that distance at twice or half fails
# (tests/floors.py taps_cases)
DIST_TOL = 1e-5  # um


def gives_distance(got, value):
    """The report's distance GOT is the distance VALUE computed here (within DIST_TOL)."""
    return abs(got - value) <= DIST_TOL


def block_distances(lines, rule, measure):
    """The distances (um) the report's block line of RULE and MEASURE gives."""
    return [float(v) for l in lines if l.split()[1:] and l.split(None, 1)[1].startswith(f"{rule} block, {measure}:")
            for v in re.findall(r"distance: (\d+\.\d{5}) um", l)]


def cases(cells):
    """case -> function(work) returning (DEF, GDS folder, expected exit, texts one FAIL line must
    hold, (rule, placed cells' distance, well taps' distance) um the report's block lines of the
    rule must give or None, [texts one PASS line must hold, ...])."""
    inv = cells.narrow
    _, rules = tables.read_rules(kit.rules_path())

    def other(kind):
        return RULES["p" if kind == "n" else "n"]

    def tuned(kind, past, fillers=False):
        def make(work):
            path, (placed, well) = synthetic(cells, work, kind, past, fillers=fillers)
            rule = RULES[kind]
            over = [m for m, v in ((PLACED, placed), (WELL, well)) if v > rules[rule]]
            if fillers:
                placed = None  # the fillers' contacts are nearer than the one well tap's
            passes = [(f"{other(kind)} block, {m}:",) for m in (PLACED, WELL)]
            passes += [(f"{rule} block, {m}:",) for m in (PLACED, WELL) if m not in over]
            fail = (f"{rule} block, {WELL if fillers else PLACED}:", "past") if past else ()
            return path, GDS, 1 if over else 0, fail, (rule, placed, well), passes
        return make

    def one_row(work):
        path, (placed, well) = synthetic(cells, work, "n", True, extra_rows=True)
        passes = [(f"row ROW_{r} (", f"), {m}:") for r in (1, 2, 3) for m in (PLACED, WELL)]
        return path, GDS, 1, ("row ROW_0 (", f"), {PLACED}:", "LU.2 worst", "past"), ("LU.2", placed, well), passes

    def real(kind):
        def make(work):
            rule = RULES[kind]
            return block_taps_removed(cells, work, kind), GDS, 1, (f"{rule} block, {PLACED}:", "past"), None, \
                [(f"{other(kind)} block, {m}:",) for m in (PLACED, WELL)]
        return make

    def unfixed(work):
        # the well taps of a row serve both its bands: the rows' n-well bands lose theirs too
        return block_well_taps_made_fillers(work, "n"), GDS, 1, ("LU.2 block, well taps only:", "none"), None, \
            [("LU.2 block, placed cells:",), ("LU.3 block, placed cells:",)]

    def edited(pattern, repl, texts, count=1):
        return lambda work: (edit_block_def(work, pattern, repl, count), GDS, 1, texts, None, [])

    def truncated(work):
        with open(BLOCK_DEF) as f:
            text = f.read()
        path = os.path.join(work, "6_final.def")
        with open(path, "w") as f:
            f.write(text[:text.index("END COMPONENTS") // 2])
        return path, GDS, 1, ("does not end with END DESIGN",), None, []

    def missing_gds(work):
        return BLOCK_DEF, gds_without(work, inv), 1, (f"cell {inv}: no GDS",), None, []

    def no_tap(work):
        path = os.path.join(work, "case.def")
        write_def(path, cells, [[cells.narrow, cells.wide, cells.narrow]])
        return path, GDS, 1, ("LU.2 placed cells: no p-tap contact in the block",), None, []

    return {
        "passes_n_diffusion_just_inside_lu2": tuned("n", False),
        "fails_n_diffusion_just_past_lu2": tuned("n", True),
        "passes_p_diffusion_just_inside_lu3": tuned("p", False),
        "fails_p_diffusion_just_past_lu3": tuned("p", True),
        "passes_well_taps_just_inside_lu2_fillers_between": tuned("n", False, fillers=True),
        "fails_well_taps_just_past_lu2_fillers_between": tuned("n", True, fillers=True),
        "passes_well_taps_just_inside_lu3_fillers_between": tuned("p", False, fillers=True),
        "fails_well_taps_just_past_lu3_fillers_between": tuned("p", True, fillers=True),
        "fails_one_row_just_past_lu2_rest_pass": one_row,
        "fails_routed_block_pwell_band_taps_removed": real("n"),
        "fails_routed_block_nwell_band_taps_removed": real("p"),
        "fails_routed_block_pwell_band_well_taps_made_fillers": unfixed,
        "fails_no_tap_in_block": no_tap,
        "fails_truncated_def": truncated,
        "fails_garbled_units": edited(r"^(\s*UNITS DISTANCE MICRONS) \d+", r"\1 1e3", ("unreadable units",)),
        "fails_units_missing": edited(r"^\s*UNITS DISTANCE MICRONS \d+ ;\n", "", ("no UNITS statement",)),
        "fails_unknown_cell": edited(rf"^(\s*- \S+ ){re.escape(inv)} ", r"\1upd_nand9_1 ",
                                     ("unknown cell upd_nand9_1",)),
        "fails_orientation_e": edited(rf"^(\s*- \S+ {re.escape(inv)} .*\)) (N|FS|S|FN) ;", r"\1 E ;",
                                      ("orientation E", "refused")),
        "fails_unplaced_component": edited(rf"^(\s*- \S+ {re.escape(inv)} .*?)\+ PLACED \( \d+ \d+ \) \w+ ;", r"\1;",
                                           ("not placed",)),
        "fails_missing_gds": missing_gds,
    }


def main():
    try:
        cells = Cells()
        table = cases(cells)
    except (ValueError, OSError) as e:
        sys.stderr.write(f"test_check_taps.py: error: {e}\n")
        return 2
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in table:
        sys.stderr.write(f"usage: test_check_taps.py {{{'|'.join(table)}}} [RUN]\n")
        return 2
    case = sys.argv[1]
    work = os.path.join(sys.argv[2] if len(sys.argv) == 3 else RUN, case)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    try:
        def_path, gds, want_rc, texts, dist, passes = table[case](work)
    except (AssertionError, ValueError, OSError) as e:
        print(f"FAIL {case}: could not make the case: {e}")
        return 1
    report = os.path.join(work, "taps.rpt")
    r = subprocess.run([sys.executable, CHECK, def_path, gds, report], capture_output=True, text=True)
    lines = r.stdout.splitlines()
    fails = [l for l in lines if l.startswith("FAIL")]
    why = []
    if r.returncode != want_rc:
        why.append(f"exit {r.returncode}, want {want_rc}")
    want_last = "result: PASS" if want_rc == 0 else "result: FAIL"
    if not lines or lines[-1] != want_last:
        why.append(f"report does not end '{want_last}'")
    if want_rc == 0 and fails:
        why.append("a FAIL line in a must-pass case")
    if texts and not any(all(t in l for t in texts) for l in fails):
        why.append("no FAIL line with " + " + ".join(repr(t) for t in texts))
    for ts in passes:
        if not any(l.startswith("PASS") and all(t in l for t in ts) for l in lines):
            why.append("no PASS line with " + " + ".join(repr(t) for t in ts))
    if dist is not None:
        # the tuned rule's block lines give the distances computed here
        rule, *values = dist
        for m, value in zip((PLACED, WELL), values):
            if value is None:
                continue
            got = block_distances(lines, rule, m)
            if len(got) != 1 or not gives_distance(got[0], value):
                why.append(f"the {rule} block line, {m}, does not give the distance {value:.5f} um (got {got})")
    v = subprocess.run([sys.executable, VERDICT, report], capture_output=True, text=True)
    if (v.returncode == 0) != (want_rc == 0):
        why.append(f"verdict.py exit {v.returncode}")
    print(f"{'FAIL' if why else 'PASS'} {case}: exit {r.returncode} (want {want_rc})"
          + (f", {dist[0]} " + ", ".join(f"{m} {v:.5f} um" for m, v in zip((PLACED, WELL), dist[1:]) if v is not None)
             if dist is not None else "") + ("; " + "; ".join(why) if why else ""))
    for l in fails + r.stderr.splitlines():
        print("  " + l)
    return 1 if why else 0


if __name__ == "__main__":
    kit.guard("test_check_taps.py")
    sys.exit(main())
