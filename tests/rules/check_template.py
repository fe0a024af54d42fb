#!/usr/bin/env python3
"""The template against its definition.

    check_template.py [--template F] [--rules F] [--cells F] [--cdl F] [--gds-dir D]
                      [--lef F] [--tlef F] [--tracks F]

The definition (DEFINITION below) is the library's, from the developers' guide; it is written here
once, as this check's expected values.  Everything else is read from the files:
  - spec/template.spec: height, tracks, track pitches and offsets, site_width, rail_width equal the
    definition, and tracks x track_pitch_y = height; and every key within the bound the template
    readers hold it to (scripts/upduo/tables.py template_problems, one FAIL line per bound broken);
  - tech/<kit>.rules: layer areaid.sc = 81 4, difftap.2 = the minimum nfet W, poly.1a = L;
  - views/cdl/upduo.cdl: in every logic cell (spec/cells.tsv kind logic) only nfet_01v8 / pfet_01v8,
    nfet W >= 0.36 and L = 0.15, pfet L = 0.15;
  - build/gds/<cell>.gds, every cell: prBoundary from the origin, the definition's height, whole
    sites wide; areaid.sc (the definition's 81/4) covers it; the met1 VPWR / VGND pin shapes are the
    rails (definition width, centred on y = height / y = 0, full width); every li1 pin label on a
    track crossing x = 0.23 + 0.46 k, y = 0.17 + 0.34 j inside the cell;
  - views/lef/upduo.lef: every MACRO of spec/cells.tsv, SIZE height = the template's, width whole
    template sites, SITE upduo_site, VPWR / VGND met1 RECTs = the template's rails; and on the SITE
    of views/lef/upduo.tlef (scripts/lef_views.py site_agreement);
  - views/lef/upduo.tlef: one SITE upduo_site, CLASS CORE, SYMMETRY Y, SIZE site_width BY height
    of the template;
  - views/lef/upduo.tracks: li1 / met1 / met2 on the definition's grid and no other layer.
One line per check, "OK   <what> <found>" or "FAIL <what> <found>: <expected>", then
"N passed, M failed".  Exit 1 on a failure, 2 on bad input (unknown kit, missing or malformed file).
"""
import argparse
import os
import sys
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))

import klayout.db as db  # noqa: E402

import lef_views  # noqa: E402
from upduo import cdl, cells, kit, tables, template  # noqa: E402
from upduo.gds import CellGds  # noqa: E402

# The definition, from the developers' guide: "Template: 4.08 um high, 12 tracks of 0.34, site 0.46,
# met1 rails 0.48, pins on li1 on the track grid, areaid.standardc (81/4), its own SITE and tracks;
# nfet_01v8 (W >= 0.36) and pfet_01v8 at L 0.15."  The track grid (issue 5): x = 0.23 + 0.46 k,
# y = 0.17 + 0.34 j.  Micrometres, as decimal text: compared exactly.
DEFINITION = {
    "height": "4.08",
    "tracks": "12",
    "track_pitch_y": "0.34",
    "track_offset_y": "0.17",
    "track_pitch_x": "0.46",
    "track_offset_x": "0.23",
    "site_width": "0.46",
    "rail_width": "0.48",
}
AREAID_SC = (81, 4)
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_W_MIN = Decimal("0.36")
GATE_L = Decimal("0.15")

DEF = {k: Decimal(v) for k, v in DEFINITION.items()}
COL = (DEF["track_offset_x"], DEF["track_pitch_x"])  # vertical tracks: li1, met2 columns
ROW = (DEF["track_offset_y"], DEF["track_pitch_y"])  # horizontal tracks: met1, li1 pin rows
# tracks view rows (layer, X|Y): X gives vertical tracks, Y horizontal; met1 and met2 take their
# other direction on their own grid (as the kit's tracks do)
TRACK_GRID = {("li1", "X"): COL, ("li1", "Y"): ROW, ("met1", "X"): ROW, ("met1", "Y"): ROW,
              ("met2", "X"): COL, ("met2", "Y"): COL}


