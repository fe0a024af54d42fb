#!/usr/bin/env python3
"""Latch-up tap distance of the placed block (LU.2 / LU.3), from its DEF and the cells' GDS.

Usage: check_taps.py DEF GDS_DIR OUT.rpt [CELLS.tsv]

DEF is the routed block's placement (6_final.def; read by scripts/upduo/deffile.py), GDS_DIR holds
<cell>.gds for every master it places, CELLS.tsv the library's cell list (default spec/cells.tsv).
Limits and layers come from the kit's rule table (tech/<kit>.rules, scripts/upduo/tables.py):
LU.2 (n diffusion to p-tap) and LU.3 (p diffusion to n-tap), 15 um in sky130A; the layers diff,
tap, licon1, nwell, nsdm, psdm and prBoundary by their names in the table.

The block is laid out flat from the DEF: each component's cell geometry (from its GDS, bounding
box = its prBoundary) is placed by its orientation (N, S, FN, FS; E, W, FE, FW -- turned rows --
are refused) with its bounding box's lower-left corner at the DEF position.  Then:
  - n diffusion = diff outside nwell, p diffusion = diff inside nwell (every diffusion counts,
    whatever its implant); a p-tap contact = licon1 over psdm tap outside nwell, an n-tap
    contact = licon1 over nsdm tap inside nwell (the wells are the placed block's);
  - the wells split into bands: each connected piece of nwell, and each connected piece of the
    rest of the placed cells' bounding box (the p-well / substrate).  A tap contact counts for a
    diffusion only in the diffusion's own band (DRC's reach from a tap stops at the other well:
    the Magic deck grows p-tap contacts outside nwell and n-tap contacts inside nwell).  A band
    holding a diffusion must be a rectangle (a strip along the rows), so the straight line
    between two of its points stays in it; one that is not (a gap through the rows) is a FAIL;
  - the distance of a diffusion is that of its farthest point from the nearest tap contact of
    its band: Euclidean, measured from the contact's edge (the closest point of the contact
    rectangle), every point of the diffusion counted (the whole diffusion must lie within the
    limit of a contact, as DRC checks it by growing the contacts by the limit).  The farthest
    point is found by bisecting each diffusion rectangle (branch and bound on the distance to
    the contacts, to 1e-5 um; at most MAX_STEPS steps per rectangle, else a FAIL).  Magic's deck
    grows the contacts by squares, which hold the Euclidean disk, so inside a rectangular band
    its reach covers this one;
  - pass when the largest distance is <= the limit (a diffusion exactly at the limit is within
    the grown reach), per rule, per row (the DEF's ROW at the component's y) and for the block.
Two measures, each per row and for the block:
  - placed cells: the diffusion of the placed logic cells against every tap contact in the block
    (the well taps and the tap cells placed as filler), as DRC sees this block;
  - well taps only: the tap cells the tapcell step placed (the tap cell's components FIXED in
    the DEF; the filler step's are PLACED) at the template's tap_distance, against the diffusion a
    filled row may hold: every run of a row between well taps (as wide as the narrowest logic
    cell or wider) as if full of logic cells, its diffusion of each kind from the least distance
    any logic cell of CELLS.tsv keeps its diffusion from its own edges to the run's ends, over the
    y range the logic cells' diffusions of that kind take (in the row's orientation).  The block
    fills its gaps with taps, so only this measure sees a tap_distance too large for LU.2 / LU.3.
The report names, per row and for the block, the worst diffusion (instance, cell, placement, its
farthest point; for the well-tap measure the run), the tap contact nearest to that point
(instance, cell, rectangle) and the distance.  It fails, never passes, on a DEF it cannot read
(truncated, no or garbled UNITS, an orientation it does not place, a component not placed), a
master not in CELLS.tsv, a cell of CELLS.tsv without GDS or prBoundary, no tap contact of a kind
the block needs, no well tap, a diffusion without a tap contact in its band, a row mixing upright
(N, FN) and flipped (FS, S) cells, or a rule or layer missing from the rule table.  Every report
line says PASS or FAIL; the report ends "result: PASS" or "result: FAIL"
(flow/signoff/verdict.py); exit 0 / 1 alike; 2 on a usage or kit error (nothing written).
"""
import heapq
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))

