#!/usr/bin/env python3
"""Cell LEF generated from the layout, the SITE and tracks views from the template, and their checks.

  lef_views.py write --out OUT CELL...                    LEF of the cells from build/gds/<cell>.gds
                                                         (make: build/views/lef/upduo.lef)
  lef_views.py check [--lef F] [--fresh R] [--gds-dir D] CELL...
                                                         F equals R, the LEF `make` regenerated, and
                                                         every pin rect of F lies on the GDS pin
                                                         shape of that pin, and each signal pin
                                                         lands on a track crossing
  lef_views.py write-tech --tlef T --tracks K            our SITE (technology LEF) and the tracks
                                                         from the template (make: build/views/lef/)
  lef_views.py check-tech [--tlef T] [--tracks K] [--lef F]
                                                         T and K equal the ones `make` wrote from the
                                                         template, and every MACRO of F sits on T's
                                                         SITE (name, height, whole sites wide)
F, T, K default to the committed views (views/lef/); R and the written ones to make's products
(build/views/lef/, scripts/upduo/products.py).  All read spec/template.spec (--template to point
elsewhere).
Pins come from the <layer>.pin shapes and their labels; directions and uses from the *.PININFO
lines of views/cdl/upduo.cdl; OBS is every li1/met1 shape that is not a pin.  Exit 1 on a failed
check, 2 on bad input (unknown cell or kit, missing GDS).
"""
import argparse
import difflib
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from upduo import cdl, cells, kit, products, template  # noqa: E402
from upduo.gds import CellGds  # noqa: E402
from upduo.tables import read_rules  # noqa: E402

GDS_DIR = os.path.join(kit.REPO, "build", "gds")


def fmt(v):
    return f"{v:.3f}"



def region_rects(region, dbu):
    out = []
    for p in region.merged().decompose_trapezoids_to_region().each():
        b = p.bbox()
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


