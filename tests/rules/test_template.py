#!/usr/bin/env python3
"""The template against its definition (tests/rules/check_template.py).

    test_template.py [TestClass.test_name ...]     (no argument: all)

- The pristine repository passes; so do just-inside copies: the template height written 4.080, a
  logic nfet of W exactly 0.36.
- One damaged copy per value of the definition (written to build/run/rules/template/), each of
  which must make the checker exit 1 with a FAIL line naming the damaged value: each template
  number one grid step (0.005 um) or one track off, rail_width 0.30 (issue 5), the rule table's
  areaid.sc datatype, difftap.2 and poly.1a, a logic nfet W 0.355, a pfet L 0.155 and a model
  other than nfet_01v8 / pfet_01v8 in the schematics, the cell LEF's SIZE height, SITE name and VPWR rail width, the tlef's SITE size, the
  tracks view's met1 pitch, and in the GDS a pin label, a rail and areaid.sc each 0.005 um off.
- The checker stops with one error line and exit 2 for PDK=nokit and for a missing GDS.
A template damaged alone fails against the definition whatever views were regenerated from it.
"""
import os
import re
import shutil
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
from upduo import cells, kit, runs, tables  # noqa: E402

REPO = kit.REPO
CHECKER = os.path.join(HERE, "check_template.py")
TEMPLATE = os.path.join(REPO, "spec", "template.spec")
CDL = os.path.join(REPO, "views", "cdl", "upduo.cdl")
LEF = os.path.join(REPO, "views", "lef", "upduo.lef")
TLEF = os.path.join(REPO, "views", "lef", "upduo.tlef")
TRACKS = os.path.join(REPO, "views", "lef", "upduo.tracks")
GDS_DIR = os.path.join(REPO, "build", "gds")
OPTION = {TEMPLATE: "--template", CDL: "--cdl", LEF: "--lef", TLEF: "--tlef", TRACKS: "--tracks"}


def run_checker(*args, **env):
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, CHECKER, *args], env=e, capture_output=True, text=True)


def damaged(src, name, pattern, new):
    """Copy of src in the run folder with the one match of pattern (a regex) replaced by new."""
    with open(src) as f:
        text = f.read()
    changed, n = re.subn(pattern, new, text, count=0, flags=re.M)
    if n != 1:
        raise AssertionError(f"{pattern!r} matched {n} times in {src}")
    path = os.path.join(runs.run_dir("rules", "template"), name)
    with open(path, "w") as f:
        f.write(changed)
    return path


def damaged_gds(name, edit):
    """A GDS folder in the run folder: the cells' GDS, upd_inv_1's edited by edit(layout, cell, layers)."""
    import klayout.db as db
    d = os.path.join(runs.run_dir("rules", "template"), name)
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    for c in cells.names():
        shutil.copyfile(os.path.join(GDS_DIR, c + ".gds"), os.path.join(d, c + ".gds"))
    path = os.path.join(d, "upd_inv_1.gds")
    ly = db.Layout()
    ly.read(path)
    edit(ly, ly.cell("upd_inv_1"), tables.read_rules(kit.rules_path())[0])
    ly.write(path)
    return d


def replace_box(ly, cell, ld, old, new):
    import klayout.db as db
    shapes = cell.shapes(ly.layer(*ld))
    hits = [s for s in shapes.each() if s.is_box() and s.box == db.Box(*old)]
    if len(hits) != 1:
        raise AssertionError(f"{len(hits)} boxes {old} on {ld}")
    shapes.replace(hits[0], db.Box(*new))


class Passes(unittest.TestCase):
    def expect_pass(self, *args):
        r = run_checker(*args)
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        self.assertRegex(r.stdout, r"\n\d+ passed, 0 failed\n$")

    def test_pristine(self):
        self.expect_pass()

    def test_height_written_4_080(self):
        self.expect_pass("--template", damaged(TEMPLATE, "height_4.080.spec", r"^(height\s+)4\.08\b", r"\g<1>4.080"))

    def test_nfet_w_exactly_0_36(self):
        self.expect_pass("--cdl", damaged(CDL, "nfet_w_0.36.cdl", r"(XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=)0\.60", r"\g<1>0.36"))


