"""The one reader of SPICE netlists: Magic's extractions (extract.sh lvs | rc | dc), the SPICE views
of the schematics and the netlists the tests write.

  logical_lines(text)   the text as logical lines, '+' continuation lines joined to the line before
  number(tok)           a SPICE number with its scale suffix, exactly (Decimal)
  cards(path)           every card of the file with the .subckt it lies in (comments dropped)
  read(path)            {subckt: [element]}: (name, callee or model, {param: value}) per element
  element_classes(path, top)
                        what an extraction holds, class by class: devices (X cards calling a model,
                        not a subckt of the file, and M cards), resistors (R cards), capacitors
                        (C cards), and how many of the R and C cards have a non-zero value
  required_classes(mode, devices)
                        the element classes an extraction of that mode must hold
  lost_classes(path, mode, devices, top) / require_classes(...)
                        the line naming the classes the extraction lost (None: whole) / raised
  canonical(text) / canonical_text(text) / canonicalize(src, dst)
                        an extraction in one canonical form (extract.sh writes every netlist so):
                        the nodes extresist split off a net (NET.tK, NET.nK) renumbered from the
                        circuit, devices sorted, then R and C cards with their nodes sorted,
                        sorted and renamed R0.., C0.. in that order; Unreadable for a netlist it
                        cannot read

The classes an extraction must hold, by extract.sh's mode (EXTRACTIONS):
  rc   an R+C extraction (flow/signoff/extract.tcl: extract do capacitance, coupling and
       resistance; extresist): its devices (when the top has any), its parasitic capacitance (a C
       card of non-zero value: every extracted layout has one, a device-free tap too, its rails'
       capacitance), and, where it holds devices, its parasitic resistance (an R card of non-zero
       value: extresist splits every device terminal off its net through one).  A netlist whose C
       cards are all zero-valued has lost its capacitance as surely as one without a C card;
       likewise resistors.
  lvs  a devices-only extraction (LVS): its devices (when the top has any).
  dc   a devices-only extraction whose touching ports are joined by 0-ohm resistors (the tap DC
       test): its devices (when the top has any); its resistors are shorts, not a class it needs.
A gate that reads an extraction asks require_classes first, before any other judgement: a lost
class explains every figure measured from it (a pin's capacitance at its devices' alone, a delay
without wiring), and the message names the class, the extraction and what to do.
"""
import os
import re
from decimal import Decimal

from .kit import REPO

EXTRACTIONS = {"rc": "an R+C extraction", "lvs": "a devices-only (LVS) extraction",
               "dc": "a devices-only (DC) extraction"}
REEXTRACT = "re-extract (flow/signoff/extract.sh)"


class LostClass(ValueError):
    """An extraction without an element class it must hold (the message names the class)."""


