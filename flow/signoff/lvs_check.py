"""Decide an LVS result from netgen's own reports (its exit code says nothing).

Usage: lvs_check.py TOP LAYOUT_SPICE SCHEMATIC_SPICE NETGEN_TXT NETGEN_JSON REPORT
PASS needs all of:
  - the text report's final result is "Circuits match uniquely." (or, for a pair that holds no
    device at all on either side, which netgen does not compare, both netlists device-free);
  - no property error anywhere: "Property errors were found." (flat), "... with property
    errors." / "The following cells had property errors" (a subcell in a hierarchical run,
    whose final line still says "Circuits match uniquely."), or a JSON "properties" entry;
  - top-level pins: no "failed pin matching"; netgen's pin table for TOP pairs the same names
    on both sides, and that name set equals the .subckt TOP ports of each netlist;
  - our own exact device comparison, independent of netgen's tolerances and of its merging of
    parallel devices (two parallel 0.3 um devices match one 0.6 um device in netgen): for
    every subckt both netlists define, counted through its hierarchy (m= counts m devices, nf=
    counts nf devices of W / nf: the fingers the layout draws),
    the number of devices per model is equal, and the multiset of (model, W, L) is equal, W
    and L compared as whole nm after reading the SPICE numbers with their suffixes (unit: um,
    the kit's scale).  The report lists each cell's multiset on both sides ("sizes ...").
Writes REPORT (short text, last line "result: PASS" or "result: FAIL"); exit 0 only on PASS,
1 on FAIL or a missing netgen report.
"""
import json
import os
import sys
from collections import Counter
from decimal import Decimal

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit, spice  # noqa: E402
# the one SPICE reader (scripts/upduo/spice.py): logical lines, numbers with suffixes, elements
from scripts.upduo.spice import logical_lines as spice_lines, number as spice_number, read as read_netlist  # noqa: E402,F401


PROPERTY_MARKS = ("Property errors were found.", "with property errors",
                  "The following cells had property errors")


def subckt_ports(path, top):
    """Ports of .subckt TOP in a SPICE file (continuation lines joined), or None."""
    with open(path) as f:
        lines = spice_lines(f.read())
    for line in lines:
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == top:
            return [p for p in f[2:] if "=" not in p]
    return None


def size_nm(tok):
    """W or L in whole nm.  The kit's unit is the micrometre (its models set scale=1u; Magic and
    the CDL write w=0.6 for 0.6 um), so the number with its suffix applied is in um."""
    nm = spice_number(tok) * 1000
    if nm != nm.to_integral_value():
        raise ValueError(f"{tok} is {nm.normalize():f} nm (bare numbers are um), not a whole number of nm")
    return int(nm)


def flat_devices(cells, top, depth=0):
    """Counter {(model, W nm, L nm): n} of the devices under TOP, through the subckts defined in
    the same netlist; m= (and mult=) multiply.  A missing W or L is None."""
    if depth > 50:
        raise ValueError(f"subckt nesting too deep under {top}")
    out = Counter()
    for name, what, params in cells[top]:
        mult = Decimal(1)
        for k in ("m", "mult"):
            if k in params:
                mult *= spice_number(params[k])
        if mult != mult.to_integral_value() or mult < 1:
            raise ValueError(f"{top}: {name}: multiplicity {mult} is not a whole number >= 1")
        if name[0] in "xX" and what in cells:
            for key, n in flat_devices(cells, what, depth + 1).items():
                out[key] += n * int(mult)
        else:
            try:
                w = size_nm(params["w"]) if "w" in params else None
                l_ = size_nm(params["l"]) if "l" in params else None
            except ValueError as e:
                raise ValueError(f"{top}: {name}: {e}") from None
            # nf= fingers (our schematics): drawn as nf devices of W / nf each, which is what the
            # layout extracts to; anything not a whole number of whole-nm fingers is refused
            nf = 1
            if "nf" in params:
                v = spice_number(params["nf"])
                if v != v.to_integral_value() or v < 1:
                    raise ValueError(f"{top}: {name}: nf={params['nf']} is not a whole number >= 1")
                nf = int(v)
                if w is None or w % nf:
                    raise ValueError(f"{top}: {name}: W {w} nm does not split into {nf} whole-nm fingers")
                w //= nf
            out[(what, w, l_)] += int(mult) * nf
    return out


def device_count(path, top):
    """Devices under .subckt TOP (m= counted), through subckts defined in the file (None: no TOP)."""
    cells = read_netlist(path)
    return sum(flat_devices(cells, top).values()) if top in cells else None


def fmt_size(key, n=None):
    model, w, l_ = key
    text = f"{model} W={'-' if w is None else w} L={'-' if l_ is None else l_}"
    return text if n is None else f"{text} x{n}"