import klayout.db as db  # noqa: E402

from upduo import cells as cell_list  # noqa: E402
from upduo import deffile, kit  # noqa: E402
from upduo.gds import CellGds  # noqa: E402
from upduo.tables import read_rules  # noqa: E402

LAYERS = ("diff", "tap", "licon1", "nwell", "nsdm", "psdm", "prBoundary")
LOGIC_KINDS = ("logic", "sequential")  # kinds of CELLS.tsv whose cells fill a row with diffusion
RULES = {"n": ("LU.2", "n diffusion", "p-tap contact"), "p": ("LU.3", "p diffusion", "n-tap contact")}
# DEF orientation -> KLayout's: FN mirrors x (about the y axis), FS mirrors y (about the x axis)
ORIENT = {"N": db.Trans.R0, "S": db.Trans.R180, "FN": db.Trans.M90, "FS": db.Trans.M0}
# The farthest point is found to within TOL_UM (settled()): an absolute floor on the distance
# found, far below the smallest distance it is applied to (a diffusion's farthest point from its
# nearest tap contact lies at least the diffusion's least width away; 0.97 um at the least on
# the routed block), so a search that stopped at twice or half the farthest distance fails
# (tests/floors.py taps, on the routed block)
TOL_UM = 1e-5
MAX_STEPS = 100000  # bisection steps per diffusion rectangle
RECORD = None       # when a list, farthest() appends (found, bound, tol, what) at each stop


class InputError(Exception):
    pass


def cell_geometry(gds, name, rules_path):
    """{layer: Region} of cell NAME in GDS (flat, merged; upduo.gds.CellGds, layers named by the
    rule table at rules_path); InputError when unreadable."""
    if not os.path.isfile(gds):
        raise InputError(f"cell {name}: no GDS {gds}")
    try:
        g = CellGds(gds, name, rules_path)
    except RuntimeError as e:
        raise InputError(f"cell {name}: unreadable GDS {gds}: {str(e).splitlines()[0]}")
    except ValueError:
        raise InputError(f"cell {name}: not in {gds}")
    out = {"dbu": g.dbu}
    for key in LAYERS:
        out[key] = g.region(key)
    if out["prBoundary"].is_empty():
        raise InputError(f"cell {name}: no prBoundary in {gds} (its placement box)")
    # tap contacts by implant: an n-tap is nsdm tap, a p-tap psdm tap (the well is the block's)
    out["contact_n"] = out["licon1"] & out["tap"] & out["nsdm"]
    out["contact_p"] = out["licon1"] & out["tap"] & out["psdm"]
    return out


def boxes(region, what):
    """The region as rectangles (Manhattan polygons cut into trapezoids); InputError on an
    off-axis edge."""
    out = []
    for poly in region.each_merged():
        for t in poly.decompose_trapezoids():
            b = t.bbox()
            if t.area() != b.area():
                raise InputError(f"{what}: a shape with an off-axis edge at {b} (diff and tap are Manhattan)")
            out.append((b.left, b.bottom, b.right, b.top))
    return out


def pt_box(px, py, c):
    dx = max(c[0] - px, 0.0, px - c[2])
    dy = max(c[1] - py, 0.0, py - c[3])
    return math.hypot(dx, dy)


def box_box_min(q, c):
    dx = max(c[0] - q[2], 0.0, q[0] - c[2])
    dy = max(c[1] - q[3], 0.0, q[1] - c[3])
    return math.hypot(dx, dy)


