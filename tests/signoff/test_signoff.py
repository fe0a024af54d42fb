"""Sign-off tests: each check on a generated top, damaged copies that must be caught, bad input.

Usage: test_signoff.py check KIND TOP RUN_DIR     KIND: drc_magic drc_klayout_mr drc_klayout_lydrc
                                                 lvs function_tt function_ss: the report `make`
                                                 wrote (build/signoff/TOP/<report>) passes
       test_signoff.py CASE TOP RUN_DIR            a damaged-copy case on TOP (see CASES)
       test_signoff.py CASE - RUN_DIR              a case that needs no generated top
Needs `make cells` (build/gds/<top>.gds and .place).  RUN_DIR is emptied first.  A damaged
case passes only when the check fails FOR the damage (its report names it), not for any other
reason.  Prints PASS/FAIL and the report on failure.
"""
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
PY = sys.executable
SO = os.path.join(REPO, "flow", "signoff")
GDS = os.path.join(REPO, "build", "gds")
CDL = os.path.join(REPO, "views", "cdl", "upduo.cdl")
CASES_DIR = os.path.join(REPO, "tests", "cases", "signoff")
GEN = os.path.join(REPO, "build", "cmake", "upduo-gen")


def sh(cmd, env=None):
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(cmd, cwd=REPO, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout


def need(cond, msg):
    if not cond:
        raise AssertionError(msg)


def read(path):
    need(os.path.isfile(path), f"no report {path}")
    with open(path) as f:
        return f.read()


def top_gds(top):
    g = os.path.join(GDS, f"{top}.gds")
    need(os.path.isfile(g), f"no {os.path.relpath(g, REPO)} (run make cells)")
    return g


def schematic(top, run, gds_dir=GDS):
    """The CDL itself for a cell; the CDL plus the arrangement wrapper for a .place top."""
    pl = os.path.join(gds_dir, f"{top}.place")
    if not os.path.isfile(pl):
        return CDL
    out = os.path.join(run, "schematic_in.spice")
    rc, o = sh([PY, os.path.join(SO, "place.py"), "spice", pl, CDL, out])
    need(rc == 0, f"place.py spice {pl}: {o}")
    return out


# ----------------------------------------------------------------------------- the checks
def run_check(kind, top, run, gds=None, place=None):
    """Run one check; return (rc, output, report path)."""
    gds = gds or top_gds(top)
    if kind == "drc_magic":
        rpt = os.path.join(run, "drc_magic.rpt")
        rc, out = sh([os.path.join(SO, "drc_magic.sh"), gds, top, rpt, os.path.join(run, "drc_magic")])
    elif kind in ("drc_klayout_mr", "drc_klayout_lydrc"):
        deck = kind.rsplit("_", 1)[1]
        rpt = os.path.join(run, f"drc_{deck}.rpt")
        rc, out = sh([os.path.join(SO, "drc_klayout.sh"), gds, top, deck, rpt, os.path.join(run, f"drc_{deck}")])
    elif kind == "lvs":
        rpt = os.path.join(run, "lvs.rpt")
        sch = schematic(top, run, os.path.dirname(place) if place else GDS)
        rc, out = sh([os.path.join(SO, "lvs.sh"), gds, top, sch, rpt, os.path.join(run, "lvs")])
    elif kind in ("function_tt", "function_ss"):
        corner = kind.split("_")[1]
        rpt = os.path.join(run, f"{kind}.rpt")
        cmd = [PY, os.path.join(SO, "function.py"), top, corner, "--gds", gds, "--report", rpt,
               "--run", os.path.join(run, kind)]
        if place:
            cmd += ["--place", place]
        rc, out = sh(cmd)
    else:
        raise SystemExit(f"unknown check '{kind}'")
    return rc, out, rpt


# the report `make` writes for each check (flow/signoff/signoff.mk)
MAKE_REPORT = {"drc_magic": "drc_magic.rpt", "drc_klayout_mr": "drc_mr.rpt", "drc_klayout_lydrc": "drc_lydrc.rpt",
               "lvs": "lvs.rpt", "function_tt": "function_tt_025C_1v80.rpt",
               "function_ss": "function_ss_100C_1v60.rpt"}


def check(kind, top, run):
    """The check's report as `make` wrote it passes (flow/signoff/verdict.py decides); the check
    is not run again here."""
    if kind not in MAKE_REPORT:
        raise SystemExit(f"unknown check '{kind}'")
    rpt = os.path.join(REPO, "build", "signoff", top, MAKE_REPORT[kind])
    need(os.path.isfile(rpt), f"no report {os.path.relpath(rpt, REPO)} (`make` writes it)")
    text = read(rpt)
    sys.path.insert(0, SO)
    from verdict import verdict
    v = verdict(rpt)
    need(v == "PASS", f"{kind} on {top}: {os.path.relpath(rpt, REPO)} gives {v}:\n{text}")
    print(text)


# ----------------------------------------------------------------------------- damaged copies
def damaged(kind, top, run, cell=None):
    """Build the damaged copy of TOP in RUN; return its path (place file is the original).
    With CELL the damage goes into that cell's own definition (hierarchy kept)."""
    out = os.path.join(run, f"{top}_{kind}{'_' + cell if cell else ''}.gds")
    # device-level damage goes into the logic cell itself (hierarchy kept); see damage.py
    if cell is None and kind in ("contact", "drain", "narrow") and top.startswith("row_"):
        cell = top[len("row_"):]
    rc, o = sh([PY, os.path.join(HERE, "damage.py"), kind, top_gds(top), top, out] + ([cell] if cell else []))
    need(rc == 0, f"damage.py {kind}: {o}")
    print(o.strip())
    return out


def place_of(top):
    p = os.path.join(GDS, f"{top}.place")
    return p if os.path.isfile(p) else None


def expect_drc_rule(kind, top, run, rule_re):
    gds = damaged("spacing", top, run)
    rc, out, rpt = run_check(kind, top, run, gds=gds)
    text = read(rpt)
    need(rc == 1, f"{kind} passed a damaged copy (rc {rc}):\n{out}\n{text}")
    need(re.search(rule_re, text, re.M), f"{kind} failed, but its report does not name the rule:\n{text}")
    print(text)


def expect_drc_clean_at_rule(kind, top, run):
    """Just inside the limit: the same li1 pair at exactly li.3 passes."""
    gds = damaged("spacing_at_rule", top, run)
    rc, out, rpt = run_check(kind, top, run, gds=gds)
    text = read(rpt)
    need(rc == 0 and text.rstrip().endswith("total: 0"), f"{kind} failed a copy at the rule:\n{out}\n{text}")
    print(text)


def li_spacing_at_rule_passes_magic(top, run):
    expect_drc_clean_at_rule("drc_magic", top, run)


def li_spacing_at_rule_passes_klayout_mr(top, run):
    expect_drc_clean_at_rule("drc_klayout_mr", top, run)


def li_spacing_at_rule_passes_klayout_lydrc(top, run):
    expect_drc_clean_at_rule("drc_klayout_lydrc", top, run)


def li_spacing_caught_by_magic(top, run):
    expect_drc_rule("drc_magic", top, run, r"^\s*[1-9]\d*\s+.*\(li\.3\)")


def li_spacing_caught_by_klayout_mr(top, run):
    expect_drc_rule("drc_klayout_mr", top, run, r"^li\.3: [1-9]")


def li_spacing_caught_by_klayout_lydrc(top, run):
    expect_drc_rule("drc_klayout_lydrc", top, run, r"^li\.3: [1-9]")


# ----------------------------------------------------------------------------- the abutment array
def cells_of_kind(kind):
    """spec/cells.tsv names of one kind (logic, tap, sequential)."""
    sys.path.insert(0, os.path.join(REPO, "scripts"))
    from upduo import cells
    return [c["name"] for c in cells.read() if c["kind"] == kind]


def expect_array_drc(kind, damage, cells, top, run, rule_re=None):
    """Each cell's damaged copy of TOP: with rule_re the DRC kind must fail naming the rule;
    without, it must pass (total: 0)."""
    need(cells, f"no cells to damage for {damage}")
    for cell in cells:
        gds = damaged(damage, top, run, cell)
        sub = os.path.join(run, cell)
        os.makedirs(sub, exist_ok=True)
        rc, out, rpt = run_check(kind, top, sub, gds=gds)
        text = read(rpt)
        if rule_re is None:
            need(rc == 0 and text.rstrip().endswith("total: 0"), f"{kind} failed {damage} in {cell}:\n{out}\n{text}")
        else:
            need(rc == 1, f"{kind} passed {damage} in {cell} (rc {rc}):\n{out}\n{text}")
            for r in ([rule_re] if isinstance(rule_re, str) else rule_re):
                need(re.search(r, text, re.M), f"{kind} failed {damage} in {cell}, but the report lacks /{r}/:\n{text}")
        print(f"{cell}: {kind}: {text.strip().splitlines()[-1]}")


def mirrored_npc_edge_caught_by_klayout_mr(top, run):
    expect_array_drc("drc_klayout_mr", "npc_edge", cells_of_kind("logic"), top, run, r"^npc\.2: [1-9]")


def mirrored_npc_edge_caught_by_klayout_lydrc(top, run):
    expect_array_drc("drc_klayout_lydrc", "npc_edge", cells_of_kind("logic"), top, run, r"^npc\.2: [1-9]")


def mirrored_npc_edge_at_rule_passes_magic(top, run):
    expect_array_drc("drc_magic", "npc_edge_at_rule", cells_of_kind("logic"), top, run)


def mirrored_npc_edge_at_rule_passes_klayout_mr(top, run):
    expect_array_drc("drc_klayout_mr", "npc_edge_at_rule", cells_of_kind("logic"), top, run)


def mirrored_npc_edge_at_rule_passes_klayout_lydrc(top, run):
    expect_array_drc("drc_klayout_lydrc", "npc_edge_at_rule", cells_of_kind("logic"), top, run)


# sky130A_mr.drc numbers implant spacing nsdm.1/psdm.1 and width nsdm.2/psdm.2; sky130A.lydrc
# reports the corner-to-corner touch as width nsdm.1/psdm.1 (tests/rules/check_rules.py).
def tap_implants_reaching_rails_caught_by_klayout_mr(top, run):
    expect_array_drc("drc_klayout_mr", "tap_implants_reach_rails", cells_of_kind("tap"), top, run,
                     [r"^nsdm\.1: [1-9]", r"^psdm\.1: [1-9]"])


def tap_implants_reaching_rails_caught_by_klayout_lydrc(top, run):
    expect_array_drc("drc_klayout_lydrc", "tap_implants_reach_rails", cells_of_kind("tap"), top, run,
                     [r"^nsdm\.1: [1-9]", r"^psdm\.1: [1-9]"])


def expect_lvs_mismatch(gds, top, run, sch=None):
    rpt = os.path.join(run, "lvs.rpt")
    rc, out = sh([os.path.join(SO, "lvs.sh"), gds, top, sch or schematic(top, run), rpt, os.path.join(run, "lvs")])
    text = read(rpt)
    need(rc == 1 and text.rstrip().endswith("result: FAIL"), f"LVS passed a damaged copy:\n{out}\n{text}")
    need(re.search(r"^final: ", text, re.M), f"LVS failed before netgen compared:\n{text}")
    print(text)
    return text


def gate_contact_removed_fails_lvs(top, run):
    text = expect_lvs_mismatch(damaged("contact", top, run), top, run)
    need("final: Circuits match uniquely." not in text or "pin" in text, text)


def drain_cut_fails_lvs(top, run):
    # The cut is inside the logic cell: netgen reports it at the top or, with the hierarchy kept,
    # as the subcell's unmatched nets.
    text = expect_lvs_mismatch(damaged("drain", top, run), top, run)
    need("final: Circuits match uniquely." not in text or re.search(r"^subcell .*: BAD", text, re.M), text)


def drain_cut_fails_function_tt(top, run):
    rc, out, rpt = run_check("function_tt", top, run, gds=damaged("drain", top, run), place=place_of(top))
    text = read(rpt)
    need(rc == 1, f"function passed a damaged copy:\n{out}\n{text}")
    need(re.search(r"^step \d+: .*FAIL", text, re.M), f"function failed, but not on an output value:\n{text}")
    print(text)


def ntap_contacts_removed_fail_function_tt(top, run):
    rc, out, rpt = run_check("function_tt", top, run, gds=damaged("welltie", top, run), place=place_of(top))
    text = read(rpt)
    need(rc == 1, f"function passed a copy without n-tap contacts:\n{out}\n{text}")
    need(re.search(r"^VPB.*FAIL$", text, re.M), f"function failed, but not on the n-well tie:\n{text}")
    print(text)


def schematic_edited(top, run, tag, edit):
    """The LVS schematic of TOP with its first device line (an X line with w=) changed by
    edit(line) -> new text; written to RUN/schematic_<tag>.spice.  Returns (path, old, new)."""
    src = schematic(top, run)
    with open(src) as f:
        text = f.read()
    # the first device of the cell under test (the file also holds the other cells' subckts)
    cell = top[len("row_"):] if top.startswith("row_") else top
    sub = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends", text, re.M | re.I | re.S)
    need(sub, f"no .subckt {cell} in {src}")
    m = re.compile(r"^X\S+ .*\bw=[0-9.]+.*$", re.M | re.I).search(text, sub.start(), sub.end())
    need(m, f"no device with w= in .subckt {cell} of {src}")
    new = edit(m.group(0))
    sch = os.path.join(run, f"schematic_{tag}.spice")
    with open(sch, "w") as f:
        f.write(text[:m.start()] + new + text[m.end():])
    print(f"schematic: {m.group(0)} -> {new}")
    return sch, m.group(0), new


def grow(param, step):
    """edit(): PARAM= of the line made STEP um larger, written exactly (Decimal)."""
    def edit(line):
        m = re.search(rf"\b{param}=([0-9.]+)", line, re.I)
        need(m, f"no {param}= in '{line}'")
        return line[:m.start(1)] + str(Decimal(m.group(1)) + Decimal(step)) + line[m.end(1):]
    return edit


def expect_size_named(text, dim, layout_nm_delta):
    """The report names a DIM (W or L) difference of one grid step, by netgen (property error
    under the tight setup) and by lvs_check's own exact comparison."""
    need(re.search(r"^property errors: [1-9]", text, re.M), f"netgen flagged no property error:\n{text}")
    m = re.search(rf"^problem: device sizes differ in \S+: \S+ {dim} layout (\d+) nm, schematic (\d+) nm", text, re.M)
    need(m and int(m.group(1)) - int(m.group(2)) == layout_nm_delta,
         f"the report does not name a {dim} difference of {layout_nm_delta} nm:\n{text}")


def wrong_width_in_schematic_fails_lvs(top, run):
    """A subcell device one grid step (0.005 um) wider in the schematic: the kit's netgen setup
    (1 % tolerance) passes it; the tight run-time setup flags it as a property error (in a
    hierarchical run netgen still prints 'Circuits match uniquely.') and lvs_check's exact
    comparison names the W."""
    sch, _, _ = schematic_edited(top, run, "wrong_w", grow("w", "0.005"))
    expect_size_named(expect_lvs_mismatch(top_gds(top), top, run, sch), "W", -5)


def length_one_grid_step_longer_in_schematic_fails_lvs(top, run):
    sch, _, _ = schematic_edited(top, run, "long_l", grow("l", "0.005"))
    expect_size_named(expect_lvs_mismatch(top_gds(top), top, run, sch), "L", -5)


def width_one_grid_step_narrower_in_layout_fails_lvs(top, run):
    text = expect_lvs_mismatch(damaged("narrow", top, run), top, run)
    expect_size_named(text, "W", -5)


def parallel_split_in_schematic_fails_lvs(top, run):
    """One device replaced by two in parallel of half its width (same nets): netgen merges them
    and matches; the exact device count must fail, naming the cell and the model."""
    def split(line):
        m = re.search(r"\bw=([0-9.]+)", line, re.I)
        half = str(Decimal(m.group(1)) / 2)
        one = line[:m.start(1)] + half + line[m.end(1):]
        name = one.split()[0]
        return f"{name}a {one[len(name):].lstrip()}\n{name}b {one[len(name):].lstrip()}"
    sch, old, _ = schematic_edited(top, run, "split", split)
    text = expect_lvs_mismatch(top_gds(top), top, run, sch)
    need(re.search(r"^final: Circuits match uniquely\.$", text, re.M) and
         re.search(r"^property errors: none$", text, re.M),
         f"netgen itself did not match the split device, so this case proves nothing:\n{text}")
    cell = top[len("row_"):] if top.startswith("row_") else top
    model = [t for t in old.split() if "=" not in t][-1]
    m = re.search(rf"^problem: device count differs in {re.escape(cell)}: {re.escape(model)}: layout (\d+), schematic (\d+)$",
                  text, re.M)
    need(m and int(m.group(2)) == int(m.group(1)) + 1,
         f"the report does not say the schematic of {cell} has one {model} more than the layout:\n{text}")


def swapped_pin_labels_fail_lvs(top, run):
    import klayout.db as db
    ly = db.Layout()
    ly.read(top_gds(top))
    cell = ly.cell(top)
    texts = [s for li in ly.layer_indexes() if ly.get_info(li).datatype == 5
             for s in cell.shapes(li).each() if s.is_text()]
    names = sorted({s.text_string for s in texts if s.text_string not in ("VPWR", "VGND")})
    need(len(names) >= 2, f"{top} has fewer than two signal labels")
    a, b = names[0], names[1]
    for s in texts:
        if s.text_string in (a, b):
            s.text_string = b if s.text_string == a else a
    out = os.path.join(run, f"{top}_swapped.gds")
    ly.write(out)
    print(f"labels {a} and {b} exchanged")
    text = expect_lvs_mismatch(out, top, run)
    need("pin" in text, text)


# ----------------------------------------------------------------------------- dual-rail swaps
def _swap_words(text, a, b):
    return re.sub(rf"\b({re.escape(a)}|{re.escape(b)})\b", lambda m: b if m.group(1) == a else a, text)


def b_rails_swapped_in_layout_fail_lvs(top, run):
    """B_T and B_F exchanged in the layout alone (every text of the two pins, in the cell and the
    top): the layout's B_T now reaches the false rail's gates; LVS against the unchanged
    schematic must fail."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(top_gds(top))
    n = 0
    for cell in ly.each_cell():
        for li in ly.layer_indexes():
            for s in cell.shapes(li).each():
                if s.is_text() and s.text_string in ("B_T", "B_F"):
                    s.text_string = "B_F" if s.text_string == "B_T" else "B_T"
                    n += 1
    need(n >= 2, f"{top} has no B_T / B_F texts to exchange")
    out = os.path.join(run, f"{top}_b_swapped.gds")
    ly.write(out)
    print(f"{n} texts of B_T and B_F exchanged in the layout")
    expect_lvs_mismatch(out, top, run)


def b_rails_swapped_in_schematic_layout_follows_passes_lvs_fails_function_tt(top, run):
    """B_T and B_F exchanged on the cell's devices in a copy of the schematic (its ports stay):
    the generator reads its devices from that copy, so the layout follows and LVS against the
    copy passes; the function test (expected values from the Verilog model of the true
    function) must fail."""
    cell = top[len("row_"):]
    text = open(CDL).read()
    sub = re.search(rf"^\.SUBCKT {re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.S)
    need(sub, f"no .SUBCKT {cell} in {CDL}")
    body = sub.group(0)
    lines = body.split("\n")
    dev = [k for k, l in enumerate(lines) if l.startswith("X")]
    for k in dev:
        lines[k] = _swap_words(lines[k], "B_T", "B_F")
    need("\n".join(lines) != body, f"no device of {cell} uses B_T or B_F")
    cdl = os.path.join(run, "swapped.cdl")
    with open(cdl, "w") as f:
        f.write(text[:sub.start()] + "\n".join(lines) + text[sub.end():])
    gds, place = os.path.join(run, f"{top}.gds"), os.path.join(run, f"{top}.place")
    rc, out = sh([GEN, "--cdl", cdl, "--row", cell, "--gds", gds, "--magdir", os.path.join(run, "mag"), "--place", place])
    need(rc == 0, f"upduo-gen on the swapped schematic: {out}")
    sch = os.path.join(run, "schematic_swapped.spice")
    rc, o = sh([PY, os.path.join(SO, "place.py"), "spice", place, cdl, sch])
    need(rc == 0, f"place.py spice: {o}")
    rpt = os.path.join(run, "lvs.rpt")
    rc, out = sh([os.path.join(SO, "lvs.sh"), gds, top, sch, rpt, os.path.join(run, "lvs")])
    need(rc == 0 and read(rpt).rstrip().endswith("result: PASS"),
         f"LVS of the layout that follows the swapped schematic did not pass:\n{out}\n{read(rpt)}")
    print("LVS against the swapped schematic: PASS (the layout followed it)")
    rpt = os.path.join(run, "function_tt.rpt")
    rc, out = sh([PY, os.path.join(SO, "function.py"), top, "tt", "--gds", gds, "--place", place, "--cdl", cdl,
                  "--report", rpt, "--run", os.path.join(run, "function_tt")])
    text = read(rpt)
    print(text)
    need(rc == 1 and text.rstrip().endswith("result: FAIL") and re.search(r"^step \d+: .*FAIL", text, re.M),
         f"the function test passed the swapped cell (rc {rc}): {out}")


# ----------------------------------------------------------------------------- no generated top
SCRIPTS_NOKIT = [
    ["flow/signoff/drc_magic.sh", "x.gds", "t", "{run}/r", "{run}"],
    ["flow/signoff/drc_klayout.sh", "x.gds", "t", "mr", "{run}/r", "{run}"],
    ["flow/signoff/lvs.sh", "x.gds", "t", "views/cdl/upduo.cdl", "{run}/r", "{run}"],
    ["flow/signoff/extract.sh", "x.gds", "t", "lvs", "{run}/x.spice", "{run}"],
    [PY, "flow/signoff/function.py", "upd_inv_1", "tt", "--run", "{run}"],
    [PY, "flow/signoff/pincap.py", "upd_inv_1", "tt", "--run", "{run}"],
    [PY, "flow/signoff/pin_cover.py", "x.gds", "t"],
    [PY, "flow/signoff/canonical.py", "x.spice", "{run}/y.spice"],
    [PY, "tests/signoff/damage.py", "spacing", "x.gds", "t", "{run}/x.gds"],
]


def nokit_stops_every_signoff_script(_top, run):
    for cmd in SCRIPTS_NOKIT:
        cmd = [c.format(run=run) for c in cmd]
        rc, out = sh(cmd, env={"PDK": "nokit"})
        need(rc == 2 and "nokit" in out, f"{' '.join(cmd)} with PDK=nokit: rc {rc}: {out}")
    print(f"{len(SCRIPTS_NOKIT)} entry points stop naming 'nokit'")


def unknown_top_is_named(_top, run):
    g = top_gds("row_upd_inv_1")
    for cmd in ([os.path.join(SO, "drc_magic.sh"), g, "upd_nosuch", f"{run}/m.rpt", f"{run}/m"],
                [os.path.join(SO, "drc_klayout.sh"), g, "upd_nosuch", "mr", f"{run}/k.rpt", f"{run}/k"],
                [os.path.join(SO, "drc_klayout.sh"), g, "upd_nosuch", "lydrc", f"{run}/l.rpt", f"{run}/l"],
                [os.path.join(SO, "lvs.sh"), g, "upd_nosuch", CDL, f"{run}/v.rpt", f"{run}/v"],
                [os.path.join(SO, "extract.sh"), g, "upd_nosuch", "lvs", f"{run}/x.spice", f"{run}/x"],
                [PY, os.path.join(SO, "function.py"), "upd_nosuch", "tt", "--run", f"{run}/f"],
                [PY, os.path.join(SO, "pincap.py"), "upd_nosuch", "tt", "--run", f"{run}/p"]):
        rc, out = sh(cmd)
        need(rc != 0 and "upd_nosuch" in out, f"{' '.join(cmd[:2])}: rc {rc}: {out}")
    for cmd in ([os.path.join(SO, "drc_klayout.sh"), g, "row_upd_inv_1", "fast", f"{run}/k.rpt", f"{run}/k"],
                [PY, os.path.join(SO, "function.py"), "row_upd_inv_1", "ff", "--run", f"{run}/f"]):
        rc, out = sh(cmd)
        need(rc == 2 and ("fast" in out or "ff" in out), f"{' '.join(cmd[:2])}: rc {rc}: {out}")
    print("unknown tops, decks and corners are named")


BAD_PLACE = {
    "bad_conn_unknown_instance.place": ":17: conn names unknown instance 'x9'",
    "bad_pin_connected_twice.place": ":17: pin x1.A connected twice",
    "bad_unknown_orientation.place": ":4: unknown orientation 'R90'",
    "bad_unconnected_pin.place": "unconnected pins ['VNB']",
    "bad_unknown_cell.place": "unknown cell 'upd_nand9_1'",
    "bad_port_on_no_pin.place": "port 'Z' is on no instance pin",
    "bad_no_top.place": "no 'top' record",
}


def bad_placement_is_named(_top, run):
    for name, msg in BAD_PLACE.items():
        rc, out = sh([PY, os.path.join(SO, "place.py"), "spice", os.path.join(CASES_DIR, name), CDL,
                      os.path.join(run, "x.spice")])
        need(rc == 2 and name in out and msg in out, f"{name}: rc {rc}: {out}")
    print(f"{len(BAD_PLACE)} malformed placements named with their line")


def wrappers_match_golden(_top, run):
    pl = os.path.join(CASES_DIR, "two_rows.place")
    for kind, golden, cut in (("spice", "two_rows.wrapper.spice.golden", "* Arrangement"),
                              ("verilog", "two_rows.v.golden", "")):
        out = os.path.join(run, f"two_rows.{kind}")
        rc, o = sh([PY, os.path.join(SO, "place.py"), kind, pl, CDL, out])
        need(rc == 0, o)
        got = read(out)
        got = got[got.index(cut):] if cut else got
        want = read(os.path.join(CASES_DIR, golden))
        need(got == want, f"{kind} wrapper differs from {golden}:\n{got}")
    print("SPICE and Verilog wrappers match their golden text")


def lyrdb_items_are_counted(_top, run):
    s = os.path.join(SO, "lyrdb_summary.py")
    rpt = os.path.join(run, "two.rpt")
    rc, out = sh([PY, s, os.path.join(CASES_DIR, "two_items.rdb.xml"), "row_case", "mr", rpt])
    text = read(rpt)
    need(rc == 1 and "li.3: 1\nm1.2: 1\n" in text and text.rstrip().endswith("total: 2"), f"rc {rc}\n{text}")
    rc, out = sh([PY, s, os.path.join(CASES_DIR, "no_items.rdb.xml"), "row_case", "mr", rpt])
    need(rc == 0 and read(rpt).rstrip().endswith("total: 0"), f"rc {rc}: {out}")
    rc, out = sh([PY, s, os.path.join(CASES_DIR, "no_items.rdb.xml"), "other_top", "mr", rpt])
    need(rc == 1 and "other_top" in out, f"wrong top passed: rc {rc}: {out}")
    rc, out = sh([PY, s, os.path.join(run, "missing.lyrdb"), "row_case", "mr", rpt])
    need(rc == 1 and "missing.lyrdb" in out, f"missing database passed: rc {rc}: {out}")
    print("items counted; empty passes; wrong top and missing database fail")


def netgen_setup_copy_changes_only_mosfet_tolerances(_top, run):
    """netgen_setup.py on the kit's file: exactly the MOSFET tolerance lines change.  On run-time
    copies of the kit's file that it must refuse (exit 2, nothing written): a MOSFET tolerance
    line of another form, and a file whose nfet_01v8 is listed nowhere; lvs.sh refuses a kit
    holding such a file before extracting."""
    kit_setup = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "netgen", "sky130A_setup.tcl")
    need(os.path.isfile(kit_setup), f"no kit netgen setup {kit_setup}")
    ns = os.path.join(SO, "netgen_setup.py")
    out = os.path.join(run, "setup.tcl")
    rc, o = sh([PY, ns, kit_setup, out])
    need(rc == 0, o)
    with open(kit_setup) as f:
        a = f.read().splitlines()
    with open(out) as f:
        b = f.read().splitlines()
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    need(len(a) == len(b) and len(changed) == 6, f"{len(changed)} lines changed, want the 6 MOSFET tolerance lines")
    for x, y in changed:
        need(re.fullmatch(r'\s*property "-circuit[12] \$dev" tolerance \{w 0\.0[17]\} \{l 0\.01\}', x) and
             y == re.sub(r"\{w .*", "{w 1e-6} {l 1e-6}", x), f"unexpected change '{x}' -> '{y}'")
    text = "\n".join(a) + "\n"
    bad = {"odd_form": (text.replace('"-circuit2 $dev" tolerance {w 0.01} {l 0.01}',
                                     '"-circuit2 $dev" tolerance {l 0.01} {w 0.01}', 1), "unknown form"),
           "no_nfet": (re.sub(r"(?m)^lappend devices sky130_fd_pr__nfet_01v8$\n", "", text),
                       "no device block lists sky130_fd_pr__nfet_01v8")}
    for name, (body, msg) in bad.items():
        need(body != text, f"{name}: the kit file changed, the case edit no longer applies")
        fake = os.path.join(run, f"pdk_{name}", "sky130A", "libs.tech", "netgen")
        os.makedirs(fake)
        with open(os.path.join(fake, "sky130A_setup.tcl"), "w") as f:
            f.write(body)
        got = os.path.join(run, f"{name}.tcl")
        rc, o = sh([PY, ns, os.path.join(fake, "sky130A_setup.tcl"), got])
        need(rc == 2 and msg in o and not os.path.exists(got), f"{name}: rc {rc}: {o}")
        rpt = os.path.join(run, name, "lvs.rpt")
        rc, o = sh([os.path.join(SO, "lvs.sh"), top_gds("row_upd_inv_1"), "upd_inv_1", CDL, rpt,
                    os.path.join(run, name, "lvs")], env={"PDK_ROOT": os.path.join(run, f"pdk_{name}")})
        need(rc == 2 and msg in o and "refusing" in o and not os.path.exists(rpt) and
             not os.path.exists(os.path.join(run, name, "lvs", "layout.spice")), f"lvs.sh with {name}: rc {rc}: {o}")
    print("6 MOSFET tolerance lines changed; a changed kit file is refused")


def device_sizes_are_read_exactly(_top, run):
    """lvs_check's own device comparison on hand-written netlists: SPICE suffixes, '+' lines
    and m= (tests/cases/signoff/sizes_*.spice)."""
    sys.path.insert(0, SO)
    import lvs_check
    lay = os.path.join(CASES_DIR, "sizes_layout.spice")
    for name, want in (("sizes_same.spice", []),
                       ("sizes_m2.spice", ["device count differs in c: sky130_fd_pr__nfet_01v8: layout 1, schematic 2",
                                           "device sizes differ in c: sky130_fd_pr__nfet_01v8 layout only [W=1200 L=150], "
                                           "schematic only [W=600 L=150, W=600 L=150]"]),
                       ("sizes_l_off.spice", ["device sizes differ in c: sky130_fd_pr__pfet_01v8 L layout 150 nm, "
                                              "schematic 155 nm (W 900 nm)"]),
                       ("sizes_units.spice", ["cannot read device sizes: c: XP0: 0.9u is 0.0009 nm (bare numbers are um), not a whole number of nm"])):
        lines, problems = lvs_check.compare_devices(lay, os.path.join(CASES_DIR, name), "c")
        need(problems == want, f"{name}: problems {problems}, want {want}\n" + "\n".join(lines))
        print(f"{name}: {problems or 'same devices'}")


def _hierarchical_rc_refused(top, run, reason_re):
    """The planted extract_rc_hierarchical.patch extracts TOP's R+C netlist without flattening it
    (the flow before flow/signoff/README.md trap 12): extract.sh must refuse the netlist for the
    reason reason_re and write no output."""
    sys.path.insert(0, os.path.join(REPO, "tests"))
    import planted
    so = planted.copy_tree(run, os.path.join("flow", "signoff"))
    planted.apply(run, os.path.join(CASES_DIR, "extract_rc_hierarchical.patch"))
    out = os.path.join(run, f"{top}.rc.spice")
    rc, o = sh(["bash", os.path.join(so, "extract.sh"), top_gds(top), top, "rc", out, os.path.join(run, "extract")])
    print(o)
    need(rc == 1, f"extract.sh passed a hierarchical R+C netlist of {top} (rc {rc})")
    need(re.search(r"R\+C netlist refused: " + reason_re, o), f"refused, but not for /{reason_re}/")
    need(not os.path.exists(out), f"the refused netlist was written to {out}")


def hierarchical_rc_netlist_is_refused(top, run):
    """A row holding a cell with devices: one .subckt per cell, refused for that."""
    _hierarchical_rc_refused(top, run, r"[2-9]\d* \.subckt blocks, expected one")


def hierarchical_rc_netlist_of_taps_is_refused_for_its_negative_capacitor(top, run):
    """A row of taps alone: the device-free taps vanish (one .subckt), their capacitance with them,
    and the parent's correction against it is left negative between VPWR and VGND."""
    _hierarchical_rc_refused(top, run, r"negative capacitance: C\d+ VPWR VGND -")


CASES = {f.__name__: f for f in (
    hierarchical_rc_netlist_is_refused, hierarchical_rc_netlist_of_taps_is_refused_for_its_negative_capacitor,
    li_spacing_caught_by_magic, li_spacing_caught_by_klayout_mr, li_spacing_caught_by_klayout_lydrc,
    li_spacing_at_rule_passes_magic, li_spacing_at_rule_passes_klayout_mr,
    li_spacing_at_rule_passes_klayout_lydrc, gate_contact_removed_fails_lvs, drain_cut_fails_lvs, drain_cut_fails_function_tt,
    ntap_contacts_removed_fail_function_tt, wrong_width_in_schematic_fails_lvs,
    length_one_grid_step_longer_in_schematic_fails_lvs, width_one_grid_step_narrower_in_layout_fails_lvs,
    parallel_split_in_schematic_fails_lvs, netgen_setup_copy_changes_only_mosfet_tolerances,
    device_sizes_are_read_exactly,
    swapped_pin_labels_fail_lvs, b_rails_swapped_in_layout_fail_lvs,
    b_rails_swapped_in_schematic_layout_follows_passes_lvs_fails_function_tt, mirrored_npc_edge_caught_by_klayout_mr, mirrored_npc_edge_caught_by_klayout_lydrc,
    mirrored_npc_edge_at_rule_passes_magic, mirrored_npc_edge_at_rule_passes_klayout_mr,
    mirrored_npc_edge_at_rule_passes_klayout_lydrc, tap_implants_reaching_rails_caught_by_klayout_mr,
    tap_implants_reaching_rails_caught_by_klayout_lydrc, nokit_stops_every_signoff_script, unknown_top_is_named,
    bad_placement_is_named, wrappers_match_golden, lyrdb_items_are_counted)}


def main(argv):
    if len(argv) == 5 and argv[1] == "check":
        name, fn, args = f"{argv[2]} {argv[3]}", check, (argv[2], argv[3], argv[4])
        run = argv[4]
    elif len(argv) == 4 and argv[1] in CASES:
        name, fn, args = f"{argv[1]} {argv[2]}", CASES[argv[1]], (argv[2], argv[3])
        run = argv[3]
    else:
        sys.stderr.write(__doc__)
        return 2
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        fn(*args)
    except AssertionError as e:
        print(f"FAIL {name}: {e}")
        return 1
    print(f"PASS {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