class DamagedCopyFails(unittest.TestCase):
    def expect_fail(self, src, name, pattern, new, line):
        path = damaged(src, name, pattern, new)
        r = run_checker(OPTION[src], path)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn(line + "\n", r.stdout)
        self.assertRegex(r.stdout, r"\n\d+ passed, [1-9]\d* failed\n$")

    def template(self, key, old, new, want):
        self.expect_fail(TEMPLATE, f"{key}_{new}.spec", rf"^({key}\s+){re.escape(old)}(?=\s)", rf"\g<1>{new}",
                         f"FAIL template {key} {new}: definition {want}")

    def test_template_height(self):
        self.template("height", "4.08", "4.085", "4.08")

    def test_template_tracks(self):
        self.template("tracks", "12", "13", "12")

    def test_template_track_pitch_y(self):
        self.template("track_pitch_y", "0.34", "0.345", "0.34")

    def test_template_track_offset_y(self):
        self.template("track_offset_y", "0.17", "0.175", "0.17")

    def test_template_track_pitch_x(self):
        self.template("track_pitch_x", "0.46", "0.465", "0.46")

    def test_template_track_offset_x(self):
        self.template("track_offset_x", "0.23", "0.235", "0.23")

    def test_template_site_width(self):
        self.template("site_width", "0.46", "0.465", "0.46")

    def test_template_rail_width_0_30(self):
        self.expect_fail(TEMPLATE, "rail_width_0.30.spec", r"^(rail_width\s+)0\.48", r"\g<1>0.30",
                         "FAIL template rail_width 0.3: definition 0.48")

    def rules(self, name, pattern, new, line):
        path = damaged(kit.rules_path(), name, pattern, new)
        r = run_checker("--rules", path)
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn(line + "\n", r.stdout)

    def test_rules_areaid_sc_datatype(self):
        self.rules("areaid.sc_81_5.rules", r"^(layer\s+areaid\.sc\s+81\s+)4\b", r"\g<1>5",
                   "FAIL rules layer areaid.sc 81 5: definition 81 4")

    def test_rules_difftap_2(self):
        self.rules("difftap.2_0.355.rules", r"^(rule\s+difftap\.2\s+)0\.36\b", r"\g<1>0.355",
                   "FAIL rules difftap.2 0.355: definition minimum nfet W 0.36")

    def test_rules_poly_1a(self):
        self.rules("poly.1a_0.155.rules", r"^(rule\s+poly\.1a\s+)0\.15\b", r"\g<1>0.155",
                   "FAIL rules poly.1a 0.155: definition gate L 0.15")

    def test_cdl_nfet_w_0_355(self):
        self.expect_fail(CDL, "nfet_w_0.355.cdl", r"(XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=)0\.60", r"\g<1>0.355",
                         "FAIL cdl upd_inv_1 XMN0 nfet W 0.355: definition W >= 0.36")

    def test_cdl_pfet_l_0_155(self):
        self.expect_fail(CDL, "pfet_l_0.155.cdl", r"(XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=\S+ l=)0\.15", r"\g<1>0.155",
                         "FAIL cdl upd_inv_1 XMP0 pfet L 0.155: definition L 0.15")

    def test_cdl_other_model(self):
        self.expect_fail(CDL, "special_nfet.cdl", r"(?<=XMN0 Y A VGND VNB )sky130_fd_pr__nfet_01v8 w=0\.60", "sky130_fd_pr__special_nfet_01v8 w=0.60",
                         "FAIL cdl upd_inv_1 XMN0: 'XMN0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.60 l=0.15': "
                         "logic cells use only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8")

    def test_lef_size_height(self):
        self.expect_fail(LEF, "size_height.lef", r"(MACRO upd_inv_1\n(?:.*\n)*?  SIZE 1\.380 BY )4\.080",
                         r"\g<1>4.085", "FAIL lef upd_inv_1 SIZE height 4.085: template height 4.08")

    def test_lef_site_name(self):
        self.expect_fail(LEF, "site_name.lef", r"(MACRO upd_inv_1\n(?:.*\n)*?  SITE )upduo_site", r"\g<1>unithd",
                         "FAIL lef upd_inv_1 SITE unithd: upduo_site")

    def test_lef_rail_width(self):
        self.expect_fail(LEF, "rail_width.lef", r"RECT 0\.000 3\.840 1\.380 4\.320", "RECT 0.000 3.850 1.380 4.310",
                         "FAIL lef upd_inv_1 VPWR rail [0 3.85 1.38 4.31]: met1 RECT of template rail_width 0.48 "
                         "centred on y = 4.08, full width")

    def test_tlef_site_size(self):
        self.expect_fail(TLEF, "site_size.tlef", r"SIZE 0\.460 BY 4\.080", "SIZE 0.460 BY 4.085",
                         "FAIL tlef SITE upduo_site SIZE 0.46 BY 4.085: template site_width BY height 0.46 BY 4.08")

    def test_tracks_met1_pitch(self):
        self.expect_fail(TRACKS, "met1_pitch.tracks", r"^met1 Y 0\.17 0\.34$", "met1 Y 0.17 0.345",
                         "FAIL tracks met1 Y 0.17 0.345: definition offset 0.17 pitch 0.34")

    def gds(self, name, edit, line):
        r = run_checker("--gds-dir", damaged_gds(name, edit))
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        self.assertIn(line + "\n", r.stdout)

    def test_gds_pin_label_off_grid(self):
        def edit(ly, cell, layers):
            import klayout.db as db
            shapes = cell.shapes(ly.layer(*layers["li1.label"]))
            hits = [s for s in shapes.each() if s.is_text() and s.text.string == "A"]
            self.assertEqual(len(hits), 1)
            t = hits[0].text
            shapes.replace(hits[0], db.Text(t.string, db.Trans(t.x + 5, t.y)))
            moved.append((t.x + 5, t.y))
        moved = []
        r = run_checker("--gds-dir", damaged_gds("label_off_grid", edit))
        self.assertEqual(r.returncode, 1, r.stdout + r.stderr)
        x, y = moved[0]
        self.assertIn(f"FAIL gds upd_inv_1 li1 pin A label ({x / 1000:g}, {y / 1000:g}): on a track crossing "
                      "x = 0.23 + 0.46 k, y = 0.17 + 0.34 j inside the cell\n", r.stdout)

    def test_gds_rail_width(self):
        def edit(ly, cell, layers):
            replace_box(ly, cell, layers["met1.pin"], (0, 3840, 1380, 4320), (0, 3845, 1380, 4315))
        self.gds("rail_width", edit, "FAIL gds upd_inv_1 VPWR rail [0 3.845 1.38 4.315]: met1 0.48 wide centred "
                 "on y = 4.08 over the cell width")

    def test_gds_areaid_sc_short(self):
        def edit(ly, cell, layers):
            replace_box(ly, cell, layers["areaid.sc"], (0, 0, 1380, 4080), (0, 0, 1380, 4075))
        self.gds("areaid_short", edit, "FAIL gds upd_inv_1 areaid.sc 81/4: covers the prBoundary")


class CheckerStops(unittest.TestCase):
    def test_nokit(self):
        r = run_checker(PDK="nokit")
        self.assertEqual(r.returncode, 2, r.stdout + r.stderr)
        self.assertIn("'nokit'", r.stderr)
        self.assertEqual(r.stdout, "")

    def test_missing_gds(self):
        d = runs.run_dir("rules", "template/no_gds")
        r = run_checker("--gds-dir", d)
        self.assertEqual(r.returncode, 2, r.stdout + r.stderr)
        self.assertEqual(r.stderr.count("\n"), 1, r.stderr)
        self.assertIn("no GDS", r.stderr)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main(verbosity=2)
