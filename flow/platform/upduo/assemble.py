#!/usr/bin/env python3
"""Assemble the Upduo ORFS platform folder in build/ (never committed).

Usage: assemble.py OUT_DIR [--views DIR]

DIR is the views folder (default $UPDUO_VIEWS, else the views `make` regenerated, build/views/).
OUT_DIR gets:
  - our platform sources from this folder (config.mk, *.tcl);
  - template.tcl: spec/template.spec as Tcl (::upd(key) value), read by the platform scripts;
  - upduo_tech.tlef: the kit's sky130_fd_sc_hd__nom.tlef with its SITE blocks removed and the SITE
    block of DIR/lef/upduo.tlef (our SITE view) put in place of the first; layers and vias unchanged;
  - upduo.tracks: a copy of DIR/lef/upduo.tracks (li1/met1/met2 tracks), read by make_tracks.tcl;
  - layer_rc.tcl: per RC set (nom, min, max) the minimum-width wire R/C and via R of the kit's
    sky130_fd_sc_hd__<set>.tlef, in kohm/um, pF/um, kohm (read by setRC.tcl);
  - rcx_<set>.rules: the kit's OpenRCX rules of each set, calibre-calibrated when the kit has
    them, else spef_extractor (the choice the kit's own libs.tech/openlane/config.tcl makes);
  - upduo.lyt / upduo.lyp: KLayout tech from $FLOW_HOME/platforms/sky130hd, renamed.
Stops with a one-line error naming the kit when PDK is not sky130A or the kit is missing, and
with one naming the file when a view is missing or malformed; nothing is written then.
"""
import argparse
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))

from upduo import kit, products, tables, template  # noqa: E402

SOURCES = ("config.mk", "tapcell.tcl", "pdn.tcl", "make_tracks.tcl", "setRC.tcl", "no_buffers.tcl")
RC_SETS = ("nom", "min", "max")
SITE_RE = re.compile(r"^SITE\s+(\S+)\s*$")


def tlef_path(pdk_dir, rcset):
    return os.path.join(pdk_dir, "libs.ref", "sky130_fd_sc_hd", "techlef",
                        f"sky130_fd_sc_hd__{rcset}.tlef")


def tech_lef(src, site_text, site_src):
    """Kit tech LEF text with every SITE ... END block removed and site_text (from site_src) in place of the first."""
    out, skipping, placed = [], None, False
    with open(src) as f:
        for line in f:
            m = SITE_RE.match(line.strip())
            if skipping is None and m:
                skipping = m.group(1)
                while out and out[-1].lstrip().startswith("#"):
                    out.pop()  # the kit's comment on its site
                if not placed:
                    out.append(site_text)
                    placed = True
                continue
            if skipping is not None:
                if line.strip() == f"END {skipping}":
                    skipping = None
                continue
            out.append(line)
    if not placed:
        raise ValueError(f"{src}: no SITE block found to replace")
    head = (f"# Assembled by flow/platform/upduo/assemble.py from {src}:\n"
            "# layers and vias as the kit has them; the kit's SITE blocks replaced by the SITE of\n"
            f"# {site_src}.\n")
    return head + "".join(out)


def layer_values(src):
    """{routing layer: (r kohm/um, c pF/um)}, {cut layer: r kohm} from a tech LEF."""
    wires, vias = {}, {}
    name, kind, vals = None, None, {}
    with open(src) as f:
        for raw in f:
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            tok = line.replace(";", " ").split()
            if tok[0] == "LAYER" and len(tok) == 2 and name is None:
                name, kind, vals = tok[1], None, {}
            elif name is not None and tok[0] == "END" and len(tok) > 1 and tok[1] == name:
                if kind == "ROUTING":
                    need = ("WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE")
                    miss = [k for k in need if k not in vals]
                    if miss:
                        raise ValueError(f"{src}: layer {name} lacks {', '.join(miss)}")
                    w = vals["WIDTH"]
                    wires[name] = (vals["RPERSQ"] / w / 1e3,
                                   vals["CPERSQDIST"] * w + 2 * vals["EDGECAPACITANCE"])
                elif kind == "CUT" and "RESISTANCE" in vals:
                    vias[name] = vals["RESISTANCE"] / 1e3
                name = None
            elif name is not None:
                if tok[0] == "TYPE":
                    kind = tok[1]
                elif tok[0] == "WIDTH" and len(tok) == 2:
                    vals["WIDTH"] = float(tok[1])
                elif tok[0] == "RESISTANCE" and tok[1] == "RPERSQ":
                    vals["RPERSQ"] = float(tok[2])
                elif tok[0] == "RESISTANCE" and len(tok) == 2:
                    vals["RESISTANCE"] = float(tok[1])
                elif tok[0] == "CAPACITANCE" and tok[1] == "CPERSQDIST":
                    vals["CPERSQDIST"] = float(tok[2])
                elif tok[0] == "EDGECAPACITANCE":
                    vals["EDGECAPACITANCE"] = float(tok[1])
    if not wires:
        raise ValueError(f"{src}: no routing layers with R and C")
    return wires, vias


