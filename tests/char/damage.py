#!/usr/bin/env python3
"""Damaged copies of a Liberty file that the checks must reject (made at test time, by text
edits on one logic cell, so the copy differs from its source in exactly one way).

usage: damage.py KIND IN.lib OUT.lib [CELL]
  CELL: the cell damaged (default: the first logic cell of the file); inside it the first
  timing group, internal_power group, input pin and leakage states are the ones edited.
  halve_delay        cell_rise at the independent bench's point (independent.POINT) halved
  swap_rise_fall     the first timing group's cell_rise and cell_fall tables exchanged
  swap_sense         timing_sense negative_unate <-> positive_unate
  leak_min           cell_leakage_power set to the smallest leakage_power value (min for max)
 and one per further entry type:
  swap_transitions   rise_transition <-> fall_transition
  swap_power         rise_power <-> fall_power
  halve_power        rise_power at POINT halved
  swap_pin_caps      rise_capacitance <-> fall_capacitance of the first input pin
  cap_min            capacitance = min(rise_capacitance, fall_capacitance)
  double_cap         rise_capacitance doubled
  swap_leak_states   the values of the first two leakage_power states exchanged
  double_area        area doubled
  max_cap_min        output max_capacitance = smallest load of the tables
  max_tran_min       input max_transition = smallest input transition of the tables
 and for dual-rail cells (pins BASE_T / BASE_F):
  illegal_leak_state the first leakage_power state's 'when' with its first pair at 1/1 (a state
                     no bench may apply)
"""
import re
import sys

from independent import POINT
import os

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

KINDS = ("halve_delay", "swap_rise_fall", "swap_sense", "leak_min", "swap_transitions",
         "swap_power", "halve_power", "swap_pin_caps", "cap_min", "double_cap",
         "swap_leak_states", "double_area", "max_cap_min", "max_tran_min", "illegal_leak_state")
# the entry a check must name when it rejects each damage
NAMES = {"halve_delay": "cell_rise", "swap_rise_fall": "cell_rise", "swap_sense": "timing_sense",
         "leak_min": "cell_leakage_power", "swap_transitions": "rise_transition",
         "swap_power": "rise_power", "halve_power": "rise_power",
         "swap_pin_caps": "rise_capacitance", "cap_min": "capacitance",
         "double_cap": "rise_capacitance", "swap_leak_states": "leakage_power",
         "double_area": "area", "max_cap_min": "max_capacitance",
         "max_tran_min": "max_transition", "illegal_leak_state": "leakage"}


def group_span(text, start):
    """(start, end) of the group whose header begins at start (end after its closing brace)."""
    k = text.index("{", start)
    depth = 0
    for m in re.finditer(r"[{}]", text[k:]):
        depth += 1 if m.group() == "{" else -1
        if depth == 0:
            return start, k + m.end()
    raise ValueError("unbalanced braces")


def halve_point(text, tname):
    """Halve the value at POINT of the first table tname in text."""
    g = first(text, rf"\b{tname} \(")
    g0, g1 = group_span(text, g.start())
    grp = text[g0:g1]
    v = first(grp, r"values \(")
    rows = list(re.finditer(r'"([^"]*)"', grp[v.end():]))
    row = rows[POINT[0]]
    nums = [x.strip() for x in row.group(1).split(",")]
    nums[POINT[1]] = f"{float(nums[POINT[1]]) / 2:.7g}"
    a, b = v.end() + row.start(1), v.end() + row.end(1)
    grp = grp[:a] + ", ".join(nums) + grp[b:]
    return text[:g0] + grp + text[g1:]


def first(text, pattern, after=0):
    m = re.compile(pattern).search(text, after)
    if not m:
        raise ValueError(f"no '{pattern}' in the Liberty file")
    return m


def swap_names(text, a, b):
    return text.replace(a, "@@X@@").replace(b, a).replace("@@X@@", b)


def set_attr(text, name, fn, after=0):
    """Replace the first 'name : number;' at or after 'after' by fn(number)."""
    m = first(text, rf"\b{name} : ([-+\d.eE]+);", after)
    return text[:m.start(1)] + f"{fn(float(m.group(1))):.7g}" + text[m.end(1):]


def logic_cell(text):
    cell = first(text, r'\bcell \("[^"]+"\) \{(?=[^}]*leakage_power \(\))')
    return group_span(text, cell.start())


def table_numbers(text, name):
    nums = []
    for m in re.finditer(rf'\b{name} \("([^"]*)"\)', text):
        nums += [float(x) for x in m.group(1).split(",")]
    return nums