def box_box_max(q, c):
    """Largest distance from a point of q to the rectangle c: at a corner of q (convex)."""
    return max(pt_box(x, y, c) for x in (q[0], q[2]) for y in (q[1], q[3]))


def settled(found, bound, tol):
    """The search's stop: the farthest distance found (attained at a point of the rectangle) is
    taken when the bound on every point of it, at least the distance found, lies within tol
    above it."""
    return found <= bound * (1 + 1e-12) and bound <= found + tol


def farthest(b, contacts, tol, what=""):
    """(distance, (x, y), contact index) of the point of rectangle b farthest from its nearest
    contact, by branch and bound: a box Q's bound is min over contacts of the farthest corner
    of Q from it; the best point found so far is the lower bound; the search stops when the
    bound on every point left is settled() with it.  None when it did not converge in
    MAX_STEPS.  what: the rectangle (only for RECORD)."""
    u0 = min(box_box_max(b, c) for c in contacts)
    near = [i for i, c in enumerate(contacts) if box_box_min(b, c) <= u0]

    def f(x, y):
        return min((pt_box(x, y, contacts[i]), i) for i in near)

    best = None
    for x in (b[0], b[2]):
        for y in (b[1], b[3]):
            d, i = f(x, y)
            if best is None or d > best[0]:
                best = (d, (x, y), i)

    def bound(q):
        return min(box_box_max(q, contacts[i]) for i in near)

    def stop(top):
        if RECORD is not None:
            RECORD.append((best[0], top, tol, what))
        return best

    heap = [(-bound(b), b)]
    steps = 0
    dropped = best[0]   # the largest bound of a box left out (at most the best then + tol)
    while heap:
        ub, q = heapq.heappop(heap)
        if settled(best[0], max(-ub, best[0]), tol):
            return stop(max(-ub, best[0], dropped))
        steps += 1
        if steps > MAX_STEPS:
            return None
        if q[2] - q[0] >= q[3] - q[1]:
            m = (q[0] + q[2]) / 2
            kids = ((q[0], q[1], m, q[3]), (m, q[1], q[2], q[3]))
        else:
            m = (q[1] + q[3]) / 2
            kids = ((q[0], q[1], q[2], m), (q[0], m, q[2], q[3]))
        for k in kids:
            cx, cy = (k[0] + k[2]) / 2, (k[1] + k[3]) / 2
            d, i = f(cx, cy)
            if d > best[0]:
                best = (d, (cx, cy), i)
            u = bound(k)
            if not settled(best[0], max(u, best[0]), tol):
                heapq.heappush(heap, (-u, k))
            else:
                dropped = max(dropped, u)
    return stop(max(best[0], dropped))


