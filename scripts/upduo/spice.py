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