def dec(v):
    """Decimal of a number read as float from decimal text (the shortest repr gives the text back)."""
    return Decimal(repr(float(v)))


def txt(v):
    return format(v.normalize(), "f") if isinstance(v, Decimal) else str(v)


class Report:
    def __init__(self):
        self.passed = self.failed = 0

    def check(self, ok, what, found, expected):
        if ok:
            self.passed += 1
            print(f"OK   {what} {found}")
        else:
            self.failed += 1
            print(f"FAIL {what} {found}: {expected}")

    def fail(self, what, why):
        self.failed += 1
        print(f"FAIL {what}: {why}")


def whole(x, step):
    return step > 0 and x % step == 0


def check_template(r, t):
    for key, want in DEF.items():
        if key not in t:
            r.fail(f"template {key}", "missing")
            continue
        got = dec(t[key])
        r.check(got == want, f"template {key}", txt(got), f"definition {txt(want)}")
    if all(k in t for k in ("tracks", "track_pitch_y", "height")):
        got = dec(t["tracks"]) * dec(t["track_pitch_y"])
        r.check(got == dec(t["height"]), "template tracks x track_pitch_y", txt(got),
                f"template height {txt(dec(t['height']))}")


def check_bounds(r, t, rules, rules_path):
    """The bounds the template readers hold every key to (tables.template_problems): one FAIL line
    per bound broken, else one OK line."""
    problems = tables.template_problems(t, rules, rules_path)
    for key, msg in problems:
        r.fail(f"template {key} bound", msg)
    if not problems:
        r.check(True, "template bounds", "every key within the rule or definition that binds it", "")


def check_rules(r, path):
    layers, rules = tables.read_rules(path)
    got = layers.get("areaid.sc")
    r.check(got == AREAID_SC, "rules layer areaid.sc", "missing" if got is None else f"{got[0]} {got[1]}",
            f"definition {AREAID_SC[0]} {AREAID_SC[1]}")
    for rid, want, what in (("difftap.2", NFET_W_MIN, "minimum nfet W"), ("poly.1a", GATE_L, "gate L")):
        got = rules.get(rid)
        r.check(got is not None and dec(got) == want, f"rules {rid}", "missing" if got is None else txt(dec(got)),
                f"definition {what} {txt(want)}")


def device_params(line):
    """(name, model, {param: text}) of a CDL device line: the model is its last word without '='."""
    words = line.split()
    params = {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words[1:] if "=" in w}
    plain = [w for w in words[1:] if "=" not in w]
    return words[0], (plain[-1] if plain else None), params


def check_cdl(r, cdl_path, logic):
    schem = cdl.read(cdl_path)
    for cell in logic:
        if cell not in schem:
            r.fail(f"cdl {cell}", f"no .SUBCKT in {cdl_path}")
            continue
        devices = schem[cell]["devices"]
        if not devices:
            r.fail(f"cdl {cell}", "a logic cell without devices")
        for line in devices:
            name, model, p = device_params(line)
            where = f"cdl {cell} {name}"
            if name[0].upper() not in "XM" or model not in (NFET, PFET):
                r.fail(where, f"'{line}': logic cells use only {NFET} and {PFET}")
                continue
            vals = {}
            for key in ("w", "l"):
                try:
                    vals[key] = Decimal(p[key])
                except (KeyError, ArithmeticError):
                    vals[key] = None
            if model == NFET:
                w = vals["w"]
                r.check(w is not None and w >= NFET_W_MIN, f"{where} nfet W", p.get("w", "missing"),
                        f"definition W >= {txt(NFET_W_MIN)}")
            l_ = vals["l"]
            r.check(l_ is not None and l_ == GATE_L, f"{where} {'nfet' if model == NFET else 'pfet'} L",
                    p.get("l", "missing"), f"definition L {txt(GATE_L)}")