def macro(cell, gds_dir):
    kind = cells.get(cell)["kind"]
    g = CellGds(os.path.join(gds_dir, cell + ".gds"), cell)
    schem = cdl.cell(cell)
    x0, y0, x1, y1 = g.boundary()
    if (x0, y0) != (0, 0):
        raise ValueError(f"{cell}: boundary does not start at the origin")
    pins = g.pins()
    dbu = g.dbu
    lines = [f"MACRO {cell}",
             f"  CLASS {'CORE WELLTAP' if kind == 'tap' else 'CORE'} ;",
             f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {fmt(x1)} BY {fmt(y1)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {template.SITE} ;"]
    box = db.Region(db.Box(0, 0, round(x1 / dbu), round(y1 / dbu)))
    for port in schem["ports"]:
        k = schem["info"][port]
        use = {"P": "POWER", "G": "GROUND"}.get(k, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {cdl.KINDS[k] if k in 'IOB' else 'INOUT'} ;", f"    USE {use} ;"]
        if port in pins:
            layer, rects = pins[port]["layer"], pins[port]["rects"]
            if layer == "met1" and use != "SIGNAL":
                lines.append("    SHAPE ABUTMENT ;")
        elif port == "VPB":
            layer, rects = "nwell", region_rects(g.region("nwell") & box, dbu)
        elif port == "VNB":
            layer, rects = "pwell", region_rects(box - g.region("nwell"), dbu)
        else:
            raise ValueError(f"{cell}: schematic port {port} has no pin in the layout")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT {' '.join(fmt(v) for v in r)} ;" for r in sorted(rects, key=lambda r: (r[1], r[0]))]
        lines += ["    END", f"  END {port}"]
    extra = set(pins) - set(schem["ports"])
    if extra:
        raise ValueError(f"{cell}: layout pins not in the schematic: {', '.join(sorted(extra))}")
    obs = []
    for layer in ("li1", "met1"):
        pin_region = db.Region()
        for p in pins.values():
            if p["layer"] == layer:
                for r in p["rects"]:
                    pin_region.insert(db.Box(*[round(v / dbu) for v in r]))
        rest = g.region(layer) - pin_region
        rs = region_rects(rest, dbu)
        if rs:
            obs += [f"      LAYER {layer} ;"] + [f"        RECT {' '.join(fmt(v) for v in r)} ;" for r in rs]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {cell}")
    return "\n".join(lines) + "\n"


def library(names, gds_dir):
    head = ["# Upduo cell LEF, generated from the layout by scripts/lef_views.py -- do not edit.",
            "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macro(c, gds_dir) for c in names) + "\nEND LIBRARY\n"


def parse_lef(text):
    """{macro: {"size": (w, h), "site": s, "pins": {pin: [(layer, rect)]}}} -- a minimal reader."""
    out, cur, pin, layer = {}, None, None, None
    for raw in text.splitlines():
        f = raw.replace(";", " ").split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "MACRO":
            cur = out.setdefault(f[1], {"size": None, "site": None, "pins": {}})
        elif cur is None:
            continue
        elif f[0] == "SIZE":
            cur["size"] = (float(f[1]), float(f[3]))
        elif f[0] == "SITE":
            cur["site"] = f[1]
        elif f[0] == "PIN":
            pin = f[1]
            cur["pins"][pin] = []
        elif f[0] == "OBS":
            pin = None
        elif f[0] == "LAYER":
            layer = f[1]
        elif f[0] == "RECT" and pin is not None:
            cur["pins"][pin].append((layer, tuple(float(v) for v in f[1:5])))
        elif f[0] == "END" and len(f) > 1 and f[1] == pin:
            pin = None
    return out


def inside(r, rects):
    """Is rectangle r covered by the union of rects?  (Exact, on the 1 nm database grid.)"""
    reg = db.Region()
    for q in rects:
        reg.insert(db.Box(*[round(v * 1000) for v in q]))
    want = db.Region(db.Box(*[round(v * 1000) for v in r]))
    return (want - reg).is_empty()


def check(lef_path, names, gds_dir, fresh_path):
    for c in names:
        cells.get(c)            # an unknown cell is bad input, named (ValueError)
    fails = []
    with open(lef_path) as f:
        committed = f.read()
    if not os.path.isfile(fresh_path):
        raise FileNotFoundError(f"no regenerated LEF '{fresh_path}' (run make)")
    with open(fresh_path) as f:
        fresh = f.read()
    if committed != fresh:
        diff = "".join(list(difflib.unified_diff(committed.splitlines(True), fresh.splitlines(True),
                                                 "committed", "regenerated"))[:40])
        fails.append(f"{lef_path} differs from the regenerated LEF:\n{diff}")
    lef = parse_lef(committed)
    t = template.load()
    for cell in names:
        if cell not in lef:
            fails.append(f"{cell}: no MACRO in {lef_path}")
            continue
        m = lef[cell]
        g = CellGds(os.path.join(gds_dir, cell + ".gds"), cell)
        x0, y0, x1, y1 = g.boundary()
        if m["size"] != (round(x1, 3), round(y1, 3)):
            fails.append(f"{cell}: SIZE {m['size']} is not the layout's {x1} x {y1}")
        if m["site"] != template.SITE:
            fails.append(f"{cell}: SITE {m['site']} is not {template.SITE}")
        gp = g.pins()
        for pin, ports in m["pins"].items():
            for layer, r in ports:
                if layer not in ("li1", "met1"):
                    continue
                if pin not in gp or gp[pin]["layer"] != layer or not inside(r, gp[pin]["rects"]):
                    fails.append(f"{cell}: LEF pin {pin} RECT {r} on {layer} is off the layout's pin shape")
            if pin in gp and gp[pin]["layer"] == "li1":
                land = t["li_rail_width"] / 2
                ok = any(inside((x - land, y - land, x + land, y + land), [r for l_, r in ports if l_ == "li1"])
                         for x, y in template.track_points(t, x1))
                if not ok:
                    fails.append(f"{cell}: signal pin {pin} has no li1 landing on a track crossing")
    for f_ in fails:
        print("FAIL", f_)
    print(f"{len(names) - len({f.split(':')[0] for f in fails})} passed, {len(fails)} failed")
    return 1 if fails else 0


def write_file(path, text):
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def _differs(path, committed, fresh):
    diff = "".join(list(difflib.unified_diff(committed.splitlines(True), fresh.splitlines(True),
                                             "committed", "regenerated"))[:40])
    return f"{path} differs from the one written from the template:\n{diff}"


def site_agreement(macros, site, where):
    """Failures of the MACROs of a parsed LEF against SITE (name, props) of the tech LEF."""
    name, props = site
    fails = []
    sw, sh = (round(v * 1000) for v in props["size"])
    for cell, m in macros.items():
        if m["site"] != name:
            fails.append(f"{cell}: {where} SITE {m['site']} is not the tech LEF's {name}")
        if m["size"] is None:
            fails.append(f"{cell}: {where} has no SIZE")
            continue
        w, h = (round(v * 1000) for v in m["size"])
        if h != sh:
            fails.append(f"{cell}: {where} SIZE height {m['size'][1]:g} is not the SITE height {props['size'][1]:g}")
        if w <= 0 or w % sw:
            fails.append(f"{cell}: {where} SIZE width {m['size'][0]:g} is not a whole number of "
                         f"{props['size'][0]:g} sites")
    return fails


def check_tech(tlef_path, tracks_path, lef_path, fresh_tlef, fresh_tracks):
    fails, checked = [], 0
    for path, fresh_path in ((tlef_path, fresh_tlef), (tracks_path, fresh_tracks)):
        if not os.path.isfile(fresh_path):
            raise FileNotFoundError(f"no view '{fresh_path}' written from the template (run make)")
        with open(fresh_path) as f:
            fresh = f.read()
        with open(path) as f:
            committed = f.read()
        checked += 1
        if committed != fresh:
            fails.append(_differs(path, committed, fresh))
    with open(tlef_path) as f:
        name, _, props = template.site_block(f.read(), tlef_path)
    if props["size"] is None:
        raise ValueError(f"{tlef_path}: SITE {name} has no SIZE")
    with open(lef_path) as f:
        macros = parse_lef(f.read())
    if not macros:
        raise ValueError(f"{lef_path}: no MACRO")
    checked += 3 * len(macros)  # SITE name, height, width per MACRO
    fails += site_agreement(macros, (name, props), lef_path)
    for f_ in fails:
        print("FAIL", f_)
    print(f"{checked - len(fails)} passed, {len(fails)} failed")
    return 1 if fails else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("action", choices=["write", "check", "write-tech", "check-tech"])
    ap.add_argument("--out")
    ap.add_argument("--lef", default=products.lef(products.COMMITTED))
    ap.add_argument("--fresh", default=products.lef())
    ap.add_argument("--tlef", default=template.TLEF)
    ap.add_argument("--tracks", default=template.TRACKS)
    ap.add_argument("--template", default=template.SPEC)
    ap.add_argument("--gds-dir", default=GDS_DIR)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_intermixed_args()
    if a.action == "write-tech":
        t = template.load(a.template)
        tlef, tracks = template.tech_lef(t), template.tracks(t)
        write_file(a.tlef, tlef)
        write_file(a.tracks, tracks)
        return 0
    if a.action == "check-tech":
        return check_tech(a.tlef, a.tracks, a.lef, products.tlef(), products.tracks())
    if not a.cells:
        raise ValueError(f"{a.action}: name the cells")
    if a.action == "write":
        write_file(a.out, library(a.cells, a.gds_dir))
        return 0
    return check(a.lef, a.cells, a.gds_dir, a.fresh)


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
