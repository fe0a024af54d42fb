"""Decide an LVS result from netgen's own reports (its exit code says nothing).

Usage: lvs_check.py TOP LAYOUT_SPICE SCHEMATIC_SPICE NETGEN_TXT NETGEN_JSON REPORT
PASS needs all of:
  - the text report's final result is "Circuits match uniquely." (or, for a pair that holds no
    device at all on either side, which netgen does not compare, both netlists device-free);
  - no property error anywhere: "Property errors were found." (flat), "... with property
    errors." / "The following cells had property errors" (a subcell in a hierarchical run,
    whose final line still says "Circuits match uniquely."), or a JSON "properties" entry;
  - top-level pins: no "failed pin matching"; netgen's pin table for TOP pairs the same names
    on both sides, and that name set equals the .subckt TOP ports of each netlist.
Writes REPORT (short text, last line "result: PASS" or "result: FAIL"); exit 0 only on PASS,
1 on FAIL or a missing netgen report.
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from place import spice_lines  # noqa: E402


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


def device_count(path, top):
    """Devices under .subckt TOP, counting through subckts defined in the file (None: no TOP)."""
    body, cur = {}, None
    with open(path) as f:
        for raw in f:
            f_ = raw.split()
            if not f_ or f_[0].startswith("*") or f_[0].startswith("+"):
                continue
            key = f_[0].lower()
            if key == ".subckt":
                cur = f_[1]
                body[cur] = []
            elif key == ".ends":
                cur = None
            elif cur is not None and not key.startswith("."):
                body[cur].append(f_)

    def count(cell, depth=0):
        if depth > 50:
            raise ValueError(f"{path}: subckt nesting too deep under {top}")
        n = 0
        for f_ in body[cell]:
            if f_[0][0] in "xX":
                callee = next((t for t in reversed(f_[1:]) if "=" not in t), None)
                n += count(callee, depth + 1) if callee in body else 1
            else:
                n += 1
        return n
    return count(top) if top in body else None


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


def check(top, layout, schematic, txt, js):
    problems, lines = [], []
    for p, what in ((txt, "netgen report"), (js, "netgen JSON report")):
        if not os.path.isfile(p) or os.path.getsize(p) == 0:
            return [f"missing {what} '{p}'"], lines
    with open(txt, errors="replace") as f:
        text = f.read()
    finals = [l.strip() for l in text.splitlines() if l.startswith("Final result:")]
    final = finals[-1][len("Final result:"):].strip() if finals else "(none)"
    lines.append(f"final: {final}")
    # A pair without any device (a row of tap cells) is one netgen will not compare ("has no
    # elements ... Not checked").  It passes only when both netlists are confirmed device-free
    # here and the pin checks below hold; anything else needs "Circuits match uniquely.".
    nl, ns = device_count(layout, top), device_count(schematic, top)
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
    sys.exit(main(sys.argv))
