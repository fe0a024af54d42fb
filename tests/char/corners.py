#!/usr/bin/env python3
"""Corner truth: the corner NAME is the spec (scripts/upduo/corner.py parses it); every table row
and every Liberty label must agree with it, exactly, as numbers (25 = 25.0, 1.8 = 1.800).

usage:
  corners.py parser                       unit cases of scripts/upduo/corner.py
  corners.py kit                          the parser and the label checks on the kit itself: its
                                          model sections, and every libs.ref/sky130_fd_sc_hd/lib
                                          file (name vs header; nom_process 1.0 at every corner)
  corners.py table [CORNERS.tsv]          every row (section temp_C vdd_V process) = its name's
  corners.py views                        views/lib/upduo__<corner>.lib exists for each row of
                                          flow/char/corners.tsv and for no other corner
  corners.py lib CORNER LIB               LIB's file name, library name, default_operating_conditions,
                                          operating_conditions (name, temperature, voltage, process),
                                          nom_*, voltage_map against CORNER
  corners.py damaged KIND CORNER LIB RUN_DIR [FIGURES.json]
      a copy of LIB (label_*, lib_*) or of flow/char/corners.tsv (row_*) in RUN_DIR with one
      field changed: the undamaged source must pass, the copy must fail and every failure must
      name the field (and, given the independent bench's FIGURES, its check() too); the
      just-inside kinds (inside_*) write the same numbers differently and must pass.

Label fields (the names the messages use): LABELS below.  The process figure is
corner.PROCESS (1.0, the kit's at every corner).  Exit 0 pass, 1 a failed check, 2 bad input.
"""
import math
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, REPO)
from scripts.upduo import corner as cn  # noqa: E402
from scripts.upduo import kit  # noqa: E402

import libparse as lp  # noqa: E402

CORNERS_TSV = os.path.join(REPO, "flow", "char", "corners.tsv")
LIB_DIR = os.path.join(REPO, "views", "lib")
PREFIX = "upduo"
LABELS = ("file name", "library name", "default_operating_conditions", "operating_conditions name",
          "operating_conditions temperature", "operating_conditions voltage",
          "operating_conditions process", "nom_process", "nom_temperature", "nom_voltage",
          "voltage_map VPWR", "voltage_map VPB", "voltage_map VGND", "voltage_map VNB")
ROW_FIELDS = ("name", "section", "temp_C", "vdd_V", "process")


# ------------------------------------------------------------------ the checks