def placement(comp, geo, units, per_um):
    """KLayout transformation (database units of the GDS) placing the component."""
    if comp.orient not in ORIENT:
        raise InputError(f"component {comp.name} ({comp.master}): orientation {comp.orient} is not placed "
                         f"by this gate (rows are N / FS / FN / S; turned cells E, W, FE, FW are refused)")
    pos = []
    for v, axis in ((comp.x, "x"), (comp.y, "y")):
        n = v * per_um
        if n % units:
            raise InputError(f"component {comp.name}: {axis} = {v}/{units} um is off the GDS grid "
                             f"(1/{per_um} um)")
        pos.append(n // units)
    rot = db.Trans(ORIENT[comp.orient], db.Vector(0, 0))
    bb = geo["prBoundary"].bbox().transformed(rot)
    return db.Trans(ORIENT[comp.orient], db.Vector(pos[0] - bb.left, pos[1] - bb.bottom))


def main():
    if len(sys.argv) not in (4, 5):
        sys.stderr.write("usage: check_taps.py DEF GDS_DIR OUT.rpt [CELLS.tsv]\n")
        return 2
    def_path, gds_dir, out = sys.argv[1:4]
    try:
        lib = cell_list.read(sys.argv[4]) if len(sys.argv) == 5 else cell_list.read()
    except (ValueError, OSError) as e:
        sys.stderr.write(f"check_taps.py: error: {e}\n")
        return 2
    lines, failed = [], False

    def check(ok, what):
        nonlocal failed
        failed |= not ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {what}")

    def finish():
        lines.append(f"result: {'FAIL' if failed else 'PASS'}")
        with open(out, "w") as f:
            f.write("\n".join(lines) + "\n")
        sys.stdout.write("\n".join(lines) + "\n")
        return 1 if failed else 0

    try:
        measure(def_path, gds_dir, lib, check)
    except InputError as e:
        check(False, str(e))
    return finish()


def measure(def_path, gds_dir, lib, check):
    rules_path = kit.rules_path()
    try:
        layers, rules = read_rules(rules_path)
    except (ValueError, OSError) as e:
        raise InputError(f"rule table: {e}")
    missing = [k for k in LAYERS if k not in layers] + [r for r, _, _ in RULES.values() if r not in rules]
    if missing:
        raise InputError(f"{rules_path}: no {' '.join(missing)}")
    limit = {k: rules[r] for k, (r, _, _) in RULES.items()}
    kind_of = {c["name"]: c["kind"] for c in lib}
    tap_cells = {n for n, k in kind_of.items() if k == "tap"}
    logic_cells = sorted(n for n, k in kind_of.items() if k in LOGIC_KINDS)

    try:
        d = deffile.read(def_path)
    except (ValueError, OSError) as e:
        raise InputError(f"DEF: {e}")
    name = os.path.basename(def_path)
    comps = d.components
    if not comps:
        raise InputError(f"{name}: no components")
    unknown = sorted({c.master for c in comps} - set(kind_of))
    if unknown:
        raise InputError(f"{name}: unknown cell{'s' if len(unknown) > 1 else ''} {' '.join(unknown)} "
                         f"(not in the cell list)")
    unplaced = [c.name for c in comps if not c.placed]
    if unplaced:
        raise InputError(f"{name}: component{'s' if len(unplaced) > 1 else ''} not placed: {' '.join(unplaced[:5])}")
    if not logic_cells:
        raise InputError("no logic cell in the cell list")
    geo, errors = {}, []
    for m in sorted({c.master for c in comps} | set(logic_cells)):
        try:
            geo[m] = cell_geometry(os.path.join(gds_dir, m + ".gds"), m, rules_path)
        except InputError as e:
            errors.append(str(e))
    if errors:
        raise InputError("; ".join(errors))
    dbus = {g["dbu"] for g in geo.values()}
    if len(dbus) != 1:
        raise InputError(f"cells' GDS in different database units: {sorted(dbus)}")
    per_um = round(1 / dbus.pop())

    def um(v):
        return f"{v / per_um:.3f}"

    def rect(b):
        return f"({um(b[0])} {um(b[1])} {um(b[2])} {um(b[3])}) um"

    # the flat block
    trans = {c.name: placement(c, geo[c.master], d.units, per_um) for c in comps}
    box = {c.name: geo[c.master]["prBoundary"].bbox().transformed(trans[c.name]) for c in comps}
    nwell, area = db.Region(), db.Box()
    for c in comps:
        nwell.insert(geo[c.master]["nwell"].transformed(trans[c.name]))
        area += box[c.name]
    nwell.merge()
    bands = {"p": [db.Region(p) for p in nwell.each_merged()],
             "n": [db.Region(p) for p in (db.Region(area) - nwell).each_merged()]}
    masters = sorted({c.master for c in comps})
    well_taps = {c.name for c in comps if c.master in tap_cells and c.status == "FIXED"}
    check(True, f"{name}: units {d.units} per um, {len(comps)} components placed "
                f"({', '.join(f'{m} x{sum(c.master == m for c in comps)}' for m in masters)}; "
                f"well taps (tap cells FIXED): {len(well_taps)}), "
                f"orientations {' '.join(sorted({c.orient for c in comps}))}, area {um(area.width())} x {um(area.height())} um")

    def home(k, region, what):
        """Index of the band of kind k holding the region (all of it); InputError when none."""
        for i, b in enumerate(bands[k]):
            if (region - b).is_empty():
                return i
        bb = region.bbox()
        raise InputError(f"{what} at {rect((bb.left, bb.bottom, bb.right, bb.top))} lies in no single well "
                         f"band (a gap in the wells?)")

    # rows: the DEF's ROW at a component's y (else named by its y)
    row_of = {}
    for r in d.rows:
        row_of.setdefault(r[3], r[0])

    def row(c):
        return row_of.get(c.y, f"y={c.y / d.units:g}")

    row_comps = {}
    for c in comps:
        row_comps.setdefault(row(c), []).append(c)
    rows = sorted(row_comps, key=lambda r: row_comps[r][0].y)

    # placed cells: diffusion and tap contacts by kind and band: [(box, label, row)], [(box, component)]
    diffs = {k: [[] for _ in bands[k]] for k in "np"}
    taps = {k: [[] for _ in bands[k]] for k in "np"}
    for c in comps:
        g, t = geo[c.master], trans[c.name]
        for what, region, wells in (("diff", g["diff"], "pn"), ("contact", g["contact_n"], "p"),
                                    ("contact", g["contact_p"], "n")):
            if region.is_empty():
                continue
            placed = region.transformed(t)
            for k, part in (("p", placed & nwell), ("n", placed - nwell)):
                if k not in wells:
                    continue  # an nsdm tap outside nwell, a psdm tap inside it: no well tap
                for poly in part.each_merged():
                    i = home(k, db.Region(poly), f"component {c.name}: a {what} shape")
                    for bx in boxes(db.Region(poly), f"component {c.name} ({c.master}) {what}"):
                        if what == "diff":
                            label = (f"{RULES[k][1]} of {c.name} ({c.master}, placed "
                                     f"{c.x / d.units:g} {c.y / d.units:g} {c.orient})")
                            diffs[k][i].append((bx, label, row(c)))
                        else:
                            taps[k][i].append((bx, c))

    # well taps only: each row's runs between well taps, as full of logic diffusion as a row can be
    dense = {k: [[] for _ in bands[k]] for k in "np"}
    reach = {}  # kind -> (least diffusion distance from a cell edge, y range of the diffusion, upright)
    for k in "np":
        offs, ys = [], []
        for m in logic_cells:
            g = geo[m]
            cb = g["prBoundary"].bbox()
            part = g["diff"] & g["nwell"] if k == "p" else g["diff"] - g["nwell"]
            for bx in boxes(part, f"cell {m} diff"):
                offs += [bx[0] - cb.left, cb.right - bx[2]]
                ys += [(bx[1] - cb.bottom, bx[3] - cb.bottom, cb.height())]
        if ys:
            reach[k] = (min(offs), min(y[0] for y in ys), max(y[1] for y in ys), ys[0][2])
    narrowest = min(geo[m]["prBoundary"].bbox().width() for m in logic_cells)
    for r in rows:
        cs = row_comps[r]
        flips = {c.orient in ("FS", "S") for c in cs}
        if len(flips) != 1:
            raise InputError(f"row {r}: upright (N, FN) and flipped (FS, S) cells in one row")
        flipped = flips.pop()
        lo, hi = min(box[c.name].left for c in cs), max(box[c.name].right for c in cs)
        bottom = min(box[c.name].bottom for c in cs)
        cuts = sorted((box[c.name].left, box[c.name].right) for c in cs if c.name in well_taps)
        runs, x = [], lo
        for a, b in cuts + [(hi, hi)]:
            if a - x >= narrowest:
                runs.append((x, a))
            x = max(x, b)
        for k, (off, y0, y1, h) in reach.items():
            if flipped:
                y0, y1 = h - y1, h - y0
            for a, b in runs:
                bx = (a + off, bottom + y0, b - off, bottom + y1)
                label = f"{RULES[k][1]} a filled row may hold in the run {um(a)}..{um(b)} um of row {r}"
                i = home(k, db.Region(db.Box(*bx)), label)
                dense[k][i].append((bx, label, r))
    well = {k: [[(b, c) for b, c in band if c.name in well_taps] for band in taps[k]] for k in "np"}

    tol = TOL_UM * per_um

    def worst_of(diff_sets, contact_sets, measure_name):
        """{(kind, row): (distance, point, label, contact (box, component) or None)}."""
        worst = {}
        for k in "np":
            rule, dname, tname = RULES[k]
            if not any(contact_sets[k]):
                check(False, f"{rule} {measure_name}: no {tname} in the block")
            for i, band in enumerate(bands[k]):
                if not diff_sets[k][i]:
                    continue
                if not band.is_box():
                    check(False, f"{rule} {measure_name}: the {'n' if k == 'p' else 'p'}-well band at "
                                 f"{rect((band.bbox().left, band.bbox().bottom, band.bbox().right, band.bbox().top))} "
                                 f"holding {dname} is not a rectangle (a gap through the rows?): straight-line "
                                 f"distances would leave it; not measured")
                    continue
                contacts = [b for b, _ in contact_sets[k][i]]
                for bx, label, r in diff_sets[k][i]:
                    key = (k, r)
                    if not contacts:
                        worst[key] = (math.inf, ((bx[0] + bx[2]) / 2, (bx[1] + bx[3]) / 2), label, None)
                        continue
                    f = farthest(bx, contacts, tol, f"{rule} {measure_name}: {label}")
                    if f is None:
                        raise InputError(f"{rule}: farthest point of {label} not found in {MAX_STEPS} steps")
                    if key not in worst or f[0] > worst[key][0]:
                        worst[key] = (f[0], f[1], label, contact_sets[k][i][f[2]])
        return worst

    def ok(k, w):
        return w[3] is not None and w[0] / per_um <= limit[k]

    def describe(k, w):
        """'<distance> um <=|past <limit> um: <diffusion> at <point> to <contact>' of a worst entry."""
        _, _, tname = RULES[k]
        dist, (x, y), label, tap = w
        what = f"{label} at ({um(x)}, {um(y)}) um"
        if tap is None:
            return f"none: {what} has no {tname} in its well band"
        b, t = tap
        return (f"{dist / per_um:.5f} um {'<=' if ok(k, w) else 'past'} {limit[k]:g} um: {what} to {tname} of "
                f"{t.name} ({t.master}) at {rect(b)}")

    for measure_name, diff_sets, contact_sets in (("placed cells", diffs, taps), ("well taps only", dense, well)):
        worst = worst_of(diff_sets, contact_sets, measure_name)
        for r in rows:
            parts, good = [], True
            for k in "np":
                rule, dname, _ = RULES[k]
                w = worst.get((k, r))
                if w is None:
                    parts.append(f"{rule} no {dname}")
                    continue
                good &= ok(k, w)
                parts.append(f"{rule} worst {describe(k, w)}")
            check(good, f"row {r} (y {row_comps[r][0].y / d.units:g} um), {measure_name}: " + "; ".join(parts))
        for k in "np":
            rule, dname, tname = RULES[k]
            ws = [w for (kk, _), w in worst.items() if kk == k]
            if not ws:
                check(False, f"{rule} block, {measure_name}: no {dname}: nothing measured")
                continue
            w = max(ws, key=lambda w: w[0])
            check(ok(k, w), f"{rule} block, {measure_name}: largest {dname} to {tname} distance: {describe(k, w)}")


if __name__ == "__main__":
    kit.guard("check_taps.py")
    sys.exit(main())
