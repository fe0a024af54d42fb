#!/usr/bin/env python3
"""Check every entry of tech/<kit>.rules against the kit's own tech files.

    check_rules.py [--rules FILE] [--show KIT_ID]

Kit files (under $PDK_ROOT/sky130A/libs.tech):
  magic/sky130A.tech          cifinput `calma NAME L D`, cifoutput `layer NAME` + `calma L D`,
                              cifoutput gdsii `gridlimit`, and the drc section (rule line value in
                              units of lambda/scalefactor, id in the message's last "(...)")
  klayout/drc/sky130A_mr.drc  layer variables and `.output("ID", "... : 0.17um")` + check argument
  klayout/drc/sky130A.lydrc   the same (XML text, entities decoded)
  klayout/tech/sky130A.lyp    <name>kit.purpose - L/D</name> <source>L/D@1</source>
  klayout/tech/sky130A.map    LEF/DEF map rows: name purposes L D

Every table entry needs an explicit mapping below.  For each kit file the mapping names the kit's
id(s) for the rule; every statement of those ids in that file must be classified: `use` (the
context the table means; its value must equal the table's) or `other` (another context, with the
reason).  A statement matching neither is a failure, so a kit statement is never skipped silently
and no "any value matches" is possible.  One line per entry; exit 1 on any failure, 2 on bad input.
"""
import argparse
import html
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
from upduo import kit, tables  # noqa: E402

FILES = {
    "magic": "magic/sky130A.tech",
    "mr": "klayout/drc/sky130A_mr.drc",
    "lydrc": "klayout/drc/sky130A.lydrc",
    "lyp": "klayout/tech/sky130A.lyp",
    "map": "klayout/tech/sky130A.map",
}

# ---------------------------------------------------------------------------------------------
# Layer names: ours -> kit names per kit source.
#   cifin/cifout: Magic sky130A.tech CIF layer names; mr/lydrc: layer variables of the decks;
#   lyp: KLayout layer-property names; map: (name, purposes) row of sky130A.map.
# sky130A.lydrc reads li1/met1 through datatype ranges ("67/0-4,6-43,45-*"), so it names no single
# GDS pair for them and is not used for those.
LAYERS = {
    "nwell":       {"cifin": "NWELL", "cifout": "NWELL", "mr": "nwell", "lydrc": "nwell",
                    "lyp": "nwell.drawing"},
    "nwell.label": {"cifin": "WELLTXT", "cifout": "WELLTXT", "lyp": "nwell.label",
                    "map": ("NAME", "nwell/LABEL,nwell/LEFPIN")},
    "nwell.pin":   {"cifin": "WELLPIN", "cifout": "WELLPIN", "lyp": "nwell.pin",
                    "map": ("nwell", "LEFPIN")},
    "sub.label":   {"cifin": "SUBTXT", "cifout": "SUBTXT", "lyp": "pwell.label"},
    "sub.pin":     {"cifin": "SUBPIN", "cifout": "SUBPIN", "lyp": "pwell.pin",
                    "map": ("pwell", "LEFPIN")},
    "diff":        {"cifin": "DIFF", "cifout": "DIFF", "mr": "diff", "lydrc": "diff",
                    "lyp": "diff.drawing"},
    "tap":         {"cifin": "TAP", "cifout": "TAP", "mr": "tap", "lydrc": "tap",
                    "lyp": "tap.drawing"},
    "poly":        {"cifin": "POLY", "cifout": "POLY", "mr": "poly", "lydrc": "poly",
                    "lyp": "poly.drawing"},
    "licon1":      {"cifin": "CONT", "cifout": "CONT", "mr": "licon", "lydrc": "licon",
                    "lyp": "licon1.drawing"},
    "npc":         {"cifin": "NPC", "cifout": "NPC", "mr": "npc", "lydrc": "npc",
                    "lyp": "npc.drawing"},
    "li1":         {"cifin": "LI", "cifout": "LI", "mr": "li", "lyp": "li1.drawing",
                    "map": ("li1", "NET,SPNET,VIA")},
    "li1.pin":     {"cifin": "LIPIN", "cifout": "LIPIN", "lyp": "li1.pin",
                    "map": ("li1", "LEFPIN,PIN")},
    "li1.label":   {"cifin": "LITXT", "cifout": "LITXT", "lyp": "li1.label",
                    "map": ("NAME", "li1/LABEL,li1/LEFPIN")},
    "mcon":        {"cifin": "MCON", "cifout": "MCON", "mr": "mcon", "lydrc": "mcon",
                    "lyp": "mcon.drawing", "map": ("mcon", "VIA,LEFPIN,PIN")},
    "met1":        {"cifin": "MET1", "cifout": "MET1", "mr": "m1", "lyp": "met1.drawing",
                    "map": ("met1", "LEFPIN,NET,SPNET,PIN,VIA")},
    "met1.pin":    {"cifin": "MET1PIN", "cifout": "MET1PIN", "lyp": "met1.pin",
                    "map": ("met1", "LEFPIN,PIN")},
    "met1.label":  {"cifin": "MET1TXT", "cifout": "MET1TXT", "lyp": "met1.label",
                    "map": ("NAME", "met1/LABEL,met1/LEFPIN")},
    "nsdm":        {"cifin": "NSDM", "cifout": "NSDM", "mr": "nsdm", "lydrc": "nsdm",
                    "lyp": "nsdm.drawing"},
    "psdm":        {"cifin": "PSDM", "cifout": "PSDM", "mr": "psdm", "lydrc": "psdm",
                    "lyp": "psdm.drawing"},
    "areaid.sc":   {"cifin": "STDCELL", "cifout": "STDCELL", "mr": "areaid_sc",
                    "lydrc": "areaid_sc", "lyp": "areaid.standardc"},
    "prBoundary":  {"cifin": "BOUND", "cifout": "BOUND", "lyp": "prBoundary.boundary",
                    "map": ("DIEAREA", "ALL")},
}