def rcx_rules(pdk_dir, rcset):
    base = os.path.join(pdk_dir, "libs.tech", "openlane", f"rules.openrcx.sky130A.{rcset}")
    for flavour in ("calibre", "spef_extractor"):
        if os.path.isfile(f"{base}.{flavour}"):
            return f"{base}.{flavour}"
    raise FileNotFoundError(f"kit 'sky130A': no OpenRCX rules {base}.calibre or .spef_extractor")


def read_views(views):
    """(SITE block text, tlef path, tracks path) of the views folder, checked before anything is written."""
    tlef = os.path.join(views, "lef", "upduo.tlef")
    tracks = os.path.join(views, "lef", "upduo.tracks")
    for path in (tlef, tracks):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no view '{path}' (run make)")
    with open(tlef) as f:
        name, block, _ = template.site_block(f.read(), tlef)
    if name != template.SITE:
        raise ValueError(f"{tlef}: SITE {name} is not {template.SITE} (PLACE_SITE of config.mk)")
    rows = template.read_tracks(tracks)
    miss = [f"{l} {d}" for l in template.TRACK_LAYERS for d in "XY" if (l, d) not in rows]
    if miss:
        raise ValueError(f"{tracks}: no tracks for {', '.join(miss)}")
    return block, tlef, tracks


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("out", metavar="OUT_DIR")
    ap.add_argument("--views", default=os.environ.get("UPDUO_VIEWS") or products.FRESH)
    a = ap.parse_args()
    out = a.out
    _, pdk_dir = kit.require()
    flow_home = os.environ.get("FLOW_HOME", "")
    hd = os.path.join(flow_home, "platforms", "sky130hd")
    if not os.path.isfile(os.path.join(hd, "sky130hd.lyt")):
        raise FileNotFoundError(f"no ORFS sky130hd platform under FLOW_HOME='{flow_home}'")
    tpl = tables.read_template(os.path.join(REPO, "spec", "template.spec"))
    for key in ("rail_width", "tap_distance"):  # pdn.tcl, tapcell.tcl
        if key not in tpl:
            raise ValueError(f"spec/template.spec: missing key '{key}'")
    for rcset in RC_SETS:
        if not os.path.isfile(tlef_path(pdk_dir, rcset)):
            raise FileNotFoundError(f"kit 'sky130A': no {tlef_path(pdk_dir, rcset)}")
    site, site_src, tracks = read_views(a.views)

    os.makedirs(out, exist_ok=True)
    for name in SOURCES:
        shutil.copyfile(os.path.join(HERE, name), os.path.join(out, name))

    with open(os.path.join(out, "template.tcl"), "w") as f:
        f.write("# spec/template.spec as Tcl, written by flow/platform/upduo/assemble.py\n")
        for key, val in tpl.items():
            f.write(f"set ::upd({key}) {val:g}\n")

    with open(os.path.join(out, "upduo_tech.tlef"), "w") as f:
        f.write(tech_lef(tlef_path(pdk_dir, "nom"), site, site_src))
    shutil.copyfile(tracks, os.path.join(out, "upduo.tracks"))

    with open(os.path.join(out, "layer_rc.tcl"), "w") as f:
        f.write("# Minimum-width wire R/C and via R per RC set, from the kit's technology LEFs;\n"
                "# written by flow/platform/upduo/assemble.py.  kohm/um, pF/um, kohm.\n"
                "set ::upd_layer_rc [dict create]\n")
        for rcset in RC_SETS:
            src = tlef_path(pdk_dir, rcset)
            wires, vias = layer_values(src)
            f.write(f"# {rcset}: {src}\n")
            for layer, (r, c) in wires.items():
                f.write(f"dict set ::upd_layer_rc {rcset} wire {layer} {{{r:.6e} {c:.6e}}}\n")
            for cut, r in vias.items():
                f.write(f"dict set ::upd_layer_rc {rcset} via {cut} {r:.6e}\n")
        for rcset in RC_SETS:
            shutil.copyfile(rcx_rules(pdk_dir, rcset), os.path.join(out, f"rcx_{rcset}.rules"))

    with open(os.path.join(hd, "sky130hd.lyt")) as f:
        lyt = f.read()
    with open(os.path.join(out, "upduo.lyt"), "w") as f:
        f.write(lyt.replace("sky130hd.lyp", "upduo.lyp"))
    shutil.copyfile(os.path.join(hd, "sky130hd.lyp"), os.path.join(out, "upduo.lyp"))
    return 0


if __name__ == "__main__":
    kit.guard("assemble.py")
    try:
        sys.exit(main())
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"assemble.py: error: {e}\n")
        sys.exit(2)
