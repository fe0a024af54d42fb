"""Extracted netlists in one canonical order: two extractions of one layout are the same file.

Magic writes the elements of one extraction in another order on each run (the coupling
capacitors, and the two nodes of a capacitor), and ngspice's figures follow the order in their
last digits; extract.sh writes every netlist it accepts in the canonical order of
scripts/upduo/spice.py (canonical_text, through flow/signoff/canonical.py).

Usage: test_canonical.py CASE TOP RUN_DIR      (TOP '-' for the cases that need none)
RUN_DIR is emptied first.  Prints PASS/FAIL.

  extraction_twice_is_byte_identical  TOP
      extract.sh on build/gds/TOP.gds twice, into two run folders, in rc and in lvs mode: the two
      netlists of a mode are byte-identical, the rc one also to `make`'s (build/extract/TOP.rc.spice),
      and each holds the same circuit as Magic's own netlist of its run (whether Magic's two
      differed is printed).
  canonical_netlist_ignores_element_order  -
      `make`'s R+C netlists of upd_inv_1, upd_wddl_and2_1 and the kit's sky130_fd_sc_hd__and2_1,
      and tests/cases/signoff/canonical_two_subckts.spice (two .subckt blocks, '+' lines), each
      written in three other orders as Magic would (fixed seeds: element cards shuffled within each
      .subckt, the nodes of R and C cards swapped at random, R and C renamed in the new order, some
      cards split onto '+' lines): canonical_text of each is byte-identical to that of the netlist,
      and holds the same circuit.
  canonical_netlist_is_a_fixed_point  -
      the same netlists: the canonical text put in canonical order again is unchanged (canonical.py
      run on its own output writes the same bytes).
  canonical_netlist_refuses_unreadable_netlist  -
      netlists it cannot read are refused, naming the file and line (canonical.py exit 1, no
      output file); a missing file is exit 2.
  extract_refuses_netlist_it_cannot_canonicalize  -
      the planted extract_writes_unreadable_netlist.patch (an inductor card, a kind no extraction
      writes, in upd_inv_1's R+C netlist): extract.sh exits 1 naming the card, writes no output
      and keeps Magic's netlist as refused.spice.
  every_netlist_of_make_is_canonical_and_the_same_circuit  -
      every R+C netlist `make` extracted (each cell, row, the array, the kit's cells) is the
      canonical text of Magic's netlist of that extraction (kept in its run folder; the canonical
      text is a fixed point: canonical_netlist_is_a_fixed_point) and holds the same circuit.
The same circuit: the same .subckt lines in the same order, and in each .subckt the same multiset
of elements (a device or subcircuit card as written, its name too; an R or C card as its letter,
its two nodes unordered, its value as a number and the rest of its fields), read with spice.cards.
"""
import collections
import filecmp
import os
import random
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
PY = sys.executable
SO = os.path.join(REPO, "flow", "signoff")
CASES_DIR = os.path.join(REPO, "tests", "cases", "signoff")
sys.path.insert(0, HERE)
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.join(REPO, "tests"))

from scripts.upduo import cells as cellsmod, products, spice  # noqa: E402
from test_signoff import need, sh, top_gds  # noqa: E402  (the sign-off harness's helpers)

SEEDS = (16, 17, 18)
KIT_CELL = "sky130_fd_sc_hd__and2_1"
CASE_NETLIST = os.path.join(CASES_DIR, "canonical_two_subckts.spice")


def text_of(path):
    need(os.path.isfile(path), f"no {os.path.relpath(path, REPO)} (`make` extracts it)")
    with open(path) as f:
        return f.read()


