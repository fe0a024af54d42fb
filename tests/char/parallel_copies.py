"""n identical copies of a cell in parallel, as one instance: the independent benches' way of
writing a fan-out (tests/char/fo4_independent.py, cycle_independent.py; the benches of flow/char
write theirs otherwise, with current-controlled sources, so the two ways check each other).

multiplied(netlist, cell, n) is the text of .subckt CELL__xN: the cell's .subckt (read with
scripts/upduo/spice.py, the one reader of SPICE netlists) with every element card given m=n, so
that each resistor, capacitor and device stands for n of them in parallel and each node of the
cell for the n copies' alike nodes.  ngspice passes an m given on an X line to the element cards
of the .subckt it calls, one level deep: the kit's devices are .subckt wrappers of its transistor
models, so an m on the cell's instance reached the cell's R and C cards but not its transistors
(ngspice-45, `listing expand`: the M cards kept m=1), while an m on a device's X card reaches its
transistor.  Hence the multiplier on each card of a copy of the cell's .subckt.  The netlist must
be flat (no X card calling a .subckt of the file) and carry no m of its own: ValueError naming
it otherwise.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
from upduo import spice  # noqa: E402


def name(cell, n):
    """The .subckt name standing for n copies of cell (the cell itself for n = 1)."""
    return cell if n == 1 else f"{cell}__x{n}"


def multiplied(netlist, cell, n):
    cards = spice.cards(netlist)
    subs = {f_[1] for _, f_ in cards if f_[0].lower() == ".subckt" and len(f_) > 1}
    body = [f_ for sub, f_ in cards if sub == cell]
    if not body or body[0][0].lower() != ".subckt":
        raise ValueError(f"no .subckt {cell} in {netlist}")
    out = [" ".join([".subckt", name(cell, n)] + body[0][2:])]
    for f_ in body[1:]:
        if f_[0].startswith("."):
            continue
        if f_[0][0] in "Xx" and [t for t in f_ if "=" not in t][-1] in subs:
            raise ValueError(f"{netlist}: {cell} calls a .subckt of the file ({f_[0]}): not a "
                             f"flat netlist, no multiplied copy")
        if any(t.lower().startswith("m=") for t in f_):
            raise ValueError(f"{netlist}: {f_[0]} of {cell} has a multiplier of its own")
        out.append(" ".join(f_) + f" m={n}")
    return "\n".join(out + [f".ends {name(cell, n)}"]) + "\n"


def main(argv):
    """parallel_copies.py RUN_DIR: the helper's own cases (ctest char.parallel_copies.*): make's
    R+C netlist of upd_inv_1 multiplied by 4 (every element card m=4, the ports kept, nothing
    else changed), a nested netlist and a card with a multiplier of its own refused."""
    from upduo import products
    run = argv[0]
    os.makedirs(run, exist_ok=True)
    res = []
    net = products.rc_netlist("upd_inv_1")
    text = multiplied(net, "upd_inv_1", 4)
    path = os.path.join(run, "upd_inv_1__x4.spice")
    with open(path, "w") as f:
        f.write(text)
    orig = [f_ for sub, f_ in spice.cards(net) if sub == "upd_inv_1"]
    got = [f_ for sub, f_ in spice.cards(path) if sub == "upd_inv_1__x4"]
    res.append((got[0][2:] == orig[0][2:], f"upd_inv_1__x4 keeps the ports {' '.join(orig[0][2:])}"))
    elems = [(o, g) for o, g in zip(orig[1:], got[1:]) if not o[0].startswith(".")]
    res.append((len(got) == len(orig) and len(elems) > 0
                and all(g == o + ["m=4"] for o, g in elems),
                f"each of the {len(elems)} element cards of upd_inv_1 gets m=4 and nothing else"))
    for case, body, want in (
            ("nested", ".subckt top a b\nX1 a b inner\n.ends\n.subckt inner a b\nR1 a b 1k\n.ends\n",
             "not a flat netlist"),
            ("own_m", ".subckt top a b\nR1 a b 1k m=2\nC1 a b 1f\n.ends\n", "multiplier of its own")):
        p = os.path.join(run, f"{case}.spice")
        with open(p, "w") as f:
            f.write(body)
        try:
            multiplied(p, "top", 3)
            res.append((False, f"{case}: refused"))
        except ValueError as e:
            res.append((want in str(e), f"{case}: refused naming it ({e})"))
    for ok, text in res:
        print("PASS" if ok else "FAIL", text)
    bad = sum(1 for ok, _ in res if not ok)
    print(f"{len(res) - bad} passed, {bad} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    from upduo import kit
    kit.guard("parallel_copies.py")
    if len(sys.argv) != 2:
        sys.stderr.write("usage: parallel_copies.py RUN_DIR\n")
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