def damage(kind, text, cell=None):
    if cell is not None:
        m = first(text, rf'\bcell \("{re.escape(cell)}"\) \{{')
        c0, c1 = group_span(text, m.start())
        return text[:c0] + damage(kind, text[c0:c1]) + text[c1:]
    if kind in ("swap_pin_caps", "cap_min", "double_cap", "swap_leak_states", "double_area",
                "max_cap_min", "max_tran_min", "swap_power", "halve_power", "illegal_leak_state"):
        c0, c1 = logic_cell(text)
        cell = text[c0:c1]
        pin = first(cell, r'pin \("\w+"\) \{\s*capacitance')
        p0, p1 = group_span(cell, pin.start())
        ptext = cell[p0:p1]
        if kind == "swap_pin_caps":
            r = float(first(ptext, r"rise_capacitance : ([-+\d.eE]+);").group(1))
            f = float(first(ptext, r"fall_capacitance : ([-+\d.eE]+);").group(1))
            ptext = set_attr(set_attr(ptext, "rise_capacitance", lambda v: f),
                             "fall_capacitance", lambda v: r)
        elif kind == "cap_min":
            r = float(first(ptext, r"rise_capacitance : ([-+\d.eE]+);").group(1))
            f = float(first(ptext, r"fall_capacitance : ([-+\d.eE]+);").group(1))
            ptext = set_attr(ptext, "capacitance", lambda v: min(r, f))
        elif kind == "double_cap":
            ptext = set_attr(ptext, "rise_capacitance", lambda v: 2 * v)
        elif kind == "max_tran_min":
            ptext = set_attr(ptext, "max_transition", lambda v: min(table_numbers(cell, "index_1")))
        if ptext != cell[p0:p1]:
            return text[:c0] + cell[:p0] + ptext + cell[p1:] + text[c1:]
        if kind == "illegal_leak_state":
            w = first(cell, r'leakage_power \(\) \{[^}]*?when : "([^"]*)";')
            terms = w.group(1).split("&")
            names = [t.lstrip("!") for t in terms]
            base = next((n[:-2] for n in names if n.endswith("_T") and n[:-2] + "_F" in names),
                        None)
            if base is None:
                raise ValueError("illegal_leak_state: the cell has no dual-rail pair")
            terms = [n if n in (base + "_T", base + "_F") else t for t, n in zip(terms, names)]
            cell = cell[:w.start(1)] + "&".join(terms) + cell[w.end(1):]
        elif kind == "swap_leak_states":
            vals = list(re.finditer(r"leakage_power \(\) \{\s*value : ([-+\d.eE]+);", cell))
            a, b = vals[0], vals[1]
            cell = (cell[:a.start(1)] + b.group(1) + cell[a.end(1):b.start(1)] + a.group(1)
                    + cell[b.end(1):])
        elif kind == "double_area":
            cell = set_attr(cell, "area", lambda v: 2 * v)
        elif kind == "max_cap_min":
            cell = set_attr(cell, "max_capacitance", lambda v: min(table_numbers(cell, "index_2")))
        elif kind in ("swap_power", "halve_power"):
            ip = first(cell, r"\binternal_power \(\) \{")
            i0, i1 = group_span(cell, ip.start())
            itext = cell[i0:i1]
            if kind == "swap_power":
                itext = swap_names(itext, "rise_power (", "fall_power (")
            else:
                itext = halve_point(itext, "rise_power")
            cell = cell[:i0] + itext + cell[i1:]
        return text[:c0] + cell + text[c1:]
    timing = first(text, r"\btiming \(\) \{")
    t0, t1 = group_span(text, timing.start())
    body = text[t0:t1]
    if kind == "halve_delay":
        body = halve_point(body, "cell_rise")
    elif kind == "swap_rise_fall":
        body = swap_names(body, "cell_rise (", "cell_fall (")
    elif kind == "swap_transitions":
        body = swap_names(body, "rise_transition (", "fall_transition (")
    elif kind == "swap_sense":
        m = first(body, r'timing_sense : "(\w+)"')
        other = {"negative_unate": "positive_unate",
                 "positive_unate": "negative_unate"}[m.group(1)]
        body = body[:m.start(1)] + other + body[m.end(1):]
    elif kind == "leak_min":
        cell = first(text, r'\bcell \("[^"]+"\) \{(?=[^}]*leakage_power \(\))')
        c0, c1 = group_span(text, cell.start())
        ctext = text[c0:c1]
        vals = [float(x) for x in re.findall(r"leakage_power \(\) \{\s*value : ([-+\d.eE]+);",
                                             ctext)]
        if len(vals) < 2:
            raise ValueError("need two leakage states for leak_min")
        m = first(ctext, r"cell_leakage_power : ([-+\d.eE]+);")
        ctext = ctext[:m.start(1)] + f"{min(vals):.7g}" + ctext[m.end(1):]
        return text[:c0] + ctext + text[c1:]
    else:
        raise ValueError(f"unknown damage '{kind}' (one of {', '.join(KINDS)})")
    return text[:t0] + body + text[t1:]


def main():
    if len(sys.argv) not in (4, 5):
        sys.stderr.write(__doc__)
        return 2
    kind, src, dst = sys.argv[1:4]
    try:
        text = open(src).read()
        out = damage(kind, text, sys.argv[4] if len(sys.argv) == 5 else None)
    except (OSError, ValueError) as e:
        sys.stderr.write(f"damage.py: error: {e}\n")
        return 2
    if out == text:
        sys.stderr.write(f"damage {kind}: nothing changed\n")
        return 1
    with open(dst, "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    kit.guard("damage.py")
    sys.exit(main())