def circuit(path, renames=None):
    """(.subckt cards in order, {subckt: Counter of element signatures}, {subckt: node names}) of
    a netlist file, its nodes renamed by RENAMES ({subckt: {old: new}}) first."""
    heads, elems, nodes = [], collections.defaultdict(collections.Counter), collections.defaultdict(set)
    for sub, f_ in spice.cards(path):
        key = f_[0].lower()
        if key == ".subckt":
            heads.append(tuple(f_))
            continue
        if key == ".ends":
            continue
        ren = (renames or {}).get(sub, {})
        f_ = [f_[0]] + [ren.get(t, t) if "=" not in t else t for t in f_[1:]]
        if f_[0][0].upper() in "RC":
            nodes[sub].update(f_[1:3])
            elems[sub][(f_[0][0].upper(), tuple(sorted(f_[1:3])), spice.number(f_[3]), tuple(f_[4:]))] += 1
        else:
            nodes[sub].update(t for t in f_[1:] if "=" not in t)
            elems[sub][tuple(f_)] += 1
    return heads, dict(elems), dict(nodes)


def same_circuit(a, b, renames=None):
    """The netlist file B is the netlist file A with its split nodes renamed (NET.tK, NET.nK, not a
    port): the renaming canonical() reports for A (RENAMES when given) is one-to-one, keeps each
    node's NET and letter, takes no name A keeps, and turns A's elements into B's exactly.
    Returns A's element count."""
    if renames is None:
        _, renames = spice.canonical(text_of(a), a)
    heads, raw_elems, raw_nodes = circuit(a)
    for sub, ren in renames.items():
        ports = set(t for h in heads if h[1] == sub for t in h[2:])
        for old, new in ren.items():
            mo, mn = spice.SPLIT_NODE.match(old), spice.SPLIT_NODE.match(new)
            need(mo and mn and mo.groups()[:2] == mn.groups()[:2] and old not in ports,
                 f"{a}: .subckt {sub}: {old} renamed {new}: not a split node of the same net")
        need(len(set(ren.values())) == len(ren), f"{a}: .subckt {sub}: two nodes renamed alike")
        kept = raw_nodes.get(sub, set()) - set(ren)
        need(not (kept & set(ren.values())), f"{a}: .subckt {sub}: renamed onto a name kept: "
                                             f"{sorted(kept & set(ren.values()))[:3]}")
    ca, cb = circuit(a, renames), circuit(b)
    need(ca[0] == cb[0], f"{a} and {b}: other .subckt lines: {ca[0]} / {cb[0]}")
    for sub in set(ca[1]) | set(cb[1]):
        x, y = ca[1].get(sub, collections.Counter()), cb[1].get(sub, collections.Counter())
        need(x == y, f"{a} and {b}: other elements in .subckt {sub}: only in the first "
                     f"{list((x - y).elements())[:3]}, only in the second {list((y - x).elements())[:3]}")
    return sum(sum(c.values()) for c in raw_elems.values())


def permuted(text, rng):
    """TEXT written in another form, as Magic would write it: in each .subckt the split nodes
    (NET.tK, NET.nK, not a port) renumbered at random within their NET and letter, the element
    cards shuffled, R and C nodes swapped at random and R, C renamed in the new order, some cards
    split onto a '+' line; the lines outside the .subckt bodies (the .subckt lines and their '+'
    lines too) as they are."""
    out, body, ports = [], None, set()
    for raw in text.splitlines():
        f_ = raw.split()
        if body is None:
            out.append(raw)
            if f_ and f_[0].lower() == ".subckt":
                body, ports = [], set(f_[2:])
        elif raw.startswith("+") and not body:
            out.append(raw)                                  # the .subckt line's own '+' lines
            ports.update(raw[1:].split())
        elif raw.startswith("+"):
            body[-1] += raw[1:].split()
        elif f_ and f_[0].lower() == ".ends":
            groups = collections.defaultdict(set)
            for g in body:
                for t in g[1:]:
                    m = spice.SPLIT_NODE.match(t)
                    if m and t not in ports and "=" not in t:
                        groups[m.groups()[:2]].add(t)
            ren = {}
            for (net, letter), names in sorted(groups.items()):
                numbers = sorted(int(spice.SPLIT_NODE.match(t).group(3)) for t in names)
                rng.shuffle(numbers)
                ren.update({t: f"{net}.{letter}{k}" for t, k in zip(sorted(names), numbers)})
            rng.shuffle(body)
            count = {"R": 0, "C": 0}
            for f_ in body:
                f_ = [f_[0]] + [ren.get(t, t) for t in f_[1:]]
                letter = f_[0][0].upper()
                if letter in count:
                    if rng.random() < 0.5:
                        f_[1], f_[2] = f_[2], f_[1]
                    f_[0] = f"{letter}{count[letter]}"
                    count[letter] += 1
                if len(f_) > 4 and not f_[0].startswith("*") and rng.random() < 0.3:
                    k = rng.randrange(3, len(f_))
                    out += [" ".join(f_[:k]), "+ " + " ".join(f_[k:])]
                else:
                    out.append(" ".join(f_))
            out.append(raw)
            body = None
        elif f_:
            body.append(f_)
    return "\n".join(out) + "\n"