def check_gds(r, gds_dir, names, rules_path):
    H, R, S = DEF["height"], DEF["rail_width"], DEF["site_width"]
    for cell in names:
        g = CellGds(os.path.join(gds_dir, cell + ".gds"), cell, rules_path)
        u = Decimal(repr(g.dbu))
        bb = g.region("prBoundary").bbox()
        x0, y0, x1, y1 = (Decimal(v) * u for v in (bb.left, bb.bottom, bb.right, bb.top))
        box = f"[{txt(x0)} {txt(y0)} {txt(x1)} {txt(y1)}]"
        r.check(not bb.empty() and (x0, y0) == (0, 0) and y1 == H, f"gds {cell} prBoundary height", box,
                f"from the origin, definition height {txt(H)}")
        r.check(whole(x1 - x0, S), f"gds {cell} prBoundary width", txt(x1 - x0), f"whole sites of {txt(S)}")
        sc = db.Region(g.cell.begin_shapes_rec(g.layout.layer(*AREAID_SC)))
        r.check(not bb.empty() and (db.Region(bb) - sc).is_empty(), f"gds {cell} areaid.sc",
                f"{AREAID_SC[0]}/{AREAID_SC[1]}", "covers the prBoundary")
        pins = g.pins()
        for net, yc in (("VPWR", H), ("VGND", Decimal(0))):
            want = db.Box(*(int(v / u) for v in (x0, yc - R / 2, x1, yc + R / 2)))
            p = pins.get(net)
            if p is None or p["layer"] != "met1":
                r.fail(f"gds {cell} {net} rail", "no met1 pin")
                continue
            got = db.Region()
            for rect in p["rects"]:
                got.insert(db.Box(*(round(v / g.dbu) for v in rect)))
            got.merge()
            gb = got.bbox()
            found = f"[{' '.join(txt(Decimal(v) * u) for v in (gb.left, gb.bottom, gb.right, gb.top))}]"
            r.check((got ^ db.Region(want)).is_empty(), f"gds {cell} {net} rail", found,
                    f"met1 {txt(R)} wide centred on y = {txt(yc)} over the cell width")
        for s in g.cell.shapes(g.index("li1.label")).each():
            if not s.is_text():
                continue
            t = s.text
            x, y = Decimal(t.x) * u, Decimal(t.y) * u
            ok = (x - COL[0]) % COL[1] == 0 and (y - ROW[0]) % ROW[1] == 0 and x0 < x < x1 and y0 < y < y1
            r.check(ok, f"gds {cell} li1 pin {t.string} label", f"({txt(x)}, {txt(y)})",
                    f"on a track crossing x = {txt(COL[0])} + {txt(COL[1])} k, y = {txt(ROW[0])} + {txt(ROW[1])} j "
                    f"inside the cell")


def lef_box(rect):
    vals = [dec(v) * 1000 for v in rect]
    if any(v != int(v) for v in vals):
        return None
    return db.Box(*(int(v) for v in vals))


def check_lef(r, lef_path, names, t, site):
    with open(lef_path) as f:
        macros = lef_views.parse_lef(f.read())
    H, S, R = dec(t["height"]), dec(t["site_width"]), dec(t["rail_width"])
    for cell in names:
        if cell not in macros:
            r.fail(f"lef {cell}", f"no MACRO in {lef_path}")
    for cell, m in macros.items():
        if m["size"] is None:
            r.fail(f"lef {cell} SIZE", "missing")
        else:
            w, h = (dec(v) for v in m["size"])
            r.check(h == H, f"lef {cell} SIZE height", txt(h), f"template height {txt(H)}")
            r.check(whole(w, S), f"lef {cell} SIZE width", txt(w), f"whole template sites of {txt(S)}")
        r.check(m["site"] == template.SITE, f"lef {cell} SITE", m["site"], template.SITE)
        if m["size"] is None:
            continue
        for net, yc in (("VPWR", H), ("VGND", Decimal(0))):
            want = lef_box((0, yc - R / 2, w, yc + R / 2))
            rects = [lef_box(rc) for layer, rc in m["pins"].get(net, []) if layer == "met1"]
            found = ", ".join(" ".join(txt(dec(v)) for v in rc) for layer, rc in m["pins"].get(net, []))
            got = db.Region()
            for b in rects:
                if b is not None:
                    got.insert(b)
            ok = bool(rects) and all(b is not None for b in rects) and (got.merged() ^ db.Region(want)).is_empty()
            r.check(ok, f"lef {cell} {net} rail", f"[{found or 'no met1 RECT'}]",
                    f"met1 RECT of template rail_width {txt(R)} centred on y = {txt(yc)}, full width")
    if site is not None:
        fails = lef_views.site_agreement(macros, site, lef_path)
        for f_ in fails:
            r.fail("lef on the tlef SITE", f_)
        r.passed += 3 * len(macros) - len(fails)