def logical_lines(text):
    """SPICE/CDL text as logical lines: '+' continuation lines joined to the line before."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# SPICE scale suffixes (case-insensitive; "meg" before "m"); letters after one are ignored, as
# SPICE does ("0.6um").
SUFFIX = {"t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
          "m": Decimal("1e-3"), "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"),
          "f": Decimal("1e-15")}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def number(tok):
    """A SPICE number with its scale suffix, exactly (Decimal); ValueError if it is none."""
    m = NUMBER.match(tok)
    if not m:
        raise ValueError(f"'{tok}' is not a number")
    v = Decimal(m.group(1))
    return v * SUFFIX[m.group(2).lower()] if m.group(2) else v


def _text(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no netlist '{path}'")
    with open(path, errors="replace") as f:
        return f.read()


def cards(path):
    """[(subckt or None, fields)] of every card of the file, '+' lines joined, comments and blank
    lines dropped; .subckt and .ends cards carry the subckt they open or close."""
    out, cur = [], None
    for line in logical_lines(_text(path)):
        f_ = line.split()
        if not f_ or f_[0].startswith("*"):
            continue
        key = f_[0].lower()
        if key == ".subckt" and len(f_) >= 2:
            cur = f_[1]
            out.append((cur, f_))
        elif key == ".ends":
            out.append((cur, f_))
            cur = None
        else:
            out.append((cur, f_))
    return out


def read(path):
    """{subckt: [element]} of a SPICE file, '+' lines joined; an element is (name, callee or
    model, {param: value}).  X lines keep their callee (the last token without '='); M lines
    give their model (6th token); other elements are named by their letter (R, C, D, ...)."""
    cells = {}
    for sub, f_ in cards(path):
        key = f_[0].lower()
        if key == ".subckt" and len(f_) >= 2:
            cells[sub] = []
        elif sub is not None and not key.startswith("."):
            pos = [t for t in f_ if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in f_ if "=" in t)
            if key[0] == "x":
                what = pos[-1]
            elif key[0] == "m" and len(pos) >= 6:
                what = pos[5]
            else:
                what = key[0].upper()
            cells[sub].append((f_[0], what, params))
    return cells


def shown(path):
    """A path as a message shows it: relative to the repository when inside it."""
    p = os.path.abspath(path)
    return os.path.relpath(p, REPO) if p.startswith(REPO + os.sep) else path


def element_classes(path, top=None):
    """{"devices", "R", "R_nonzero", "C", "C_nonzero"}: card counts of the elements under .subckt
    TOP and the subckts it calls (top None: every subckt of the file).  A device is an M card or an
    X card whose callee is no subckt of the file (the kit's devices are models).  ValueError for a
    missing TOP or an R or C card without a readable value."""
    cells = {}
    for sub, f_ in cards(path):
        if sub is not None and not f_[0].startswith("."):
            cells.setdefault(sub, []).append(f_)
        elif f_[0].lower() == ".subckt":
            cells.setdefault(sub, [])
    if top is None:
        todo = list(cells)
    elif top not in cells:
        raise ValueError(f"{shown(path)}: no .subckt {top}")
    else:
        todo, k = [top], 0
        while k < len(todo):
            for f_ in cells[todo[k]]:
                if f_[0][:1] in "Xx":
                    callee = [t for t in f_ if "=" not in t][-1]
                    if callee in cells and callee not in todo:
                        todo.append(callee)
            k += 1
    n = {"devices": 0, "R": 0, "R_nonzero": 0, "C": 0, "C_nonzero": 0}
    for s in todo:
        for f_ in cells[s]:
            letter = f_[0][:1].upper()
            if letter == "M" or (letter == "X" and [t for t in f_ if "=" not in t][-1] not in cells):
                n["devices"] += 1
            elif letter in "RC":
                pos = [t for t in f_ if "=" not in t]
                try:
                    v = number(pos[3])
                except (IndexError, ValueError):
                    raise ValueError(f"{shown(path)}: {'resistor' if letter == 'R' else 'capacitor'} "
                                     f"card without a readable value: {' '.join(f_)}") from None
                n[letter] += 1
                n[f"{letter}_nonzero"] += v != 0
    return n


def required_classes(mode, devices, has_devices=False):
    """The element classes an extraction of MODE must hold ("device", "capacitor", "resistor"),
    for a top that holds devices (devices) or not (a tap); has_devices: the netlist holds some."""
    if mode not in EXTRACTIONS:
        raise ValueError(f"unknown extraction mode '{mode}' ({', '.join(EXTRACTIONS)})")
    out = ["device"] if devices else []
    if mode == "rc":
        out.append("capacitor")
        if devices or has_devices:
            out.append("resistor")
    return out


def lost_classes(path, mode, devices, top=None):
    """None when PATH, an extraction of MODE (EXTRACTIONS) of a top that holds devices (or not: a
    tap), holds every class it must (required_classes); else one line naming each class lost,
    the extraction and what to do.  FileNotFoundError / ValueError on a file it cannot read."""
    required_classes(mode, devices)             # an unknown mode is named before the file is read
    n = element_classes(path, top)
    need = required_classes(mode, devices, n["devices"] > 0)
    lost = []       # (class, detail, what the extraction lost)
    if "device" in need and n["devices"] == 0:
        lost.append(("device", "no X/M card", "its devices"))
    for cls, letter, what in (("capacitor", "C", "its parasitic capacitance"),
                              ("resistor", "R", "its parasitic resistance")):
        if cls in need and n[f"{letter}_nonzero"] == 0:
            detail = f"no {letter} card" if n[letter] == 0 else f"its {n[letter]} {letter} card(s) all zero-valued"
            lost.append((cls, detail, what))
    if not lost:
        return None
    what = EXTRACTIONS[mode] + (f" of {top}" if top else "")
    classes = ", ".join(f"without any {c} ({d})" for c, d, _ in lost)
    return (f"{shown(path)}: {what} {classes}: the extraction lost {' and '.join(w for _, _, w in lost)}; "
            f"{REEXTRACT}")


def require_classes(path, mode, devices, top=None):
    """lost_classes, raised: LostClass (a ValueError) with the one line naming the classes lost."""
    lost = lost_classes(path, mode, devices, top)
    if lost:
        raise LostClass(lost)


# ----------------------------------------------------------------------------- canonical order
# Magic writes one extraction differently on each run: the order of its elements (the coupling
# capacitors come out of a hash table: upd_inv_1's ten coupling capacitors C0-C9 in two orders in
# two runs), the two nodes of a capacitor in either order, and, in a large layout, the numbers
# extresist gives the nodes it splits a net into (the array's VGND.t1961 one run is VGND.t4500
# the next).  ngspice numbers the nodes as it meets them, so one circuit written two ways
# simulates to other last digits.  canonical() writes an extraction in one form that depends on
# its circuit alone.
DEVICE_LETTERS = "XMDQJ"        # device and subcircuit cards: written first, names kept
PARASITIC_LETTERS = "RC"        # two-terminal parasitic cards: renamed R0.., C0.. in their order
# a node extresist split off a net: NET.tK (a device terminal) or NET.nK (inside the net's
# resistor network); K is the number Magic happened to give it
SPLIT_NODE = re.compile(r"^(.+)\.([tn])(\d+)$")


class Unreadable(ValueError):
    """A netlist the canonicalizer cannot read (the message names the file and line)."""


def _records(text, where):
    """[(line number, [raw lines], fields)] of TEXT: a card with its '+' continuation lines; a
    comment or blank line is a record without fields."""
    recs = []
    for n, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not recs or not recs[-1][2]:
                raise Unreadable(f"{where}:{n}: continuation line with no card before it")
            recs[-1][1].append(raw)
            recs[-1][2].extend(raw[1:].split())
        else:
            f_ = raw.split()
            recs.append((n, [raw], f_ if f_ and not f_[0].startswith("*") else []))
    return recs


def _refine(nodes, color, nbr):
    """Colour refinement: split the nodes' colours (canonical ranks) by the multiset of what
    each node touches (device terminals, R and C cards with their values and the colour or name
    of the node at the other end) until no colour splits further."""
    while True:
        def other(y):
            return (0, color[y]) if y in color else (1, y)
        sig = {n: (color[n], tuple(sorted((k, a, b, other(y)) for k, a, b, y in nbr[n]))) for n in nodes}
        keys = sorted(set(sig.values()))
        if len(keys) == len(set(color.values())):
            return color
        rank = {k: i for i, k in enumerate(keys)}
        color = {n: rank[sig[n]] for n in nodes}


def _canonical_nodes(ports, devices, parasitics):
    """{old: new} names of the split nodes (SPLIT_NODE, not a port) of one .subckt: NET.tK and
    NET.nK renumbered, per NET and letter, in the order of a colour refinement of the circuit
    seeded with NET and letter and anchored on the nodes that keep their names and on the
    devices (by name); a colour still shared by several nodes once refinement stops is split by
    taking one of them apart (they are interchangeable: any choice writes the same netlist)."""
    fixed = set(ports)
    nbr = {}

    def touch(node, what):
        if node in ports or not SPLIT_NODE.match(node):
            fixed.add(node)
        else:
            nbr.setdefault(node, []).append(what)
    for name, pos in devices:
        for i, t in enumerate(pos):
            touch(t, ("D", name, i, None))
    for letter, a, b, v, rest in parasitics:
        touch(a, (letter, v, rest, b))
        touch(b, (letter, v, rest, a))
    for n in nbr:       # None stands for "no node at the other end" (a device terminal)
        nbr[n] = [(k, x, y, z) if z is not None else (k, x, y, "") for k, x, y, z in nbr[n]]
    nodes = sorted(nbr)
    seeds = sorted({SPLIT_NODE.match(n).groups()[:2] for n in nodes})
    seed = {s: i for i, s in enumerate(seeds)}
    color = _refine(nodes, {n: seed[SPLIT_NODE.match(n).groups()[:2]] for n in nodes}, nbr)
    while True:
        classes = {}
        for n in nodes:
            classes.setdefault(color[n], []).append(n)
        tied = [c for c, members in classes.items() if len(members) > 1]
        if not tied:
            break
        apart = min(classes[min(tied)])
        color = _refine(nodes, {n: 2 * c + (n != apart) for n, c in color.items()}, nbr)
    renames, count = {}, {}
    for n in sorted(nodes, key=lambda n: color[n]):
        base, letter = SPLIT_NODE.match(n).groups()[:2]
        while True:
            k = count.get((base, letter), 0)
            count[(base, letter)] = k + 1
            new = f"{base}.{letter}{k}"
            if new not in fixed:
                break
        renames[n] = new
    return renames


def _canonical_body(ports, body, where):
    """(cards, renames) of one .subckt: its split nodes renamed (_canonical_nodes); devices and
    subcircuit calls (X, M, D, Q, J; names kept) sorted by (letter, callee, nodes, parameters,
    name); then resistors, then capacitors, each with its two nodes in sorted order, sorted by
    (nodes, value, rest) and renamed R0.., C0.. in that order."""
    devices, parasitics, names = [], [], {}
    for n, f_ in body:
        letter = f_[0][0].upper()
        key = f_[0].lower()
        if key in names:
            raise Unreadable(f"{where}:{n}: element {f_[0]} named twice (line {names[key]} too)")
        names[key] = n
        if letter in PARASITIC_LETTERS:
            if len(f_) < 4:
                raise Unreadable(f"{where}:{n}: {f_[0]}: a two-terminal card needs two nodes and a value: "
                                 f"{' '.join(f_)}")
            try:
                v = number(f_[3])
            except ValueError:
                raise Unreadable(f"{where}:{n}: {f_[0]}: value '{f_[3]}' is not a number") from None
            parasitics.append((letter, f_[1], f_[2], v, tuple(f_[4:]), f_[3]))
        elif letter in DEVICE_LETTERS:
            pos = [t for t in f_[1:] if "=" not in t]
            if len(pos) < 2:
                raise Unreadable(f"{where}:{n}: {f_[0]}: a device card needs nodes and a model: {' '.join(f_)}")
            devices.append(f_)
        else:
            raise Unreadable(f"{where}:{n}: element {f_[0]}: kind '{letter}' is not one an extraction "
                             f"writes ({DEVICE_LETTERS + PARASITIC_LETTERS})")
    renames = _canonical_nodes(ports, [(f_[0], [t for t in f_[1:] if "=" not in t]) for f_ in devices],
                               [p[:5] for p in parasitics])
    keyed = []
    for f_ in devices:
        f_ = [f_[0]] + [renames.get(t, t) if "=" not in t else t for t in f_[1:]]
        pos = [t for t in f_[1:] if "=" not in t]
        keyed.append(((f_[0][0].upper(), pos[-1] if f_[0][0] in "Xx" else "", tuple(pos),
                       tuple(t for t in f_[1:] if "=" in t), f_[0]), " ".join(f_)))
    out = [line for _, line in sorted(keyed)]
    for letter in PARASITIC_LETTERS:
        cards = []
        for l_, a, b, v, rest, tok in parasitics:
            if l_ == letter:
                a, b = sorted((renames.get(a, a), renames.get(b, b)))
                cards.append(((a, b, v, tok, rest), [a, b, tok] + list(rest)))
        out += [f"{letter}{k} " + " ".join(f_) for k, (_, f_) in enumerate(sorted(cards, key=lambda c: c[0]))]
    return out, renames


def canonical(text, where="netlist"):
    """(TEXT in canonical form, {subckt: {old node name: new}}) of an extracted netlist: each
    .subckt's body by _canonical_body; the .subckt and .ends lines, their '+' lines, and the
    comment and blank lines outside a .subckt as written; comment and blank lines inside one
    dropped; each element on one line, its fields one space apart.  Unreadable (naming WHERE and
    the line) for a card outside a .subckt, a nested or unclosed .subckt, a dot card other than
    .subckt/.ends, an element of another kind, a parasitic card without two nodes and a numeric
    value, or a name used twice in a .subckt."""
    out, body, head, renames = [], None, None, {}
    for n, raws, f_ in _records(text, where):
        key = f_[0].lower() if f_ else ""
        if body is None:
            if not f_:
                out += raws
            elif key == ".subckt" and len(f_) >= 2:
                out += raws
                body, head = [], (n, f_)
            elif key == ".subckt":
                raise Unreadable(f"{where}:{n}: .subckt without a name")
            else:
                raise Unreadable(f"{where}:{n}: '{f_[0]}' outside a .subckt")
        elif not f_:
            continue
        elif key == ".ends":
            lines, renames[head[1][1]] = _canonical_body({t for t in head[1][2:] if "=" not in t}, body, where)
            out += lines + raws
            body = None
        elif key.startswith("."):
            raise Unreadable(f"{where}:{n}: '{f_[0]}' inside the .subckt of line {head[0]}"
                             f"{' (no .ends before it)' if key == '.subckt' else ''}")
        else:
            body.append((n, f_))
    if body is not None:
        raise Unreadable(f"{where}:{head[0]}: .subckt without .ends")
    return "\n".join(out) + "\n", renames


def canonical_text(text, where="netlist"):
    """TEXT, an extracted netlist, in canonical form (canonical)."""
    return canonical(text, where)[0]


def canonicalize(src, dst):
    """Write the netlist SRC in canonical order (canonical_text) to DST (may be SRC)."""
    if not os.path.isfile(src):
        raise FileNotFoundError(f"no netlist '{src}'")
    try:
        with open(src, encoding="utf-8") as f:
            text = f.read()
    except UnicodeDecodeError as e:
        raise Unreadable(f"{shown(src)}: not text ({e})") from None
    out = canonical_text(text, shown(src))
    with open(dst, "w") as f:
        f.write(out)
    return out