def inputs():
    return [products.rc_netlist("upd_inv_1"), products.rc_netlist("upd_wddl_and2_1"),
            products.kit_rc_netlist(KIT_CELL), CASE_NETLIST]


def write(path, text):
    with open(path, "w") as f:
        f.write(text)
    return path


# ----------------------------------------------------------------------------- cases
def extraction_twice_is_byte_identical(top, run):
    gds = top_gds(top)
    for mode in ("rc", "lvs"):
        outs, raws = [], []
        for k in ("first", "second"):
            out, work = os.path.join(run, k, f"{top}.{mode}.spice"), os.path.join(run, k, f"extract_{mode}")
            rc, o = sh(["bash", os.path.join(SO, "extract.sh"), gds, top, mode, out, work])
            need(rc == 0 and os.path.isfile(out), f"extract.sh {top} {mode} ({k}): rc {rc}: {o}")
            raw = os.path.join(work, f"netlist_{mode}.spice")
            need(os.path.isfile(raw), f"extract.sh kept no netlist of Magic's in {work}")
            n = same_circuit(raw, out)
            outs.append(out)
            raws.append(raw)
        need(filecmp.cmp(outs[0], outs[1], shallow=False),
             f"{top} {mode}: two extractions differ: {outs[0]} {outs[1]}")
        magic_same = filecmp.cmp(raws[0], raws[1], shallow=False)
        print(f"{top} {mode}: two extractions byte-identical ({n} elements; Magic's own netlists "
              f"{'identical' if magic_same else 'differ'})")
        if mode == "rc":
            made = products.rc_netlist(top)
            text_of(made)
            need(filecmp.cmp(outs[0], made, shallow=False),
                 f"{top}: the extraction here differs from `make`'s {os.path.relpath(made, REPO)}")
            print(f"{top} rc: byte-identical to `make`'s {os.path.relpath(made, REPO)}")


def canonical_netlist_ignores_element_order(_top, run):
    for src in inputs():
        text = text_of(src)
        canon = spice.canonical_text(text, src)
        ref = write(os.path.join(run, os.path.basename(src) + ".canonical"), canon)
        n = same_circuit(src, ref)
        for seed in SEEDS:
            other = permuted(text, random.Random(seed))
            need(other != text, f"{src}: seed {seed} wrote the netlist in the same order")
            p = write(os.path.join(run, f"{os.path.basename(src)}.seed{seed}"), other)
            got = spice.canonical_text(other, p)
            need(got == canon, f"{src}: seed {seed}: the canonical text of the shuffled netlist differs "
                               f"(compare {write(p + '.canonical', got)} with {ref})")
            same_circuit(p, ref)
        print(f"{os.path.relpath(src, REPO)}: {n} elements, in {len(SEEDS)} other orders "
              f"(seeds {', '.join(map(str, SEEDS))}): one canonical text, the same circuit")


