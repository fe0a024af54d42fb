#!/usr/bin/env python3
"""View and gate tests, one case per call: test_views.py CASE RUN_DIR.  Case names say what they prove."""
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
PY = sys.executable
GEN = os.path.join(REPO, "build", "cmake", "upduo-gen")
CELLS = [l.split()[0] for l in open(os.path.join(REPO, "spec", "cells.tsv")) if l.split() and not l.startswith("#")]
KIT_HD = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


def sh(args, env=None, cwd=REPO):
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(args, cwd=cwd, env=e, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def need(ok, what):
    if not ok:
        raise AssertionError(what)


def lef_matches_layout(run):
    rc, out = sh([PY, "scripts/lef_views.py", "check"] + CELLS)
    need(rc == 0, out)


def _check_lef_with_pin_a(run, name, edit):
    """Write the committed LEF with every RECT of the first cell's pin A replaced by edit(rect)."""
    lef = open(os.path.join(REPO, "views", "lef", "upduo.lef")).read()
    start = lef.index("  PIN A\n")
    end = lef.index("  END A\n", start)
    block = re.sub(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;",
                   lambda m: "RECT " + " ".join(f"{v:.3f}" for v in edit([float(g) for g in m.groups()])) + " ;",
                   lef[start:end])
    need(block != lef[start:end], "no pin A rect in the LEF")
    path = os.path.join(run, name)
    open(path, "w").write(lef[:start] + block + lef[end:])
    return sh([PY, "scripts/lef_views.py", "check", "--lef", path] + CELLS)


def lef_pin_moved_off_shape_is_caught(run):
    rc, out = _check_lef_with_pin_a(run, "moved.lef", lambda r: [r[0] + 0.46, r[1], r[2] + 0.46, r[3]])
    need(rc == 1 and "pin A" in out and "off the layout's pin shape" in out, f"moved pin not caught:\n{out}")


def lef_pin_one_grid_past_shape_is_caught(run):
    # just past the limit: the rect reaches 0.005 um beyond the layout's pin shape (right edge)
    rc, out = _check_lef_with_pin_a(run, "past.lef", lambda r: [r[0], r[1], r[2] + 0.005, r[3]])
    need(rc == 1 and "off the layout's pin shape" in out, f"0.005 um overhang not caught:\n{out}")


def lef_pin_landing_one_grid_short_is_caught(run):
    # just past the landing limit: every rect's left edge at least 0.005 um inside the landing on
    # its nearest vertical track (x = 0.23 + 0.46 k), so no 0.17 um landing remains anywhere
    def short(r):
        xt = 0.23 + 0.46 * round(((r[0] + r[2]) / 2 - 0.23) / 0.46)
        return [max(r[0], round(xt - 0.085 + 0.005, 3)), r[1], r[2], r[3]]
    rc, out = _check_lef_with_pin_a(run, "short.lef", short)
    need(rc == 1 and "no li1 landing" in out, f"short landing not caught:\n{out}")


def lef_pin_shrunk_inside_shape_passes_shape_check(run):
    # just inside: the rect shrunk by 0.005 at the top stays on the shape and keeps its landing
    rc, out = _check_lef_with_pin_a(run, "inside.lef", lambda r: [r[0], r[1], r[2], r[3] - 0.005])
    need("off the layout's pin shape" not in out and "no li1 landing" not in out, out)
    need(rc == 1 and "differs from the regenerated LEF" in out, f"edited LEF should still differ from a fresh one:\n{out}")


TLEF = os.path.join(REPO, "views", "lef", "upduo.tlef")
TRACKS = os.path.join(REPO, "views", "lef", "upduo.tracks")
LEF = os.path.join(REPO, "views", "lef", "upduo.lef")


def _damaged(run, src, name, old, new):
    """Copy of src in the run folder with the one occurrence of old replaced by new."""
    text = open(src).read()
    need(text.count(old) == 1, f"'{old}' occurs {text.count(old)} times in {src}")
    path = os.path.join(run, name)
    open(path, "w").write(text.replace(old, new))
    return path


def tech_views_match_template(run):
    # views/lef/upduo.tlef and upduo.tracks = a fresh write from the template; the LEF's SITE = the tlef's
    rc, out = sh([PY, "scripts/lef_views.py", "check-tech"])
    need(rc == 0 and re.search(r"^\d+ passed, 0 failed$", out, re.M), out)


def tech_lef_site_height_changed_is_caught(run):
    path = _damaged(run, TLEF, "height.tlef", "SIZE 0.460 BY 4.080 ;", "SIZE 0.460 BY 2.720 ;")
    rc, out = sh([PY, "scripts/lef_views.py", "check-tech", "--tlef", path])
    need(rc == 1 and f"{path} differs from the one written from the template" in out
         and "SIZE height 4.08 is not the SITE height 2.72" in out, f"tlef SITE height 2.72 not caught:\n{out}")


def tech_lef_site_width_changed_is_caught(run):
    # the LEF's 1.38 um inverter is 3 sites of 0.46, not a whole number of 0.465 sites
    path = _damaged(run, TLEF, "width.tlef", "SIZE 0.460 BY", "SIZE 0.465 BY")
    rc, out = sh([PY, "scripts/lef_views.py", "check-tech", "--tlef", path])
    need(rc == 1 and "differs from the one written" in out and "is not a whole number of 0.465 sites" in out,
         f"tlef SITE width 0.465 not caught:\n{out}")


def tracks_met1_pitch_changed_is_caught(run):
    path = _damaged(run, TRACKS, "met1.tracks", "met1 Y 0.17 0.34", "met1 Y 0.17 0.345")
    rc, out = sh([PY, "scripts/lef_views.py", "check-tech", "--tracks", path])
    need(rc == 1 and f"{path} differs from the one written from the template" in out
         and "+met1 Y 0.17 0.34" in out, f"met1 pitch 0.345 not caught:\n{out}")


def lef_site_other_than_tlef_is_caught(run):
    path = _damaged(run, LEF, "site.lef", "  SITE upduo_site ;\n  PIN A\n", "  SITE unithd ;\n  PIN A\n")
    rc, out = sh([PY, "scripts/lef_views.py", "check-tech", "--lef", path])
    need(rc == 1 and "SITE unithd is not the tech LEF's upduo_site" in out, f"LEF SITE unithd not caught:\n{out}")


def cells_list_matches_generators(run):
    rc, out = sh([GEN, "--list"])
    need(rc == 0, out)
    gen = sorted(l.split()[0] for l in out.splitlines() if l.strip())
    need(gen == sorted(CELLS), f"spec/cells.tsv {sorted(CELLS)} != generators {gen}")


ORIENTATIONS = ("R0", "R90", "R180", "R270", "M0", "M45", "M90", "M135")


def not_kit_cells_differ(run):
    import klayout.db as db
    args = [f"build/gds/{c}.gds:{c}" for c in CELLS]
    rc, out = sh([PY, "scripts/not_kit.py"] + args)
    need(rc == 0, out)
    # a kit cell turned by 90 degrees is as wide as the kit row is high: it fits (and is compared)
    # only in a cell at least that wide
    kit = db.Layout()
    kit.read(KIT_HD)
    kit_row = min(db.Region(c.begin_shapes_rec(kit.find_layer(81, 4))).bbox().height() for c in kit.each_cell())
    for c in CELLS:
        m = re.search(rf"^PASS {c}: differs from the kit in all (\d+) comparisons \(kit cells x orientations x offsets: (.*)\)$",
                      out, re.M)
        need(m is not None and int(m.group(1)) > 0, f"no PASS line with comparisons for {c}:\n{out}")
        per = dict((o, int(n)) for o, n in (x.split() for x in m.group(2).split(", ")))
        need(list(per) == list(ORIENTATIONS) and sum(per.values()) == int(m.group(1)), f"{c}: orientations {per}")
        ly = db.Layout()
        ly.read(os.path.join(REPO, "build", "gds", f"{c}.gds"))
        width = db.Region(ly.cell(c).begin_shapes_rec(ly.find_layer(81, 4))).bbox().width()
        for o in ORIENTATIONS:
            turned = o in ("R90", "R270", "M45", "M135")
            need(per[o] > 0 or (turned and width < kit_row), f"{c}: no comparison in {o} ({per})")


def _kit_inv_as_ours(run, file, trans=None, pad=(0, 0), edit=None):
    """Write the kit's inv_1 renamed upd_inv_1 into run/file and return 'path:upd_inv_1'.

    trans: a klayout.db.Trans applied to the whole cell (outline included); pad: (left, right) in
    dbu by which the outline 81/4 is redrawn wider than the kit's; edit(cell, layout): a last change."""
    import klayout.db as db
    src = db.Layout()
    src.read(KIT_HD)
    out = db.Layout()
    out.dbu = src.dbu
    c = out.create_cell("upd_inv_1")
    c.copy_tree(src.cell("sky130_fd_sc_hd__inv_1"))
    if trans is not None:
        c.transform(trans)
    if pad != (0, 0):
        bl = out.find_layer(81, 4)
        box = db.Region(c.shapes(bl)).bbox()
        c.shapes(bl).clear()
        c.shapes(bl).insert(db.Box(box.left - pad[0], box.bottom, box.right + pad[1], box.top))
    if edit is not None:
        edit(c, out)
    path = os.path.join(run, file)
    out.write(path)
    return f"{path}:upd_inv_1"


def _must_catch_inv(spec, what):
    rc, txt = sh([PY, "scripts/not_kit.py", spec])
    need(rc == 1 and "FAIL upd_inv_1: equals kit cell" in txt and "sky130_fd_sc_hd__inv_1" in txt, f"{what} escaped:\n{txt}")
    return txt


def not_kit_catches_renamed_kit_cell(run):
    _must_catch_inv(_kit_inv_as_ours(run, "renamed.gds"), "the renamed kit inv_1")


def not_kit_catches_kit_cell_in_every_orientation(run):
    import klayout.db as db
    escaped = []
    for o in ORIENTATIONS[1:]:
        spec = _kit_inv_as_ours(run, f"inv_1_{o}.gds", trans=getattr(db.Trans, o))
        rc, txt = sh([PY, "scripts/not_kit.py", spec])
        # the gate must name the kit inv_1 taken in the same orientation (inv_1 has no symmetry)
        if not (rc == 1 and f"sky130_fd_sc_hd__inv_1 ({o} at x=0.000)" in txt):
            escaped.append(f"{o}: rc {rc}: {txt.strip()}")
    need(not escaped, "kit inv_1 escaped in orientation(s):\n" + "\n".join(escaped))


def not_kit_catches_kit_cell_at_site_offset(run):
    from upduo import template
    site = round(template.load()["site_width"] * 1000)
    for k in (1, 2):
        # k sites of empty outline on the left, one on the right: the match is at x = k sites only
        txt = _must_catch_inv(_kit_inv_as_ours(run, f"inv_1_at_{k}_sites.gds", pad=(k * site, site)),
                              f"the kit inv_1 {k} site(s) in")
        need(f"sky130_fd_sc_hd__inv_1 (R0 at x={k * site / 1000:.3f})" in txt, f"offset of {k} site(s) not named:\n{txt}")


def not_kit_catches_kit_cell_aligned_right(run):
    # 0.1 um (not a site) of outline on the left: only the right-edge alignment reaches the kit cell
    txt = _must_catch_inv(_kit_inv_as_ours(run, "inv_1_right.gds", pad=(100, 0)), "the kit inv_1 at the right edge")
    need("sky130_fd_sc_hd__inv_1 (R0 at x=0.100)" in txt, f"right-aligned offset not named:\n{txt}")


def not_kit_never_counts_an_empty_kit_cell_as_equal(run):
    # a kit cell with nothing on diff, poly and met1 would equal any empty window: it is not compared
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    outline = ly.layer(81, 4)
    ly.create_cell("blank_1").shapes(outline).insert(db.Box(0, 0, 460, 2720))
    kit_path = os.path.join(run, "blank_kit.gds")
    ly.write(kit_path)
    ours = db.Layout()
    ours.dbu = 0.001
    ours.create_cell("upd_blank").shapes(ours.layer(81, 4)).insert(db.Box(0, 0, 920, 4080))
    path = os.path.join(run, "blank.gds")
    ours.write(path)
    rc, txt = sh([PY, "scripts/not_kit.py", "--kit-gds", kit_path, f"{path}:upd_blank"])
    need(rc == 0 and "PASS upd_blank: differs from the kit in all 0 comparisons" in txt
         and "1 kit cell(s) with nothing on diff, poly and met1 inside the outline not compared" in txt, txt)


def not_kit_passes_kit_cell_with_one_shape_changed(run):
    import klayout.db as db

    def move_one_diff(c, ly):
        shapes = c.shapes(ly.find_layer(65, 20))
        first = next(shapes.each())
        need(first.is_box(), "kit inv_1's first diff shape is not a box")
        shapes.replace(first, first.box.moved(5, 0))  # one grid step

    rc, txt = sh([PY, "scripts/not_kit.py", _kit_inv_as_ours(run, "inv_1_diff_moved.gds", edit=move_one_diff)])
    need(rc == 0 and re.search(r"^PASS upd_inv_1: differs from the kit in all [1-9]\d* comparisons", txt, re.M),
         f"one diff shape moved by 0.005 um should differ from every kit cell:\n{txt}")


def mag_matches_gds(run):
    rc, out = sh(["bash", "tests/views/mag_roundtrip.sh", run] + CELLS)
    need(rc == 0, out)


def verilog_matches_liberty_and_function(run):
    rc, out = sh([PY, "scripts/verilog_views.py", "check"])
    need(rc == 0, out)


def verilog_halved_delay_is_caught(run):
    v = open(os.path.join(REPO, "views", "verilog", "upduo.v")).read()
    m = re.search(r"=> Y\) = \(([\d.]+), ", v)
    need(m is not None, "no specify path to Y")
    bad = v[:m.start(1)] + f"{float(m.group(1)) / 2:.3f}" + v[m.end(1):]
    path = os.path.join(run, "halved.v")
    open(path, "w").write(bad)
    rc, out = sh([PY, "scripts/verilog_views.py", "check", "--verilog", path])
    need(rc == 1 and "differs" in out, f"halved delay not caught:\n{out}")


def verilog_wrong_function_is_caught(run):
    v = open(os.path.join(REPO, "views", "verilog", "upduo.v")).read()
    need("assign Y_f = (~A);" in v, "inverter model not found")
    path = os.path.join(run, "buffer.v")
    open(path, "w").write(v.replace("assign Y_f = (~A);", "assign Y_f = (A);"))
    rc, out = sh([PY, "scripts/verilog_views.py", "check", "--verilog", path])
    need(rc == 1 and "Liberty function" in out, f"wrong function not caught:\n{out}")


def nokit_stops_every_script(run):
    for args in (["scripts/lef_views.py", "check"] + CELLS, ["scripts/lef_views.py", "check-tech"],
                 ["scripts/not_kit.py", "build/gds/upd_inv_1.gds:upd_inv_1"],
                 ["scripts/verilog_views.py", "check"]):
        rc, out = sh([PY] + args, env={"PDK": "nokit"})
        need(rc == 2 and "nokit" in out, f"{args[0]} with PDK=nokit: rc {rc}: {out}")
    rc, out = sh(["make", "-n", "cells"], env={"PDK": "nokit"})
    need(rc != 0 and "unknown kit 'nokit'" in out, f"make with PDK=nokit: {out}")
    rc, out = sh(["bash", "flow/signoff/extract.sh", "build/gds/upd_inv_1.gds", "upd_inv_1", "lvs",
                  os.path.join(run, "x.spice"), run], env={"PDK": "nokit"})
    need(rc == 2 and "nokit" in out, f"extract.sh with PDK=nokit: {out}")


def unknown_cell_is_named(run):
    rc, out = sh([PY, "scripts/lef_views.py", "check", "upd_nand9"])
    need(rc == 2 and "upd_nand9" in out, out)


def release_refuses_with_unmet_rows(run):
    # a copy of the repository's Makefile inputs is not needed: point make at a scratch unmet list
    tree = os.path.join(run, "tree")
    shutil.rmtree(tree, ignore_errors=True)
    os.makedirs(os.path.join(tree, "spec"))
    shutil.copy(os.path.join(REPO, "Makefile"), tree)
    shutil.copy(os.path.join(REPO, "spec", "cells.tsv"), os.path.join(tree, "spec"))
    with open(os.path.join(tree, "spec", "unmet.tsv"), "w") as f:
        f.write("figure\tlimit\tmeasured\twhere\nFO4 fall tt\t< 60 ps\t63 ps\tbuild/report/fo4.tsv\n")
    rc, out = sh(["make", "release"], cwd=tree)
    need(rc != 0 and "release refused" in out and "FO4 fall tt" in out, out)


CASES = {f.__name__: f for f in (lef_matches_layout, lef_pin_moved_off_shape_is_caught, lef_pin_one_grid_past_shape_is_caught,
                                 lef_pin_landing_one_grid_short_is_caught, lef_pin_shrunk_inside_shape_passes_shape_check,
                                 tech_views_match_template, tech_lef_site_height_changed_is_caught,
                                 tech_lef_site_width_changed_is_caught, tracks_met1_pitch_changed_is_caught,
                                 lef_site_other_than_tlef_is_caught, cells_list_matches_generators,
                                 not_kit_cells_differ, not_kit_catches_renamed_kit_cell, not_kit_catches_kit_cell_in_every_orientation,
                                 not_kit_catches_kit_cell_at_site_offset, not_kit_catches_kit_cell_aligned_right,
                                 not_kit_never_counts_an_empty_kit_cell_as_equal, not_kit_passes_kit_cell_with_one_shape_changed,
                                 mag_matches_gds,
                                 verilog_matches_liberty_and_function, verilog_halved_delay_is_caught,
                                 verilog_wrong_function_is_caught, nokit_stops_every_script, unknown_cell_is_named, release_refuses_with_unmet_rows)}

if __name__ == "__main__":
    case, run = sys.argv[1], sys.argv[2]
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        CASES[case](run)
    except AssertionError as e:
        print(f"FAIL {case}: {e}\n0 passed, 1 failed")
        sys.exit(1)
    print(f"PASS {case}\n1 passed, 0 failed")