# ---------------------------------------------------------------------------------------------
# Rules: ours -> per kit file, the kit id(s), which statements are ours (`use`, a regex on the
# statement text: rule line + message) and which are other contexts (`other`: regex -> reason).
# Magic writes diff/tap.N, mcon.N, met1.N where KLayout writes difftap.N, ct.N, m1.N.
class Src:
    """use=None: the file states these ids only in other contexts (all must be in `other`)."""

    def __init__(self, src, ids, use=r".", other=None, implied=None):
        self.src = src
        self.ids = (ids,) if isinstance(ids, str) else tuple(ids)
        self.use = use
        self.other = other or {}
        self.implied = implied  # (regex the statement must match, value it then states)


def M(ids, use=r".", other=None, **kw):
    return Src("magic", ids, use, other, **kw)


def R(ids, use=r".", other=None, **kw):
    return Src("mr", ids, use, other, **kw)


def L(ids, use=r".", other=None, **kw):
    return Src("lydrc", ids, use, other, **kw)


MV = "MV (5V) device context"
SRAM = "SRAM/core (areaid.ce) context"
OUTSIDE_SC = "outside areaid.standardc (table holds the std-cell value)"
NOVALUE = "presence/shape check that states no value"

RULES = {
    "grid": [M("gridlimit"), R("x.1b"), L("x.1b")],
    "nwell.1": [M("nwell.1"), R("nwell.1"), L("nwell.1")],
    "nwell.2a": [M("nwell.2a"), R("nwell.2a"), L("nwell.2a")],
    "difftap.1": [
        M("diff/tap.1", use=r"^width \*ndiff,", other={r"MV Tap width": MV}),
        R(("difftap.1", "difftap.1_a", "difftap.1_b", "difftap.1_c"), use=r"in periphery",
          other={r"across areaid:ce": "crossing the areaid.ce (core) edge"}),
        L("difftap.1")],
    "difftap.2": [
        M("diff/tap.2", use=r"Transistor in standard cell width",
          other={r"^edge4way \*poly allfetsstd ": OUTSIDE_SC, r"in SRAM core": SRAM}),
        R("difftap.2", use=None, other={r"inside areadid:ce": "diff width inside areaid.ce "
                                          "(core), not the gate-width rule"}),
        L("difftap.2", use=r"gate inside areaid\.sc", other={r"exempt areaid\.sc": OUTSIDE_SC})],
    "difftap.3": [
        M("diff/tap.3", use=r"^spacing (alldifflv,var,varhvt,corenvar,|allnfets allpactivenonfet |"
                            r"allpfets allnactivenonfet )",
          other={r"^spacing (alldifflv,var,varhvt alldiffmv|alldiffmv )": MV}),
        R("difftap.3"), L("difftap.3")],
    "difftap.8": [M("diff/tap.8"), L("difftap.8")],
    "difftap.9": [M("diff/tap.9", use=r"^spacing \*ndiff,", other={r"^spacing \*mvndiff": MV}),
                  L("difftap.9")],
    "difftap.10": [M("diff/tap.10"), L("difftap.10")],
    "difftap.11": [M("diff/tap.11", use=r"^spacing \*psd ", other={r"^spacing \*mvpsd": MV}),
                   L("difftap.11")],
    "poly.1a": [M("poly.1a"), R("poly.1a"), L("poly.1a")],
    "poly.2": [M("poly.2", use=r"^spacing allpoly,",
                 other={r"precision resistors": "precision poly resistors"}),
               R("poly.2"), L("poly.2")],
    "poly.4": [M("poly.4"), L("poly.4")],
    "poly.7": [M("poly.7", use=r"^overhang \*[np]diff,",
                 other={r"^overhang \*mv[np]diff,": MV}),
               L("poly.7")],
    "poly.8": [M("poly.8", use=r"overhang of transistor", other={r"SRAM core": SRAM}),
               L("poly.8")],
    "licon.1": [
        M("licon.1", use=r"^width (ndc|nsc|pdc|psc|ndic|pdic|pc)/li ",
          other={r"^width mv": MV}),
        # sky130A_mr.drc numbers the licon width check licon.3; its licon.1 is the shape check.
        R(("licon.1", "licon.3"), use=r"min\. licon width", other={r"should be rectangle": NOVALUE}),
        L("licon.1")],
    "licon.2": [M("licon.2"), R("licon.2"), L("licon.2")],
    "licon.5a": [
        M("licon.5a", use=r"^surround (ndc|pdc|ndic|pdic)/a ", other={r"^surround mv": MV}),
        # sky130A.lydrc writes the diffusion enclosure of licon as licon.5.
        L("licon.5", use=r"min\. diff enclosure of licon")],
    "licon.5c": [M("licon.5c", use=r"^surround (ndc|pdc|ndic|pdic)/a ",
                   other={r"^surround mv": MV})],
    "licon.7": [M("licon.7", use=r"^surround (nsc|psc)/a ", other={r"^surround mv": MV}),
                L("licon.7")],
    "licon.8": [M("licon.8"), L("licon.8")],
    "licon.8a": [M("licon.8a"), L("licon.8a")],
    # The kit states this spacing only as the sum licon.9 + psdm.5a (sky130A.lydrc: not coded).
    "licon.9": [M("licon.9 + psdm.5a")],
    "licon.11": [
        M("licon.11", use=r"to standard cell gate",
          other={r"^spacing ndc,pdc nfet,": OUTSIDE_SC, r"SRAM gate": SRAM,
                 r"SONOS gate": "SONOS gate", r"^spacing mvndc": MV}),
        L(("licon.11", "licon.11a", "licon.11c"), use=r"inside areaid\.sc",
          other={r"gate\.not\(areaid_sc\)": OUTSIDE_SC, r"for specific cells": "listed s8fs cells"})],
    "licon.14": [M("licon.14"), L("licon.14")],
    # sky130A_mr.drc numbers the diffusion-licon to npc spacing licon.4.
    "licon.13": [R(("licon.4", "licon.4_a"), use=r"spacing to npc in periphery",
                   other={r"can't overlap npc": NOVALUE}),
                 L("licon.13")],
    "licon.15": [L("licon.15")],
    "npc.4": [L("npc.4")],
    "npc.1": [R("npc.1"), L("npc.1")],
    "npc.2": [R("npc.2"), L("npc.2")],
    "li.1": [M("li.1"), R("li.1"), L("li.1")],
    "li.3": [M("li.3"), R("li.3"), L("li.3")],
    "li.5": [M("li.5"), R("li.5"), L("li.5")],
    "li.6": [M("li.6"), R("li.6"), L("li.6")],
    "ct.1": [M("mcon.1"),
             R(("ct.1", "ct.1_a", "ct.1_b"), use=r"(minimum width|maximum length) of mcon",
               other={r"should be rectangular": NOVALUE}),
             L("ct.1")],
    "ct.2": [M("mcon.2"), R("ct.2"), L("ct.2")],
    # Only stated as "mcon should covered by li" (mcon.not(li)): enclosure 0.
    "ct.4": [R("ct.4", implied=(r"\bmcon\w*\.not\(li\)\.output.*covered by li", 0.0)),
             L("ct.4", implied=(r"\bmcon\w*\.not\(li\)\.output.*covered by li", 0.0))],
    "m1.1": [M("met1.1"), R("m1.1"), L("m1.1")],
    "m1.2": [M("met1.2"), R("m1.2"), L("m1.2")],
    "m1.4": [M("met1.4"),
             # sky130A_mr.drc numbers the value check 791_m1.4; its m1.4 only checks presence.
             R(("m1.4", "791_m1.4"), use=r"min\. m1 enclosure of mcon",
               other={r"must be enclosed by m1": NOVALUE}),
             L("m1.4")],
    "m1.5": [M("met1.5"), R("m1.5"), L("m1.5")],
    "m1.6": [M("met1.6"), R("m1.6"), L("m1.6")],
    # nsdm/psdm width and spacing: Magic states none (implants are generated); the decks number
    # them differently: sky130A_mr.drc nsdm.2 = width, nsdm.1 = spacing (periphery);
    # sky130A.lydrc nsdm.1 = width, n/psdm.1 = spacing.
    "nsd.1": [R(("nsdm.2", "nsdm.3"), use=r"width in periphery",
                other={r"across areaid:ce": "crossing the areaid.ce (core) edge"}),
              L("nsdm.1")],
    "nsd.2": [R(("nsdm.1", "nsdm.4"), use=r"spacing in periphery",
                other={r"across areaid:ce": "crossing the areaid.ce (core) edge"}),
              L("n/psdm.1", use=r"min\. nsdm spacing", other={r"min\. psdm spacing": "psdm (psd.2)"})],
    "psd.1": [R(("psdm.2", "psdm.3"), use=r"width in periphery",
                other={r"across areaid:ce": "crossing the areaid.ce (core) edge"}),
              L("psdm.1")],
    "psd.2": [R(("psdm.1", "psdm.4"), use=r"spacing in periphery",
                other={r"across areaid:ce": "crossing the areaid.ce (core) edge"}),
              L("n/psdm.1", use=r"min\. psdm spacing", other={r"min\. nsdm spacing": "nsdm (nsd.2)"})],
    "nsd.5a": [M("nsd.5a", use=r"^edge4way \(\*pdiff\)", other={r"^edge4way \(\*mvpdiff\)": MV}),
               L("n/psdm.5a")],
    "psd.5a": [M("psd.5a", use=r"^edge4way \(\*ndiff\)", other={r"^edge4way \(\*mvndiff\)": MV}),
               L("n/psdm.5a")],
    "LU.2": [M("LU.2")],
    "LU.3": [M("LU.3")],
    # sky130A.lydrc numbers the nsdm area check n/psdm.10a and the psdm one n/psdm.10b.
    "nsd.10a": [L("n/psdm.10a")],
    "psd.10a": [L("n/psdm.10b")],
    "nsd.10b": [M("nsd.10b")],
    "psd.10b": [M("psd.10b")],
}