def canonical_netlist_is_a_fixed_point(_top, run):
    for src in inputs():
        canon = spice.canonical_text(text_of(src), src)
        need(spice.canonical_text(canon, src) == canon, f"{src}: the canonical text changes when put in order again")
        once = write(os.path.join(run, os.path.basename(src) + ".once"), canon)
        twice = os.path.join(run, os.path.basename(src) + ".twice")
        rc, o = sh([PY, os.path.join(SO, "canonical.py"), once, twice])
        need(rc == 0 and filecmp.cmp(once, twice, shallow=False), f"canonical.py on {once}: rc {rc} {o}")
        print(f"{os.path.relpath(src, REPO)}: canonical text unchanged by a second pass (canonical.py too)")


BAD = [  # (name, text, what the refusal names)
    ("continuation_first", "+ A B\n.subckt c A\n.ends\n", ":1: continuation line with no card before it"),
    ("continuation_after_comment", ".subckt c A\n* note\n+ A\n.ends\n",
     ":3: continuation line with no card before it"),
    ("element_outside_subckt", "* x\nC0 A B 1f\n", ":2: 'C0' outside a .subckt"),
    ("ends_outside_subckt", ".subckt c A\n.ends\n.ends\n", ":3: '.ends' outside a .subckt"),
    ("nested_subckt", ".subckt a A\n.subckt b B\n.ends\n.ends\n",
     ":2: '.subckt' inside the .subckt of line 1 (no .ends before it)"),
    ("unclosed_subckt", ".subckt a A\nC0 A VNB 1f\n", ":1: .subckt without .ends"),
    ("subckt_without_name", "* x\n.subckt\n.ends\n", ":2: .subckt without a name"),
    ("dot_card_in_subckt", ".subckt a A\n.include x.spice\n.ends\n", ":2: '.include' inside the .subckt of line 1"),
    ("element_of_unknown_kind", ".subckt a A\nL0 A VNB 1n\n.ends\n",
     ":2: element L0: kind 'L' is not one an extraction writes"),
    ("capacitor_without_value", ".subckt a A B\nC0 A B\n.ends\n",
     ":2: C0: a two-terminal card needs two nodes and a value"),
    ("capacitor_value_not_a_number", ".subckt a A B\nC0 A B 0.26ff0\n.ends\n", ":2: C0: value '0.26ff0' is not a number"),
    ("resistor_value_not_a_number", ".subckt a A B\nR3 A B\n+ ohm\n.ends\n", ":2: R3: value 'ohm' is not a number"),
    ("device_without_model", ".subckt a A\nX0 A\n.ends\n", ":2: X0: a device card needs nodes and a model"),
    ("name_used_twice", ".subckt a A B\nC0 A B 1f\nc0 A VNB 2f\n.ends\n", ":3: element c0 named twice (line 2 too)"),
]


def canonical_netlist_refuses_unreadable_netlist(_top, run):
    for name, text, want in BAD:
        p = write(os.path.join(run, f"{name}.spice"), text)
        try:
            spice.canonical_text(text, p)
            need(False, f"{name}: canonical_text read it")
        except spice.Unreadable as e:
            need(f"{p}{want}" in str(e), f"{name}: refused with '{e}', not naming '{p}{want}'")
        out = os.path.join(run, f"{name}.out.spice")
        rc, o = sh([PY, os.path.join(SO, "canonical.py"), p, out])
        need(rc == 1 and want in o and not os.path.exists(out), f"canonical.py {name}: rc {rc}: {o}")
        print(f"{name}: refused: {o.strip()}")
    p = os.path.join(run, "not_text.spice")
    with open(p, "wb") as f:
        f.write(b".subckt a A\nC0 A \xff\xfe 1f\n.ends\n")
    rc, o = sh([PY, os.path.join(SO, "canonical.py"), p, os.path.join(run, "x.spice")])
    need(rc == 1 and "not text" in o, f"canonical.py on bytes that are not text: rc {rc}: {o}")
    print(f"not_text: refused: {o.strip()}")
    rc, o = sh([PY, os.path.join(SO, "canonical.py"), os.path.join(run, "none.spice"), os.path.join(run, "x.spice")])
    need(rc == 2 and "no netlist" in o, f"canonical.py on a missing file: rc {rc}: {o}")
    rc, o = sh([PY, os.path.join(SO, "canonical.py"), os.path.join(run, "none.spice")])
    need(rc == 2 and "usage" in o, f"canonical.py with one argument: rc {rc}: {o}")
    print("a missing file and bad arguments: exit 2")


