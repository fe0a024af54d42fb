"""Damaged copies of an extracted netlist for the tests: a whole class of elements lost.

copy(src, out, kind) writes a copy of the netlist src to out (in a run folder, never in the tree)
with one damage, and returns how many cards it changed (ValueError when it changed none: the
damage would not be there):
  no_capacitors   every C card removed (an extraction that produced no parasitic capacitance)
  no_resistors    every R card removed (an R+C extraction without its parasitic resistance)
  zero_capacitors every C card's value written 0 (capacitors of no capacitance)
  no_devices      every X and M card removed (an extraction that lost its devices)
The cards are told apart by their first letter; '+' continuation lines go with their card.
"""
import os

KINDS = ("no_capacitors", "no_resistors", "zero_capacitors", "no_devices")
LETTERS = {"no_capacitors": "Cc", "no_resistors": "Rr", "zero_capacitors": "Cc", "no_devices": "XxMm"}


def copy(src, out, kind):
    if kind not in KINDS:
        raise ValueError(f"unknown netlist damage '{kind}' (one of {', '.join(KINDS)})")
    if os.path.abspath(out) == os.path.abspath(src):
        raise ValueError(f"a damaged copy must not overwrite its source {src}")
    with open(src) as f:
        lines = f.read().splitlines()
    res, changed, in_card = [], 0, False
    for line in lines:
        if line.startswith("+"):
            if not in_card:
                res.append(line)
            continue
        in_card = bool(line) and line[0] in LETTERS[kind]
        if not in_card:
            res.append(line)
            continue
        changed += 1
        if kind == "zero_capacitors":
            f_ = line.split()
            if len(f_) < 4:
                raise ValueError(f"{src}: capacitor card without a value: {line}")
            f_[3] = "0"
            res.append(" ".join(f_))
            in_card = False
    if not changed:
        raise ValueError(f"{src}: no card to damage ({kind}): the copy would be whole")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(res) + "\n")
    return changed