# ---------------------------------------------------------------------------------------------
class Stmt:
    """One kit statement: where it is, its ids, its text, and the values it states (um)."""

    def __init__(self, src, line, ids, text, values):
        self.src, self.line, self.ids, self.text, self.values = src, line, ids, text, values

    def where(self):
        return f"{FILES[self.src]}:{self.line}"


_NUMBER = r"-?\d+(?:\.\d+)?"


def _num(s):
    return float(s) if re.fullmatch(_NUMBER, s) else None


def _prose_values(msg):
    """Numbers a message states with a unit: '< 15.0um', '< 0.07011um^2'."""
    return [float(v) for v in re.findall(r"(\d+(?:\.\d+)?)\s*um(?:\^2|²)?\b", msg)]


def _logical_lines(path):
    """(first line number, text) with backslash continuations joined."""
    with open(path, errors="replace") as f:
        raw = f.read().split("\n")
    i = 0
    while i < len(raw):
        start, text = i + 1, raw[i]
        while text.rstrip().endswith("\\") and i + 1 < len(raw):
            i += 1
            text = text.rstrip()[:-1] + " " + raw[i].strip()
        i += 1
        yield start, text


def parse_magic(path):
    """Return (layers, stmts).  layers[('cifin'|'cifout', NAME)] = [((L, D), line)]."""
    layers, stmts = {}, []
    section, style, cur_layer = None, None, None
    cif_unit = {}    # cifoutput style -> nm per CIF unit (1 with 'nanometers', else 10)
    cif_lambda = {}  # cifoutput style -> nm per Magic internal unit
    gridlimits = []  # (style, value, line)
    drc_sf = None
    # Magic's sections open with a bare keyword at column 0 and close with 'end'.
    for n, text in _logical_lines(path):
        s = text.strip()
        if not s or s.startswith("#"):
            continue
        if not text[0].isspace() and re.fullmatch(r"[a-z]+", s) and s != "end":
            section, style, cur_layer = s, None, None
            continue
        if s == "end" and not text[0].isspace():
            section = None
            continue
        f = s.split()
        if section in ("cifoutput", "cifinput") and f[0] == "style":
            style, cur_layer = f[1], None
        elif section == "cifoutput":
            if f[0] == "scalefactor":
                cif_unit[style] = 1.0 if "nanometers" in f[2:] else 10.0
                cif_lambda[style] = float(f[1]) * cif_unit[style]
            elif f[0] == "gridlimit":
                gridlimits.append((style, float(f[1]), n))
            elif f[0] in ("layer", "templayer"):
                cur_layer = f[1] if f[0] == "layer" else None
            elif f[0] == "calma" and cur_layer:
                layers.setdefault(("cifout", cur_layer), []).append(((int(f[1]), int(f[2])), n))
        elif section == "cifinput" and f[0] == "calma" and len(f) >= 4:
            for d in f[3].split(","):
                layers.setdefault(("cifin", f[1]), []).append(((int(f[2]), int(d)), n))
        elif section == "drc":
            if f[0] == "scalefactor":
                drc_sf = float(f[1])
            elif '"' in s:
                stmts.append((n, s))
    if "gdsii" not in cif_lambda or drc_sf is None:
        raise ValueError(f"{path}: no cifoutput gdsii scalefactor or drc scalefactor found")
    unit = cif_lambda["gdsii"] / drc_sf / 1000.0  # um per drc distance unit
    out = []
    for style, g, n in gridlimits:
        if style == "gdsii":  # the GDS output style; gridlimit is in CIF units
            out.append(Stmt("magic", n, ("gridlimit",), f"gridlimit {g:g}",
                            [("gridlimit", g * cif_unit[style] / 1000.0)]))
    pos = {"width": 2, "spacing": 3, "surround": 3, "overhang": 3, "extend": 3, "edge4way": 3,
           "widespacing": 4, "area": 2}
    for n, s in stmts:
        code, msg = s.split('"', 1)
        msg = msg.split('"', 1)[0]
        groups = re.findall(r"\(([^()]*)\)", msg)
        group = groups[-1].strip() if groups else ""
        tok = code.split()
        values = []
        k = tok[0]
        if k in pos and len(tok) > pos[k] and _num(tok[pos[k]]) is not None:
            v = _num(tok[pos[k]])
            values.append(("rule", v * unit * unit if k == "area" else v * unit))
        for v in _prose_values(msg):
            values.append(("prose", v))
        # The id is the message's last "(...)": one id, or a sum such as "licon.9 + psdm.5a"
        # that a mapping can only select by its exact text.
        out.append(Stmt("magic", n, (group,) if group else (), f"{code.strip()} \"{msg}\"",
                        values))
    return layers, out