def check_tlef(r, tlef_path, t):
    with open(tlef_path) as f:
        name, _, props = template.site_block(f.read(), tlef_path)
    r.check(name == template.SITE, "tlef SITE name", name, template.SITE)
    r.check(props["class"] == "CORE", f"tlef SITE {name} CLASS", props["class"], "CORE")
    r.check(props["symmetry"] == "Y", f"tlef SITE {name} SYMMETRY", props["symmetry"], "Y")
    want = (dec(t["site_width"]), dec(t["height"]))
    got = tuple(dec(v) for v in props["size"]) if props["size"] else None
    r.check(got == want, f"tlef SITE {name} SIZE", f"{txt(got[0])} BY {txt(got[1])}" if got else "missing",
            f"template site_width BY height {txt(want[0])} BY {txt(want[1])}")
    return (name, props) if props["size"] else None


def check_tracks(r, path):
    rows = template.read_tracks(path)
    for key, (off, pitch) in TRACK_GRID.items():
        got = rows.get(key)
        found = "missing" if got is None else f"{txt(dec(got[0]))} {txt(dec(got[1]))}"
        r.check(got is not None and (dec(got[0]), dec(got[1])) == (off, pitch), f"tracks {key[0]} {key[1]}",
                found, f"definition offset {txt(off)} pitch {txt(pitch)}")
    for key in sorted(set(rows) - set(TRACK_GRID)):
        r.fail(f"tracks {key[0]} {key[1]}", "a layer the template does not define (met3..met5 are the kit's)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--template", default=template.SPEC)
    ap.add_argument("--rules", help="rule table (default tech/<kit>.rules)")
    ap.add_argument("--cells", default=cells.TSV)
    ap.add_argument("--cdl", default=cdl.CDL)
    ap.add_argument("--gds-dir", default=os.path.join(kit.REPO, "build", "gds"))
    ap.add_argument("--lef", default=os.path.join(kit.REPO, "views", "lef", "upduo.lef"))
    ap.add_argument("--tlef", default=template.TLEF)
    ap.add_argument("--tracks", default=template.TRACKS)
    a = ap.parse_args()
    rules_path = a.rules or kit.rules_path()
    # read every input first: bad input stops before any result line
    # read as records: the definition's checks below report each damaged value by name, and
    # check_bounds reports what the template reader (tables.read_template) would refuse
    t = tables.read_records(a.template)
    lib = cells.read(a.cells)
    _, rules = tables.read_rules(rules_path)
    cdl.read(a.cdl)
    template.read_tracks(a.tracks)
    for path in (a.lef, a.tlef):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no view '{path}' (run make views)")
    for c in lib:
        if not os.path.isfile(os.path.join(a.gds_dir, c["name"] + ".gds")):
            raise FileNotFoundError(f"no GDS '{os.path.join(a.gds_dir, c['name'] + '.gds')}' (run make cells)")
    for key in ("height", "site_width", "rail_width"):
        if key not in t:
            raise ValueError(f"{a.template}: missing key '{key}'")

    r = Report()
    check_template(r, t)
    check_bounds(r, t, rules, rules_path)
    check_rules(r, rules_path)
    check_cdl(r, a.cdl, [c["name"] for c in lib if c["kind"] == "logic"])
    check_gds(r, a.gds_dir, [c["name"] for c in lib], rules_path)
    site = check_tlef(r, a.tlef, t)
    check_lef(r, a.lef, [c["name"] for c in lib], t, site)
    check_tracks(r, a.tracks)
    print(f"{r.passed} passed, {r.failed} failed")
    return 1 if r.failed else 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