def _num(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def lib_labels(g, corner, prefix=None):
    """[(ok, field, message)] for the labels of Liberty group g against the corner name.

    prefix: the library name must be PREFIX__<corner>; None: any <prefix>__<corner>."""
    section, temp, vdd = cn.parse(corner)
    out = []

    def same(field, got, want):
        ok = got == want if isinstance(want, str) else (_num(got) is not None and _num(got) == want)
        out.append((ok, field, f"{field}: {got!r} vs the name's {want:g}" if not isinstance(want, str)
                    else f"{field}: {got!r} vs the name's {want!r}"))

    want_lib = f"{prefix}__{corner}" if prefix else None
    name = g.name()
    if want_lib:
        same("library name", name, want_lib)
    else:
        ok = name.endswith(f"__{corner}") and len(name) > len(corner) + 2
        out.append((ok, "library name", f"library name: {name!r} vs the name's <library>__{corner}"))
    same("default_operating_conditions", g.attrs.get("default_operating_conditions"), corner)
    ocs = g.find("operating_conditions")
    if len(ocs) != 1:
        out.append((False, "operating_conditions name",
                    f"operating_conditions name: {len(ocs)} operating_conditions groups "
                    f"({', '.join(o.name() for o in ocs)}), want one named {corner!r}"))
    else:
        oc = ocs[0]
        same("operating_conditions name", oc.name(), corner)
        same("operating_conditions temperature", oc.attrs.get("temperature"), temp)
        same("operating_conditions voltage", oc.attrs.get("voltage"), vdd)
        same("operating_conditions process", oc.attrs.get("process"), cn.PROCESS)
    same("nom_process", g.attrs.get("nom_process"), cn.PROCESS)
    same("nom_temperature", g.attrs.get("nom_temperature"), temp)
    same("nom_voltage", g.attrs.get("nom_voltage"), vdd)
    vmap = {}
    for args in g.complex.get("voltage_map", []):
        vmap.setdefault(args[0], []).append(args[1] if len(args) > 1 else None)
    for rail, want in (("VPWR", vdd), ("VPB", vdd), ("VGND", 0.0), ("VNB", 0.0)):
        got = vmap.get(rail, [])
        if len(got) != 1:
            out.append((False, f"voltage_map {rail}",
                        f"voltage_map {rail}: {len(got)} entries, want one of {want:g}"))
        else:
            same(f"voltage_map {rail}", got[0], want)
    return out


def lib_file_checks(path, corner, prefix=PREFIX):
    """Labels of a Liberty file (its file name included) against the corner name."""
    want = f"{prefix}__{corner}.lib"
    res = [(os.path.basename(path) == want, "file name",
            f"file name: {os.path.basename(path)!r} vs the name's {want!r}")]
    return res + lib_labels(lp.parse(path), corner, prefix)


def _charlib():
    """flow/char/charlib.py: the reader of the corners table (one reader per format)."""
    sys.path.insert(0, os.path.join(REPO, "flow", "char"))
    import charlib
    return charlib


def row_checks(path):
    """[(ok, field, message)] for every row of a corners table against its name."""
    charlib = _charlib()
    res = []
    try:
        rows = charlib.read_corners(path)
    except (ValueError, FileNotFoundError) as e:
        return [(False, "row", f"{e}")]
    if not rows:
        res.append((False, "row", f"{path}: no corner rows"))
    for name, c in rows.items():
        try:
            section, temp, vdd = cn.parse(name)
        except ValueError as e:
            res.append((False, "name", f"{name}: name: {e}"))
            continue
        for field, got, want in (("section", c.section, section), ("temp_C", c.temp, temp),
                                 ("vdd_V", c.vdd, vdd), ("process", c.process, cn.PROCESS)):
            res.append((got == want, field, f"{name}: {field} {got!r} vs the name's {want!r}"))
    return res


def report(res, what):
    bad = [m for ok, _, m in res if not ok]
    for ok, _, m in res:
        print(("PASS " if ok else "FAIL ") + m)
    print(f"{what}: {len(res)} checks, {len(bad)} failed")
    return 1 if bad or not res else 0


# ------------------------------------------------------------------ parser unit cases

GOOD = [("tt_025C_1v80", ("tt", 25, 1.80)), ("ss_100C_1v60", ("ss", 100, 1.60)),
        ("ss_n40C_1v60", ("ss", -40, 1.60)), ("ff_n40C_1v95", ("ff", -40, 1.95)),
        ("ff_000C_1v95", ("ff", 0, 1.95)), ("tt_005C_1v80", ("tt", 5, 1.80)),
        ("ss_n05C_1v28", ("ss", -5, 1.28)), ("tt_mm_025C_1v80", ("tt_mm", 25, 1.80)),
        ("sf_100C_1v08", ("sf", 100, 1.08)), ("hl_025C_3v30", ("hl", 25, 3.30))]
BAD = ["tt_25C_1v80",          # leading zero missing (the kit writes 025)
       "tt_0025C_1v80",        # four digits
       "ss_n040C_1v60",        # negative in three digits (the kit writes n40)
       "ss_-40C_1v60",         # minus sign (the kit writes n)
       "ss_n00C_1v60",         # -0
       "tt_025C_1v8",          # one fraction digit (the kit writes 1v80)
       "tt_025C_01v80", "tt_025C_1.80", "tt_025c_1v80", "TT_025C_1v80", "tt_025C_1V80",
       "tt_025_1v80", "tt025C_1v80", "xx_025C_1v80", "ttt_025C_1v80", "_025C_1v80",
       "tt_025C_1v80_ccsnoise", "tt_025C_1v80 ", "", "upduo__tt_025C_1v80"]


def parser_cases():
    bad = n = 0
    for name, want in GOOD:
        try:
            got = cn.parse(name)
            ok = got == want and type(got[1]) is int and cn.name_of(*got) == name
            msg = f"parse({name!r}) = {got}, name_of back = {cn.name_of(*got)!r}"
        except ValueError as e:
            ok, msg = False, f"parse({name!r}) raised {e}"
        bad += not ok
        n += 1
        print(("PASS " if ok else "FAIL ") + msg + ("" if ok else f" (want {want})"))
    for name in BAD:
        try:
            ok, msg = False, f"parse({name!r}) = {cn.parse(name)}, want ValueError"
        except ValueError as e:
            ok, msg = f"'{name}'" in str(e), f"parse({name!r}) raised: {e}"
        bad += not ok
        n += 1
        print(("PASS " if ok else "FAIL ") + msg)
    # numbers as numbers: the parse equals the numbers as the files write them
    for text, want in (("25", 25), ("25.0", 25), ("25.000000000", 25), ("-40.000000000", -40)):
        ok = float(text) == want
        bad += not ok
        n += 1
        print(("PASS " if ok else "FAIL ") + f"{text!r} == {want} as numbers")
    v = cn.parse("tt_025C_1v80")[2]
    for text in ("1.8", "1.80", "1.8000000000"):
        ok = float(text) == v
        bad += not ok
        n += 1
        print(("PASS " if ok else "FAIL ") + f"{text!r} == the name's supply {v!r}")
    for args in ((("tt", 25.5, 1.8)), ("tt", 25, 1.805), ("xx", 25, 1.8)):
        try:
            ok, msg = False, f"name_of{args} = {cn.name_of(*args)!r}, want ValueError"
        except ValueError as e:
            ok, msg = True, f"name_of{args} raised: {e}"
        bad += not ok
        n += 1
        print(("PASS " if ok else "FAIL ") + msg)
    print(f"parser: {n} cases, {bad} failed")
    return 1 if bad else 0


# ------------------------------------------------------------------ the kit's own files

def lib_header(path):
    """The library group of a (large) Liberty file, read up to its first cell group."""
    with open(path) as f:
        text = f.read(400000)
    m = re.search(r"\n\s*cell\s*\(", text)
    if not m:
        raise ValueError(f"{path}: no cell group in its first 400000 characters")
    return lp.parse_text(text[:m.start()] + "\n}\n", path)


def kit_checks():
    _, pdk = kit.require()
    res = []
    models = os.path.join(pdk, "libs.tech", "combined", "sky130.lib.spice")
    with open(models) as f:
        secs = tuple(m.group(1) for m in re.finditer(r"^\.lib\s+(\S+)\s*$", f.read(), re.M))
    res.append((secs == cn.SECTIONS, "sections",
                f"model sections of {os.path.relpath(models, pdk)}: {' '.join(secs)} "
                f"{'==' if secs == cn.SECTIONS else '!='} corner.SECTIONS"))
    libdir = os.path.join(pdk, "libs.ref", "sky130_fd_sc_hd", "lib")
    files = sorted(f for f in os.listdir(libdir) if f.endswith(".lib"))
    if not files:
        res.append((False, "files", f"no Liberty files in {libdir}"))
    for f in files:
        stem = f[len("sky130_fd_sc_hd__"):-len(".lib")]
        corner = stem[:-len("_ccsnoise")] if stem.endswith("_ccsnoise") else stem
        try:
            cn.parse(corner)
        except ValueError as e:
            res.append((False, "name", f"{f}: {e}"))
            continue
        for ok, field, msg in lib_labels(lib_header(os.path.join(libdir, f)), corner,
                                         "sky130_fd_sc_hd"):
            res.append((ok, field, f"{f} {msg}"))
    return res


def views_checks():
    charlib = _charlib()
    rows = set(charlib.read_corners(CORNERS_TSV))
    libs = {f[len(PREFIX) + 2:-4] for f in os.listdir(LIB_DIR)
            if f.startswith(PREFIX + "__") and f.endswith(".lib")}
    res = [(c in libs, "file name", f"corner {c} (corners.tsv) has views/lib/{PREFIX}__{c}.lib")
           for c in sorted(rows)]
    res += [(c in rows, "file name", f"views/lib/{PREFIX}__{c}.lib has a corners.tsv row")
            for c in sorted(libs)]
    return res


# ------------------------------------------------------------------ damaged copies

def other_temp(t):
    return 100 if t < 62.5 else 25       # the far end of the corners' range


def next_up(v):
    """v plus one unit of its 7th significant digit (the writer's precision), as text."""
    return f"{v + 10 ** (math.floor(math.log10(abs(v) or 1)) - 6):.7g}"


def set_label(text, field, value):
    """The text with one label field set to value (a string written as is)."""
    pats = {"library name": r'library \("([^"]*)"\)',
            "default_operating_conditions": r'default_operating_conditions : "([^"]*)";',
            "operating_conditions name": r'operating_conditions \("([^"]*)"\)',
            "operating_conditions temperature": r"operating_conditions \([^)]*\) \{[^}]*?"
                                                r"temperature : ([^;]*);",
            "operating_conditions voltage": r"operating_conditions \([^)]*\) \{[^}]*?voltage : ([^;]*);",
            "operating_conditions process": r"operating_conditions \([^)]*\) \{[^}]*?process : ([^;]*);",
            "nom_process": r"\bnom_process : ([^;]*);",
            "nom_temperature": r"\bnom_temperature : ([^;]*);",
            "nom_voltage": r"\bnom_voltage : ([^;]*);",
            "voltage_map VPWR": r'voltage_map \("VPWR", ([^)]*)\)'}
    m = re.search(pats[field], text)
    if not m:
        raise ValueError(f"no {field} in the Liberty text")
    return text[:m.start(1)] + value + text[m.end(1):]


def label_kinds(corner):
    """KIND -> (field, {label field: new text}) for the Liberty damages and just-inside cases."""
    section, temp, vdd = cn.parse(corner)
    wrong = cn.name_of(section, other_temp(temp), vdd)
    k = {"label_library_name": ("library name", {"library name": f"{PREFIX}__{wrong}"}),
         "label_default_operating_conditions": ("default_operating_conditions",
                                                {"default_operating_conditions": wrong}),
         "label_operating_conditions_name": ("operating_conditions name",
                                             {"operating_conditions name": wrong}),
         "label_operating_conditions_temperature": (
             "operating_conditions temperature",
             {"operating_conditions temperature": f"{other_temp(temp)}"}),
         "label_operating_conditions_voltage": ("operating_conditions voltage",
                                                {"operating_conditions voltage": f"{vdd + 0.2:g}"}),
         "label_operating_conditions_process": ("operating_conditions process",
                                                {"operating_conditions process": "1.1"}),
         "label_nom_process": ("nom_process", {"nom_process": "1.1"}),
         "label_nom_temperature": ("nom_temperature", {"nom_temperature": f"{other_temp(temp)}"}),
         "label_nom_voltage": ("nom_voltage", {"nom_voltage": f"{vdd + 0.2:g}"}),
         "label_voltage_map_VPWR": ("voltage_map VPWR", {"voltage_map VPWR": f"{vdd + 0.2:g}"}),
         # just past the exact comparison: a change in the 7th significant digit
         "label_nom_temperature_just_past": ("nom_temperature",
                                             {"nom_temperature": next_up(temp)}),
         "label_nom_voltage_just_past": ("nom_voltage", {"nom_voltage": next_up(vdd)}),
         # just inside: the same numbers written otherwise
         "inside_numbers_written_otherwise": (None, {
             "nom_temperature": f"{temp:.1f}", "nom_voltage": f"{vdd:.3f}", "nom_process": "1.0",
             "operating_conditions temperature": f"{temp:.9f}",
             "operating_conditions voltage": f"{vdd:.10f}",
             "operating_conditions process": "1.000000", "voltage_map VPWR": f"{vdd:.2f}"})}
    return k, wrong


def row_kinds(corner):
    section, temp, vdd = cn.parse(corner)
    other_sec = "ff" if section != "ff" else "ss"
    return {"row_temp_C": ("temp_C", {"temp_C": f"{temp + 2}"}),
            "row_vdd_V": ("vdd_V", {"vdd_V": f"{vdd + 0.05:.2f}"}),
            "row_section": ("section", {"section": other_sec}),
            "row_process": ("process", {"process": "1.1"}),
            "row_name_malformed": ("name", {"name": corner.replace("C_", "_", 1)}),
            "inside_row_numbers_written_otherwise": (None, {
                "temp_C": f"{temp:.1f}", "vdd_V": f"{vdd:.3f}", "process": "1"})}


def damage_table(text, corner, edits):
    out, hit = [], False
    for line in text.splitlines(keepends=True):
        f = line.split("#", 1)[0].split()
        if f and f[0] == corner:
            hit = True
            row = dict(zip(ROW_FIELDS, f))
            row.update(edits)
            line = "  ".join(row[k] for k in ROW_FIELDS) + "\n"
        out.append(line)
    if not hit:
        raise ValueError(f"corner {corner} has no row in {CORNERS_TSV}")
    return "".join(out)


def damaged(kind, corner, lib, run, figs=None):
    cn.parse(corner)
    os.makedirs(run, exist_ok=True)
    fails = []
    labels, wrong = label_kinds(corner)
    rows = row_kinds(corner)
    if kind.startswith("row_") or kind == "inside_row_numbers_written_otherwise":
        if kind not in rows:
            raise ValueError(f"unknown damage '{kind}'")
        field, edits = rows[kind]
        src = os.path.join(run, "corners_control.tsv")
        shutil.copyfile(CORNERS_TSV, src)
        path = os.path.join(run, f"corners_{kind}.tsv")
        with open(path, "w") as f:
            f.write(damage_table(open(CORNERS_TSV).read(), corner, edits))
        control, res = row_checks(src), row_checks(path)
    else:
        if kind == "lib_file_name":
            field = "file name"
            path = os.path.join(run, kind, f"{PREFIX}__{wrong}.lib")
            text = open(lib).read()
        elif kind in labels:
            field, edits = labels[kind]
            text = open(lib).read()
            for k, v in edits.items():
                text = set_label(text, k, v)
            path = os.path.join(run, kind, f"{PREFIX}__{corner}.lib")
        else:
            raise ValueError(f"unknown damage '{kind}' (one of lib_file_name, "
                             f"{', '.join(labels)}, {', '.join(rows)})")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
        control, res = lib_file_checks(lib, corner), lib_file_checks(path, corner)
    print(f"damage {kind}: {path}")
    bad0 = [m for ok, _, m in control if not ok]
    if bad0:
        fails.append(f"control: the undamaged source does not pass ({bad0[:2]})")
    got = [(fl, m) for ok, fl, m in res if not ok]
    print(f"corner truth: {len(got)} failure(s)")
    for _, m in got:
        print("   ", m)
    if field is None:
        if got:
            fails.append("the same numbers written otherwise must pass")
    elif not got:
        fails.append(f"corner truth did not reject the damage '{kind}'")
    elif any(fl != field for fl, _ in got):
        fails.append(f"corner truth failed for other fields than {field!r}")
    if figs and not kind.startswith("row_") and kind != "lib_file_name":
        import json
        import independent
        fig = json.load(open(figs))
        base = [m for ok, m in independent.check(lib, fig) if not ok]
        ib = [m for ok, m in independent.check(path, fig) if not ok]
        print(f"independent bench: {len(ib)} failure(s)")
        for m in ib[:6]:
            print("   ", m)
        if base:
            fails.append(f"control: the independent bench rejects the undamaged file ({base[:2]})")
        if field is None and ib:
            fails.append("independent bench: the same numbers written otherwise must pass")
        if field is not None and (not ib or any(not m.startswith(field + ":") for m in ib)):
            fails.append(f"independent bench did not reject '{kind}' by {field!r} alone")
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED", f"{kind} at {corner}")
    return 1 if fails else 0


# ------------------------------------------------------------------ main

def main(argv):
    if not argv:
        sys.stderr.write(__doc__)
        return 2
    mode, rest = argv[0], argv[1:]
    if mode == "parser" and not rest:
        return parser_cases()
    if mode == "kit" and not rest:
        return report(kit_checks(), "kit Liberty files and model sections")
    if mode == "table" and len(rest) <= 1:
        return report(row_checks(rest[0] if rest else CORNERS_TSV), "corners table")
    if mode == "views" and not rest:
        return report(views_checks(), "views/lib against corners.tsv")
    if mode == "lib" and len(rest) == 2:
        cn.parse(rest[0])
        return report(lib_file_checks(rest[1], rest[0]), f"{os.path.basename(rest[1])}")
    if mode == "damaged" and len(rest) in (4, 5):
        return damaged(*rest)
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    kit.guard("corners.py")
    try:
        sys.exit(main(sys.argv[1:]))
    except (kit.KitError, ValueError, OSError) as e:
        sys.stderr.write(f"error: {e}\n")
        sys.exit(2)