def _call_args(code, start):
    """Text inside the parentheses opening at code[start] (balanced)."""
    depth = 0
    for i in range(start, len(code)):
        if code[i] == "(":
            depth += 1
        elif code[i] == ")":
            depth -= 1
            if depth == 0:
                return code[start + 1:i]
    return code[start + 1:]


def _top_split(args):
    parts, depth, cur = [], 0, ""
    for ch in args:
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        if ch == "," and depth == 0:
            parts.append(cur.strip())
            cur = ""
        else:
            cur += ch
    parts.append(cur.strip())
    return parts


_CHECKS = ("width", "space", "isolated", "notch", "enclosing", "separation", "overlap", "ongrid",
           "with_area", "with_length", "without_length", "drc")


def _check_value(code):
    """Numeric limit of the last DRC check call in the code (None if it has none)."""
    found = None
    for m in re.finditer(r"\.(%s)\(" % "|".join(_CHECKS), code):
        vals = []
        for a in _top_split(_call_args(code, m.end() - 1)):
            a = re.sub(r"^(width|length|space)\s*(<|>|<=|>=|==)\s*", "", a)
            r = re.fullmatch(r"(%s)?\s*\.\.\s*(%s)" % (_NUMBER, _NUMBER), a)
            if r:
                vals.append(float(r.group(2)))
            elif _num(a) is not None:
                vals.append(float(a))
        if vals:
            found = vals[-1]
    return found