def compare_devices(layout, schematic, top):
    """Exact per-cell device comparison of the two netlists, for every subckt both define (each
    counted through its hierarchy).  Returns (report lines, problems)."""
    lines, problems = [], []
    try:
        lc, sc = read_netlist(layout), read_netlist(schematic)
        common = sorted(set(lc) & set(sc), key=lambda c: (c != top, c))
        sides = {c: (flat_devices(lc, c), flat_devices(sc, c)) for c in common}
    except (ValueError, IndexError) as e:
        return lines, [f"cannot read device sizes: {e}"]
    lines.append("device sizes (model W L in nm, per cell both netlists define):")
    for cell in common:
        dl, ds = sides[cell]
        if not dl and not ds:
            continue
        for side, d in (("layout", dl), ("schematic", ds)):
            lines.append(f"sizes {cell} {side}: " + (", ".join(fmt_size(k, n) for k, n in sorted(
                d.items(), key=lambda kn: tuple(str(x) for x in kn[0]))) or "(none)"))
        ml, ms = Counter(), Counter()
        for (model, _, _), n in dl.items():
            ml[model] += n
        for (model, _, _), n in ds.items():
            ms[model] += n
        for model in sorted(set(ml) | set(ms)):
            if ml[model] != ms[model]:
                problems.append(f"device count differs in {cell}: {model}: layout {ml[model]}, "
                                f"schematic {ms[model]}")
        if dl != ds:
            problems.append(f"device sizes differ in {cell}: " + "; ".join(size_diffs(dl - ds, ds - dl)))
    return lines, problems


def size_diffs(only_l, only_s):
    """Name what differs between the unmatched layout and schematic devices, model by model."""
    out = []
    for model in sorted({k[0] for k in only_l} | {k[0] for k in only_s}):
        a = sorted(k for k in only_l.elements() if k[0] == model)
        b = sorted(k for k in only_s.elements() if k[0] == model)
        if len(a) == len(b):
            for (_, wl, ll), (_, ws, ls) in zip(a, b):
                what = []
                if wl != ws:
                    what.append(f"W layout {wl} nm, schematic {ws} nm")
                if ll != ls:
                    what.append(f"L layout {ll} nm, schematic {ls} nm")
                out.append(f"{model} " + " and ".join(what) +
                           (f" (L {ll} nm)" if ll == ls else f" (W {wl} nm)" if wl == ws else ""))
        else:
            out.append(f"{model} layout only [{', '.join(fmt_size(k)[len(model) + 1:] for k in a) or '-'}], "
                       f"schematic only [{', '.join(fmt_size(k)[len(model) + 1:] for k in b) or '-'}]")
    return out


def text_pin_table(text, top):
    """Last 'Subcircuit pins:' table for TOP in netgen's text report: ([pairs], verdict line)."""
    lines = text.splitlines()
    found = None
    for i, l in enumerate(lines):
        if l.startswith("Subcircuit pins:") and i + 1 < len(lines):
            head = [h.split(":", 1)[-1].strip() for h in lines[i + 1].split("|")]
            if head == [top, top]:
                found = i
    if found is None:
        return None, None
    pairs, j = [], found + 3                  # skip header and the dashes under it
    while j < len(lines) and not lines[j].startswith("---"):
        a, _, b = lines[j].partition("|")
        pairs.append((a.strip(), b.strip()))
        j += 1
    verdict = lines[j + 1].strip() if j + 1 < len(lines) else ""
    return pairs, verdict


def extraction_lost(top, layout, schematic):
    """The line naming the element classes the layout netlist (Magic's devices-only extraction)
    lost (scripts/upduo/spice.py; its devices, when the schematic of TOP has any), or None; None
    too when a netlist cannot be read (the checks below name that)."""
    try:
        ns = device_count(schematic, top)
        return spice.lost_classes(layout, "lvs", bool(ns), top)
    except (OSError, ValueError, IndexError):
        return None


