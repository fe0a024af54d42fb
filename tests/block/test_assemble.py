#!/usr/bin/env python3
"""flow/platform/upduo/assemble.py builds the platform folder from the kit, the template and our views.

Checks on a fresh assembly in a temporary folder:
  - upduo_tech.tlef: one SITE, upduo_site, the very block of views/lef/upduo.tlef (CLASS CORE,
    SYMMETRY Y, SIZE site_width BY height of spec/template.spec); every LAYER / VIA / VIARULE block
    the same text as the kit's nom tlef;
  - upduo.tracks: a copy of views/lef/upduo.tracks;
  - the platform reads the views folder it is given: a stand-in folder whose tlef SITE is 2 sites
    wide gives a merged SITE of that size, and one without the tracks view stops with exit 2
    naming it, having written nothing;
  - template.tcl: every template key with its value;
  - layer_rc.tcl: the nom, min and max sets, met1 r = RPERSQ / WIDTH of that set's tlef;
  - rcx_<set>.rules: byte-identical copies of the kit's calibre (else spef_extractor) rules;
  - the platform sources and the KLayout tech are there.
"""
import filecmp
import os
import re
import shutil
import subprocess
import sys
import tempfile

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.path.insert(0, os.path.join(REPO, "flow", "platform", "upduo"))

sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
from upduo import kit, tables, template  # noqa: E402
import assemble  # noqa: E402


def blocks(text):
    """{('LAYER'|'VIA'|'VIARULE', name): block text} of a LEF."""
    out = {}
    for m in re.finditer(r"^(LAYER|VIA|VIARULE)\s+(\S+).*?^END \2\s*$", text, flags=re.M | re.S):
        out[(m.group(1), m.group(2))] = m.group(0)
    return out


def main():
    fails = []

    def check(ok, what):
        print(f"{'PASS' if ok else 'FAIL'} {what}")
        if not ok:
            fails.append(what)

    _, pdk = kit.require()
    tpl = tables.read_template(os.path.join(REPO, "spec", "template.spec"))
    assemble_py = os.path.join(REPO, "flow", "platform", "upduo", "assemble.py")
    with open(template.TLEF) as f:
        _, view_site, _ = template.site_block(f.read(), template.TLEF)
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "upduo")
        r = subprocess.run([sys.executable, assemble_py, out, "--views", os.path.join(REPO, "views")],
                           capture_output=True, text=True)
        check(r.returncode == 0, f"assemble.py exit {r.returncode} {r.stderr.strip()}")
        if r.returncode:
            return 1
        with open(os.path.join(out, "upduo_tech.tlef")) as f:
            ours = f.read()
        with open(assemble.tlef_path(pdk, "nom")) as f:
            theirs = f.read()
        sites = re.findall(r"^SITE\s+(\S+)(.*?)^END \1", ours, flags=re.M | re.S)
        check([s[0] for s in sites] == ["upduo_site"], f"SITE blocks {[s[0] for s in sites]}")
        if sites:
            check(view_site in ours, "upduo_site is the block of views/lef/upduo.tlef")
            body = " ".join(sites[0][1].split())
            want = f"CLASS CORE ; SYMMETRY Y ; SIZE {tpl['site_width']:.3f} BY {tpl['height']:.3f} ;"
            check(body == want, f"upduo_site: '{body}'")
        check(filecmp.cmp(os.path.join(out, "upduo.tracks"), template.TRACKS, shallow=False),
              "upduo.tracks = views/lef/upduo.tracks")
        b_ours, b_kit = blocks(ours), blocks(theirs)
        check(b_ours == b_kit, f"{len(b_kit)} LAYER/VIA/VIARULE blocks as the kit's "
                               f"(differ: {sorted(k for k in set(b_ours) | set(b_kit) if b_ours.get(k) != b_kit.get(k))})")
        with open(os.path.join(out, "template.tcl")) as f:
            tcl = dict(re.findall(r"^set ::upd\((\w+)\) (\S+)$", f.read(), flags=re.M))
        check({k: float(v) for k, v in tcl.items()} == tpl, f"template.tcl: {len(tcl)} keys as spec/template.spec")
        with open(os.path.join(out, "layer_rc.tcl")) as f:
            rc = f.read()
        for rcset in ("nom", "min", "max"):
            wires, _ = assemble.layer_values(assemble.tlef_path(pdk, rcset))
            m = re.search(rf"^dict set ::upd_layer_rc {rcset} wire met1 \{{(\S+) (\S+)\}}$", rc, flags=re.M)
            check(m is not None and abs(float(m.group(1)) / wires["met1"][0] - 1) < 1e-6,
                  f"layer_rc.tcl {rcset} met1 r {m.group(1) if m else 'missing'} kohm/um")
            check(filecmp.cmp(os.path.join(out, f"rcx_{rcset}.rules"), assemble.rcx_rules(pdk, rcset), shallow=False),
                  f"rcx_{rcset}.rules = {assemble.rcx_rules(pdk, rcset)}")
        for name in assemble.SOURCES + ("upduo.lyt", "upduo.lyp"):
            check(os.path.isfile(os.path.join(out, name)), f"{name} present")

        # stand-in views: the platform takes the SITE from the folder it is given
        views = os.path.join(tmp, "views")
        os.makedirs(os.path.join(views, "lef"))
        shutil.copyfile(template.TRACKS, os.path.join(views, "lef", "upduo.tracks"))
        with open(template.TLEF) as f:
            wide = f.read().replace(f"SIZE {tpl['site_width']:.3f} BY", f"SIZE {2 * tpl['site_width']:.3f} BY")
        with open(os.path.join(views, "lef", "upduo.tlef"), "w") as f:
            f.write(wide)
        out2 = os.path.join(tmp, "standin")
        r = subprocess.run([sys.executable, assemble_py, out2, "--views", views], capture_output=True, text=True)
        check(r.returncode == 0, f"assemble.py --views stand-in: exit {r.returncode} {r.stderr.strip()}")
        if r.returncode == 0:
            with open(os.path.join(out2, "upduo_tech.tlef")) as f:
                merged = f.read()
            check(f"SIZE {2 * tpl['site_width']:.3f} BY {tpl['height']:.3f} ;" in merged,
                  "stand-in views: the merged SITE has the stand-in's size")
        os.remove(os.path.join(views, "lef", "upduo.tracks"))
        out3 = os.path.join(tmp, "notracks")
        r = subprocess.run([sys.executable, assemble_py, out3, "--views", views], capture_output=True, text=True)
        check(r.returncode == 2 and "upduo.tracks" in r.stderr and r.stderr.count("\n") == 1
              and not os.path.exists(out3),
              f"no tracks view: exit {r.returncode}, '{r.stderr.strip()}', nothing written")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