def parse_klayout(src, path):
    """Return (layers, stmts) of a KLayout DRC deck.  layers[(src, var)] = [((L, D), line)]."""
    layers, stmts, wild = {}, [], {}
    with open(path, errors="replace") as f:
        lines = f.read().split("\n")
    for n, raw in enumerate(lines, 1):
        s = html.unescape(raw).strip()
        if not s or s.startswith("#"):
            continue
        m = re.fullmatch(r'(\w+)\s*=\s*"(\d+)/(\d+)"', s)
        if m:
            wild[m.group(1)] = (int(m.group(2)), int(m.group(3)))
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(?:polygons|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)", s)
        if m:
            layers.setdefault((src, m.group(1)), []).append(((int(m.group(2)), int(m.group(3))), n))
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(?:polygons|input)\(\s*(\w+)\s*\)", s)
        if m and m.group(2) in wild:
            layers.setdefault((src, m.group(1)), []).append((wild[m.group(2)], n))
            continue
        m = re.search(r"""\.output\(\s*(["'])(.*?)\1\s*,\s*(["'])(.*?)\3\s*\)""", s)
        if not m:
            continue
        name, msg, code = m.group(2), m.group(4), s[:m.start()]
        mid = re.match(r"\s*([^\s:]+)\s*:", msg)
        ids = (name,) + ((mid.group(1),) if mid and mid.group(1) != name else ())
        values = []
        mv = re.search(r":\s*(%s)\s*(?:um²|um\^2|um)?\s*$" % _NUMBER, msg)
        if mv:
            values.append(("message", float(mv.group(1))))
        cv = _check_value(code)
        if cv is not None:
            values.append(("argument", cv))
        stmts.append(Stmt(src, n, ids, s, values))
    return layers, stmts