def extract_refuses_netlist_it_cannot_canonicalize(_top, run):
    import planted
    top = "upd_inv_1"
    so = planted.copy_tree(run, os.path.join("flow", "signoff"))
    planted.apply(run, os.path.join(CASES_DIR, "extract_writes_unreadable_netlist.patch"))
    out, work = os.path.join(run, f"{top}.rc.spice"), os.path.join(run, "extract")
    rc, o = sh(["bash", os.path.join(so, "extract.sh"), top_gds(top), top, "rc", out, work])
    print(o)
    need(rc == 1, f"extract.sh passed a netlist with an inductor card (rc {rc})")
    need("netlist (rc) refused: canonical.py: cannot read the netlist:" in o
         and "element Lplanted: kind 'L' is not one an extraction writes" in o, "refused, but not for the inductor card")
    need(not os.path.exists(out), f"the refused netlist was written to {out}")
    need(os.path.isfile(os.path.join(work, "refused.spice")), "Magic's netlist is not kept as refused.spice")
    need(not os.path.exists(os.path.join(work, "canonical_rc.spice")), "a canonical netlist is left in the run folder")


def every_netlist_of_make_is_canonical_and_the_same_circuit(_top, _run):
    tops = [c["name"] for c in cellsmod.read()]
    paths = [(t, products.rc_netlist(t), products.magic_rc_netlist(t)) for t in tops + [f"row_{c}" for c in tops] + ["array"]]
    kit = sorted(f[:-len(".rc.spice")] for f in os.listdir(products.KIT_EXTRACT) if f.endswith(".rc.spice")) \
        if os.path.isdir(products.KIT_EXTRACT) else []
    need(kit, f"no kit R+C netlist in {os.path.relpath(products.KIT_EXTRACT, REPO)} (`make` extracts them)")
    paths += [(c, products.kit_rc_netlist(c), products.magic_rc_netlist(c, kit=True)) for c in kit]
    for top, made, raw in paths:
        canon, renames = spice.canonical(text_of(raw), raw)
        need(canon == text_of(made),
             f"{os.path.relpath(made, REPO)} is not the canonical text of Magic's {os.path.relpath(raw, REPO)}")
        n = same_circuit(raw, made, renames)
        print(f"{os.path.relpath(made, REPO)}: canonical, {n} elements, the same circuit as Magic's "
              f"{os.path.relpath(raw, REPO)}")


CASES = {f.__name__: f for f in (extraction_twice_is_byte_identical, canonical_netlist_ignores_element_order,
                                  canonical_netlist_is_a_fixed_point, canonical_netlist_refuses_unreadable_netlist,
                                  extract_refuses_netlist_it_cannot_canonicalize,
                                  every_netlist_of_make_is_canonical_and_the_same_circuit)}


def main(argv):
    if len(argv) != 4 or argv[1] not in CASES:
        sys.stderr.write(__doc__)
        return 2
    case, top, run = argv[1:]
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        CASES[case](top, run)
    except (AssertionError, ValueError, OSError) as e:
        print(f"FAIL {case} {top}: {e}")
        return 1
    print(f"PASS {case} {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