def check(top, layout, schematic, txt, js):
    problems, lines = [], []
    # the extraction first: a layout netlist without its devices explains every difference below
    lost = extraction_lost(top, layout, schematic)
    if lost:
        problems.append(lost)
    for p, what in ((txt, "netgen report"), (js, "netgen JSON report")):
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            return problems + [f"missing {what} '{p}'"], lines
    with open(txt, errors="replace") as f:
        text = f.read()
    finals = [l.strip() for l in text.splitlines() if l.startswith("Final result:")]
    final = finals[-1][len("Final result:"):].strip() if finals else "(none)"
    lines.append(f"final: {final}")
    # A pair without any device (a row of tap cells) is one netgen will not compare ("has no
    # elements ... Not checked").  It passes only when both netlists are confirmed device-free
    # here and the pin checks below hold; anything else needs "Circuits match uniquely.".
    try:
        nl, ns = device_count(layout, top), device_count(schematic, top)
    except (ValueError, IndexError) as e:
        nl = ns = None
        problems.append(f"cannot count devices: {e}")
    lines.append(f"devices under {top}: layout {nl}, schematic {ns}")
    device_free = nl == 0 and ns == 0 and "has no elements" in final and "Not checked" in final
    if device_free:
        lines.append("device-free on both sides: netgen compares pins only")
    elif final != "Circuits match uniquely.":
        problems.append(f"final result is '{final}', not 'Circuits match uniquely.'")
    # Flat runs print "Property errors were found."; in a hierarchical run a subcell's wrong W
    # prints only "Netlists match uniquely with property errors." and a closing list, while the
    # final result still reads "Circuits match uniquely.".  Any of them fails.
    nprop = sum(text.count(m) for m in PROPERTY_MARKS)
    lines.append(f"property errors: {'none' if nprop == 0 else nprop}")
    if nprop:
        problems.append(f"{nprop} property error report(s)")
    if "failed pin matching" in text:
        problems.append("netgen: top level cell failed pin matching")

    with open(js) as f:
        data = json.load(f)
    entries = [e for e in data if e.get("name") == [top, top]]
    lp, sp = subckt_ports(layout, top), subckt_ports(schematic, top)
    lines.append(f"layout ports: {' '.join(lp) if lp is not None else '(no subckt)'}")
    lines.append(f"schematic ports: {' '.join(sp) if sp is not None else '(no subckt)'}")
    if lp is None or sp is None:
        problems.append(f"no .subckt {top} in {'layout' if lp is None else 'schematic'} netlist")
    table, verdict = text_pin_table(text, top)
    if table is None:
        problems.append(f"netgen printed no pin table for {top}")
    elif verdict != "Cell pin lists are equivalent.":
        problems.append(f"netgen on the {top} pins: '{verdict or '(no verdict)'}'")
    if not entries and not device_free:
        problems.append(f"netgen compared no cell named {top} on both sides")
    else:
        e = entries[-1] if entries else {"pins": [[a for a, _ in table or []], [b for _, b in table or []]]}
        p1, p2 = e.get("pins", [[], []])
        pairs = list(zip(p1, p2))
        bad = [f"{a}<->{b}" for a, b in pairs if a != b]
        lines.append(f"top pins paired by netgen: {len(pairs) - len(bad)} of {max(len(p1), len(p2))}")
        if bad or len(p1) != len(p2):
            problems.append(f"top pins paired with different names: {' '.join(bad) or 'count differs'}")
        if lp is not None and sp is not None:
            if set(lp) != set(sp):
                only_l = sorted(set(lp) - set(sp))
                only_s = sorted(set(sp) - set(lp))
                problems.append(f"top ports differ: layout only {only_l or '-'}, schematic only {only_s or '-'}")
            elif set(p1) != set(lp) or set(p2) != set(sp):
                problems.append(f"netgen paired {len(pairs)} top pins, not the {len(lp)} ports of the netlists")
        dev = e.get("devices", [[], []])
        if not p1 and not p2:
            problems.append(f"no top pins compared for {top}")
        if dev[0] or dev[1]:
            lines.append("top devices layout: " + " ".join(f"{c}={n}" for c, n in dev[0]))
            lines.append("top devices schematic: " + " ".join(f"{c}={n}" for c, n in dev[1]))
        if "nets" in e:
            lines.append(f"top nets: layout {e['nets'][0]}, schematic {e['nets'][1]}")
    dlines, dproblems = compare_devices(layout, schematic, top)
    lines += dlines
    problems += dproblems
    for e in data:
        if e.get("properties"):
            problems.append(f"property mismatches in {e.get('name', ['?'])[0]}: {json.dumps(e['properties'])}")
        if "name" in e and e["name"] != [top, top]:
            ok = not e.get("badnets") and not e.get("badelements")
            lines.append(f"subcell {e['name'][0]} vs {e['name'][1]}: "
                         f"{'no bad nets or elements' if ok else 'BAD nets/elements'}")
            if not ok:
                problems.append(f"subcell {e['name'][0]} has unmatched nets or elements")
    return problems, lines


def main(argv):
    if len(argv) != 7:
        sys.stderr.write("usage: lvs_check.py TOP LAYOUT_SPICE SCHEMATIC_SPICE NETGEN_TXT NETGEN_JSON REPORT\n")
        return 2
    top, layout, schematic, txt, js, report = argv[1:]
    problems, lines = check(top, layout, schematic, txt, js)
    head = [f"# netgen LVS of {top}: layout {os.path.basename(layout)}, schematic {os.path.basename(schematic)}"]
    body = head + lines + [f"problem: {p}" for p in problems]
    body.append(f"result: {'FAIL' if problems else 'PASS'}")
    with open(report + ".tmp", "w") as f:
        f.write("\n".join(body) + "\n")
    os.replace(report + ".tmp", report)
    for p in problems:
        sys.stderr.write(f"lvs_check.py: {top}: {p}\n")
    return 1 if problems else 0


if __name__ == "__main__":
    kit.guard("lvs_check.py")
    sys.exit(main(sys.argv))