def parse_lyp(path):
    layers, name = {}, None
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            m = re.search(r"<name>\s*(\S+)\s*-\s*(\d+)/(\d+)\s*</name>", line)
            if m:
                name = m.group(1)
                layers.setdefault(("lyp", name), []).append(((int(m.group(2)), int(m.group(3))), n))
                continue
            m = re.search(r"<source>\s*(\d+)/(\d+)@\d+\s*</source>", line)
            if m and name:
                layers[("lyp", name)].append(((int(m.group(1)), int(m.group(2))), n))
                name = None
    return layers


def parse_map(path):
    layers = {}
    with open(path, errors="replace") as f:
        for n, line in enumerate(f, 1):
            f4 = line.split()
            if len(f4) == 4 and f4[2].isdigit() and f4[3].isdigit():
                layers.setdefault(("map", (f4[0], f4[1])), []).append(((int(f4[2]), int(f4[3])), n))
    return layers


def load_kit(libs_tech):
    paths = {k: os.path.join(libs_tech, v) for k, v in FILES.items()}
    for k, p in paths.items():
        if not os.path.isfile(p):
            raise FileNotFoundError(f"kit file missing: {p}")
    layers, stmts = {}, []
    ml, ms = parse_magic(paths["magic"])
    layers.update(ml)
    stmts += ms
    for src in ("mr", "lydrc"):
        kl, ks = parse_klayout(src, paths[src])
        layers.update(kl)
        stmts += ks
    layers.update(parse_lyp(paths["lyp"]))
    layers.update(parse_map(paths["map"]))
    return layers, stmts


# ---------------------------------------------------------------------------------------------
SAME_REL = 1e-9     # same(): float noise of unit conversions (lambda, um, nm), relative


def same(a, b):
    """The kit's value a equals the table's b up to float noise: relative only, no absolute
    floor, so a table value of 0 (ct.4) equals only a kit value of 0 (tests/floors.py rules)."""
    return abs(a - b) <= SAME_REL * abs(b)


def check_layer(name, ld, layers):
    """Return (status, detail)."""
    spec = LAYERS.get(name)
    if spec is None:
        return "NOT FOUND", "no kit-name mapping for this layer in check_rules.py"
    seen, bad = [], []
    for src, kname in spec.items():
        label = " ".join(kname) if isinstance(kname, tuple) else kname
        file_key = "magic" if src in ("cifin", "cifout") else src
        found = layers.get((src, kname), [])
        if not found:
            bad.append(f"NOT FOUND {src} '{label}' in {FILES[file_key]}")
        for got, line in found:
            where = f"{FILES[file_key]}:{line}"
            if got != ld:
                bad.append(f"kit {src} '{label}' is {got[0]} {got[1]} at {where}")
            else:
                seen.append(where)
    if bad:
        status = "MISMATCH" if any(not b.startswith("NOT FOUND") for b in bad) else "NOT FOUND"
        return status, "; ".join(bad)
    return "OK", places(seen)


def places(where):
    """'file:1, file:2, other:3' -> 'file:1,2 other:3' (long runs shown as first..last)."""
    by = {}
    for w in where:
        f, line = w.rsplit(":", 1)
        by.setdefault(f, []).append(line)
    out = []
    for f, lines in by.items():
        text = ",".join(lines) if len(lines) <= 6 else f"{lines[0]}..{lines[-1]} ({len(lines)})"
        out.append(f"{f}:{text}")
    return " ".join(out)


def classify(spec, stmts):
    """Yield (stmt, 'use'|'other:<reason>'|'unclassified'|'ambiguous')."""
    for st in stmts:
        if st.src != spec.src or not set(st.ids) & set(spec.ids):
            continue
        use = spec.use is not None and re.search(spec.use, st.text) is not None
        others = [r for rx, r in spec.other.items() if re.search(rx, st.text)]
        if use and others:
            yield st, "ambiguous"
        elif use:
            yield st, "use"
        elif others:
            yield st, "other:" + others[0]
        else:
            yield st, "unclassified"


def same_id(rid):
    """The spellings of one rule id in the kit files (Magic: diff/tap.N, mcon.N, met1.N)."""
    out = {rid}
    for ours, magic in (("difftap.", "diff/tap."), ("ct.", "mcon."), ("m1.", "met1.")):
        if rid.startswith(ours):
            out.add(magic + rid[len(ours):])
    return out


def check_rule(rid, value, stmts):
    specs = RULES.get(rid)
    if specs is None:
        return "NOT FOUND", "no kit mapping for this rule id in check_rules.py"
    seen, bad, missing = [], [], []
    # A kit file that states this id must be in the mapping.
    mapped = {(sp.src, i) for sp in specs for i in sp.ids}
    for st in stmts:
        for i in set(st.ids) & same_id(rid):
            if (st.src, i) not in mapped:
                bad.append(f"unmapped statement of {i} at {st.where()}")
    for spec in specs:
        used = 0
        for st, cls in classify(spec, stmts):
            if cls in ("unclassified", "ambiguous"):
                bad.append(f"{cls} statement of {'/'.join(spec.ids)} at {st.where()}")
                continue
            if cls != "use":
                continue
            values = list(st.values)
            if spec.implied and re.search(spec.implied[0], st.text):
                values.append(("implied", spec.implied[1]))
            if not values:
                bad.append(f"{st.where()} states no value")
                continue
            used += 1
            wrong = [f"{v:g} ({how})" for how, v in values if not same(v, value)]
            if wrong:
                bad.append(f"kit states {', '.join(wrong)} at {st.where()}")
            else:
                seen.append(f"{st.where()}")
        if not used and spec.use is not None:
            missing.append(f"{'/'.join(spec.ids)} not in {FILES[spec.src]}")
    if bad:
        return "MISMATCH", "; ".join(bad + missing)
    if missing or not seen:
        return "NOT FOUND", "; ".join(missing) or "no statement in the context of the table"
    return "OK", places(seen)


def show(kid, layers, stmts):
    for st in stmts:
        if kid in st.ids:
            vals = ", ".join(f"{h} {v:g}" for h, v in st.values) or "no value"
            print(f"{st.where()}: [{vals}] {st.text[:160]}")
    for key, found in layers.items():
        if key[1] == kid:
            for got, line in found:
                print(f"{key[0]} {kid} {got[0]}/{got[1]} line {line}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rules", help="rule table (default tech/<kit>.rules)")
    ap.add_argument("--show", metavar="KIT_ID", help="list the kit statements of one kit id")
    a = ap.parse_args()
    _, pdk_dir = kit.require()
    tlayers, trules = tables.read_rules(a.rules or kit.rules_path())
    layers, stmts = load_kit(os.path.join(pdk_dir, "libs.tech"))
    if a.show:
        show(a.show, layers, stmts)
        return 0
    passed = failed = 0
    for name, ld in tlayers.items():
        status, detail = check_layer(name, ld, layers)
        print(f"{status:<9} layer {name} {ld[0]} {ld[1]}: {detail}")
        passed, failed = (passed + 1, failed) if status == "OK" else (passed, failed + 1)
    for rid, value in trules.items():
        status, detail = check_rule(rid, value, stmts)
        print(f"{status:<9} rule {rid} {value:g}: {detail}")
        passed, failed = (passed + 1, failed) if status == "OK" else (passed, failed + 1)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
