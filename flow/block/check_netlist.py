#!/usr/bin/env python3
"""The block's mapped netlist against the function the block states, before routing.

Usage: check_netlist.py OUT.rpt [--netlist V] [--spec SPEC] [--cells CELLS.tsv] [--lib LIB]
Defaults: flow/block/upd_block.v; spec/block.spec; spec/cells.tsv; the regenerated typical
Liberty build/views/lib/upduo__tt_025C_1v80.lib (the cells' view the flow reads).

Why: the routed block's LVS compares the layout with the netlist that was routed, and the flow's
own checks compare the routed netlist with the given one; a netlist damaged before routing
passes both.  Its reference is the function spec/block.spec states (`function` records); this
check holds the netlist to it, and block.mk starts the flow only when it passes.

Read through the project's readers: the netlist by flow/block/v2spice.py's Verilog reader, the
spec by scripts/upduo/blockspec.py, the cell list by scripts/upduo/cells.py, the Liberty by
scripts/upduo/liberty.py; each cell's pins, their directions and each output's function are the
Liberty's, evaluated by flow/char/charlib.py (the Liberty expression evaluator).  A cell is
dual-rail when its signal pins are all BASE_T / BASE_F pairs, single-rail when none is
(docs/conventions.md; charlib.rail_pairs).

Checks (one PASS / FAIL line each, naming what it read):
  - cells: every instance a logic cell of the cell list and of the Liberty, of a form described
    here (dual-rail or single-rail, no clock), every pin it names a signal pin of the cell, each
    instance name once;
  - ports: every port bit a rail of a pair P_t / P_f of the same width and direction
    (docs/conventions.md), no inout;
  - nets: every net name a plain bit (a bus port only bit by bit, within its range); every net
    driven by exactly one driver (a top input bit or a cell output): none undriven, none driven
    twice; every cell input connected; every top input read; every top output driven; every
    cell output reaching a cell input or a top output (a rail that reaches nothing loads its pair
    unevenly); no combinational loop;
  - rail pairs: every input pair of every dual-rail cell and every output pair of the block is
    driven by one origin -- the X_T / X_F (BASE_T / BASE_F) outputs of one dual-rail cell, or
    one input pair of the block -- one rail from each of its rails (true from true, or swapped:
    in dual-rail logic a swap of the rails is an inversion, legal, and the function check below
    decides whether it is the stated one; both rails from one rail is a fault), each rail
    through the same single-rail cells in the same order (one input, one output each: the rails
    stay mirror images of each other; rails through different cells load and delay the pair
    differently depending on which rail the data raises) and through an even number of
    inverting ones (an inverted rail is 1 in the spacer);
  - function, exhaustively over the 2^N values of the N input pair bits, with the cells'
    functions: each output pair carries the valid code of its spec expression (every input pair
    at its valid code); every output pair is the spacer with every input pair at the spacer; on
    every way from the spacer to each code (3^N states, each input pair at the spacer or at its
    code; one pair evaluating at a time) no output rail and no rail of a dual-rail cell's pin
    falls, and no dual-rail pin pair is ever at 1 1; at every code every dual-rail pin pair
    holds a valid code.  N above MAX_BITS is not evaluated (a FAIL: undecided).  The function
    is evaluated only when the cells and nets above allow it (else a FAIL says why).
The report ends "result: PASS" or "result: FAIL" (flow/signoff/verdict.py reads it).
Exit 0 / 1 (pass / a finding); 2 on bad input -- a missing or unreadable netlist, spec, cell
list or Liberty, a garbled record or expression -- with the error written to the report as a
FAIL too; 2 on an unknown kit, before anything is written.
"""
import argparse
import os
import re
import sys

sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, "flow", "char"))

from upduo import blockspec, cells as cell_list, kit, liberty, products  # noqa: E402
from v2spice import NetlistError, read_module  # noqa: E402
import charlib  # noqa: E402

MAX_BITS = 10          # 3^10 = 59049 states: the largest exhaustive evaluation run here (the block: 8)
SHOW = 4               # examples named per finding
BIT = re.compile(r"^([A-Za-z_][\w$]*)(?:\[(\d+)\])?$")
PORT_RAIL = re.compile(r"^(.+)_([tf])$")


class BadInput(ValueError):
    pass


# ---------------------------------------------------------------- the cells

class Model:
    """A cell as the Liberty states it: signal pins by direction, output functions as truth
    tables over the inputs, dual-rail pairs."""

    def __init__(self, name, group):
        self.name = name
        self.inputs, self.outputs, self.supplies = [], [], {g.name for g in group.find("pg_pin")}
        for pin in group.find("pin"):
            d = str(pin.get("direction", "")).strip('"')
            if d == "input":
                self.inputs.append(pin.name)
            elif d == "output":
                self.outputs.append(pin.name)
            else:
                raise BadInput(f"Liberty cell {name}: pin {pin.name} direction '{d}' not described")
        self.table = {}
        funcs = {}
        for o in self.outputs:
            fn = str(group.one("pin", o).get("function", "")).strip('"')
            if not fn:
                raise BadInput(f"Liberty cell {name}: output {o} has no function")
            funcs[o] = fn
        for st in charlib.states(self.inputs):
            try:
                key = tuple(st[p] for p in self.inputs)
                self.table[key] = tuple(int(charlib.evaluate(funcs[o], st)) for o in self.outputs)
            except ValueError as e:
                raise BadInput(f"Liberty cell {name}: {e}") from None
        self.functions = funcs
        pins = self.inputs + self.outputs
        try:
            self.in_pairs = charlib.rail_pairs(self.inputs)
            self.out_pairs = charlib.rail_pairs(self.outputs)
        except ValueError as e:
            self.form = f"a pin without its partner ({e})"
            return
        railed = {p for pr in self.in_pairs + self.out_pairs for p in pr}
        if pins and railed == set(pins):
            self.form = "dual"
        elif not railed and len(self.inputs) >= 1 and len(self.outputs) >= 1:
            self.form = "single"
        else:
            self.form = "pins " + " ".join(p for p in pins if p not in railed) + " beside dual-rail pairs"

    def inverting(self):
        """For a one-input one-output single-rail cell: True (inverter), False (buffer), None."""
        if len(self.inputs) != 1 or len(self.outputs) != 1:
            return None
        lo, hi = self.table[(0,)][0], self.table[(1,)][0]
        return None if lo == hi else bool(lo)


def read_models(lib_path, cells_path):
    lib = liberty.read(lib_path)
    listed = {c["name"]: c["kind"] for c in cell_list.read(cells_path)}
    groups = {g.name: g for g in lib.find("cell")}
    return listed, groups


# ---------------------------------------------------------------- the block

def port_pairs(ports, check):
    """{pair bit name: (true bit, false bit)} by direction, from the ports' P_t / P_f names."""
    by_name = {n: (d, bits) for n, d, bits in ports}
    pairs = {"input": {}, "output": {}}
    lone, ok = [], True
    for n, d, bits in ports:
        m = PORT_RAIL.match(n)
        mate = f"{m.group(1)}_{'f' if m.group(2) == 't' else 't'}" if m else None
        if d == "inout":
            check(False, f"port {n}: inout, not described (a block input or output pair)")
            ok = False
            continue
        if not m or mate not in by_name:
            lone.append(n)
            continue
        md, mbits = by_name[mate]
        if md != d or len(mbits) != len(bits) or [b[len(n):] for b in bits] != [b[len(mate):] for b in mbits]:
            check(False, f"ports {n} and {mate}: not a pair (direction {d} / {md}, "
                         f"{len(bits)} / {len(mbits)} bits)")
            ok = False
            continue
        if m.group(2) != "t":
            continue
        for b, mb in zip(bits, mbits):
            pairs[d][m.group(1) + b[len(n):]] = (b, mb)
    n_pairs = sum(len(v) for v in pairs.values())
    check(not lone, f"ports: {n_pairs} rail pairs (P_t / P_f, docs/conventions.md)"
                    + (f"; not a rail of a pair: {' '.join(lone)}" if lone else ""))
    return pairs, ok and not lone


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("report")
    ap.add_argument("--netlist", default=os.path.join(REPO, "flow", "block", "upd_block.v"))
    ap.add_argument("--spec", default=blockspec.SPEC)
    ap.add_argument("--cells", default=cell_list.TSV)
    ap.add_argument("--lib", default=products.liberty("tt_025C_1v80"))
    a = ap.parse_args()
    lines, failed = [], [False]

    def check(ok, what):
        failed[0] |= not ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {what}")

    def finish(code):
        lines.append(f"result: {'FAIL' if failed[0] else 'PASS'}")
        with open(a.report, "w") as f:
            f.write("\n".join(lines) + "\n")
        sys.stdout.write("\n".join(lines) + "\n")
        return code

    try:
        for p in (a.netlist, a.spec, a.cells, a.lib):
            if not os.path.isfile(p):
                raise BadInput(f"no file '{p}'")
        functions = blockspec.read(a.spec)["function"]
        listed, groups = read_models(a.lib, a.cells)
        top, ports, insts = read_module(a.netlist)
    except (BadInput, NetlistError, ValueError, OSError) as e:
        check(False, f"input: {e}")
        sys.stderr.write(f"check_netlist.py: error: {e}\n")
        return finish(2)
    lines.append(f"netlist {a.netlist}: module {top}, {len(insts)} instances; spec {a.spec}; "
                 f"cells {a.cells}; Liberty {a.lib}")
    try:
        result = check_netlist(ports, insts, functions, listed, groups, check)
    except BadInput as e:
        check(False, f"input: {e}")
        sys.stderr.write(f"check_netlist.py: error: {e}\n")
        return finish(2)
    return finish(1 if failed[0] or not result else 0)


def names_of(ends):
    return " ".join(f"port {b}" if i == "port" else f"{i}.{b}" for i, b in ends)


def show(items):
    items = list(items)
    return "; ".join(items[:SHOW]) + (f"; ... ({len(items)} in all)" if len(items) > SHOW else "")


def check_netlist(ports, insts, functions, listed, groups, check):
    # ---- cells
    models, bad_cells = {}, []
    for cell in sorted({c for c, _, _ in insts}):
        kind = listed.get(cell)
        if kind is None:
            bad_cells.append(f"{cell} (not in the cell list)")
        elif kind != "logic":
            bad_cells.append(f"{cell} ({kind} cell, not a combinational logic cell)")
        elif cell not in groups:
            bad_cells.append(f"{cell} (no cell group in the Liberty)")
        else:
            m = Model(cell, groups[cell])
            if m.form not in ("dual", "single"):
                bad_cells.append(f"{cell} ({m.form}: not described here)")
            else:
                models[cell] = m
    check(not bad_cells, f"cells: {' '.join(f'{c} ({models[c].form}-rail)' for c in sorted(models))}"
                         + (f"; not allowed: {show(bad_cells)}" if bad_cells else ""))
    names, twice = set(), []
    for _, i, _ in insts:
        if i in names:
            twice.append(i)
        names.add(i)
    check(not twice, f"instances: {len(insts)}, each name once" + (f"; twice: {' '.join(twice)}" if twice else ""))

    # ---- ports and net names
    pairs, ports_ok = port_pairs(ports, check)
    bits_dir = {b: d for _, d, bits in ports for b in bits}
    buses = {n: bits for n, _, bits in ports if bits != [n]}
    bad_names = []
    for cell, inst, conns in insts:
        for pin, net in conns.items():
            if net is None:
                continue
            m = BIT.match(net)
            if not m:
                bad_names.append(f"{inst}.{pin}: '{net}' is not a net name")
            elif m.group(1) in buses and net not in bits_dir:
                bad_names.append(f"{inst}.{pin}: '{net}' is not a bit of bus {m.group(1)}"
                                 f" ({buses[m.group(1)][0]} .. {buses[m.group(1)][-1]})")
            elif net in buses:
                bad_names.append(f"{inst}.{pin}: the whole bus {net} on one pin")
    check(not bad_names, "net names: every connection one bit" + (f"; not: {show(bad_names)}" if bad_names else ""))

    # ---- pins, drivers, readers
    drivers, readers = {}, {}  # net -> [("port", bit) | (instance, pin)]
    for b, d in bits_dir.items():
        (drivers if d == "input" else readers).setdefault(b, []).append(("port", b))
    bad_pins, floating, open_out = [], [], []
    for cell, inst, conns in insts:
        m = models.get(cell)
        if m is None:
            continue
        for pin in conns:
            if pin not in m.inputs + m.outputs:
                what = "a supply pin" if pin in m.supplies else "no pin of the cell"
                bad_pins.append(f"{inst}.{pin} ({cell}: {what})")
        for pin in m.inputs:
            net = conns.get(pin)
            if net is None:
                floating.append(f"{inst}.{pin} ({'written open' if pin in conns else 'not connected'})")
            else:
                readers.setdefault(net, []).append((inst, pin))
        for pin in m.outputs:
            net = conns.get(pin)
            if net is None:
                open_out.append(f"{inst}.{pin}")
            else:
                drivers.setdefault(net, []).append((inst, pin))
    check(not bad_pins, "pins: every pin named a signal pin of its cell"
                        + (f"; not: {show(bad_pins)}" if bad_pins else ""))
    check(not floating, "cell inputs: every one connected" + (f"; floating: {show(floating)}" if floating else ""))
    nets = sorted(set(drivers) | set(readers))
    undriven = [n for n in nets if not drivers.get(n)]
    multi = [n for n in nets if len(drivers.get(n, [])) > 1]
    out_undriven = [b for b in undriven if bits_dir.get(b) == "output"]
    check(not out_undriven, f"top outputs: every one driven"
                            + (f"; undriven: {' '.join(out_undriven)}" if out_undriven else ""))
    inner = [n for n in undriven if n not in out_undriven]
    check(not inner, f"read nets: {len(nets)}, every one driven"
                     + (f"; undriven: {show(f'{n} (read by {names_of(readers[n])})' for n in inner)}"
                        if inner else ""))
    check(not multi, "drivers: no net driven twice"
                     + (f"; {show(f'{n} by {names_of(drivers[n])}' for n in multi)}" if multi else ""))
    unused_in = [b for b, d in bits_dir.items() if d == "input" and not readers.get(b)]
    check(not unused_in, "top inputs: every one read" + (f"; unused: {' '.join(unused_in)}" if unused_in else ""))
    dangling = [f"{n} ({names_of(drivers[n])})" for n in nets
                if drivers.get(n) and not readers.get(n) and bits_dir.get(n) != "input"]
    dangling += [f"{p} (open)" for p in open_out]
    check(not dangling, "cell outputs: every one reaches a cell input or a top output"
                        + (f"; reaching nothing: {show(dangling)}" if dangling else ""))

    # ---- order of evaluation (no loop)
    by_inst = {i: (c, conns) for c, i, conns in insts if c in models}
    driver_inst = {}
    for i, (c, conns) in by_inst.items():
        for pin in models[c].outputs:
            if conns.get(pin) is not None:
                driver_inst.setdefault(conns[pin], i)
    order, state = [], {}

    def visit(i, path):
        if state.get(i) == 2:
            return True
        if state.get(i) == 1:
            loop.append(" -> ".join(path[path.index(i):] + [i]))
            return False
        state[i] = 1
        c, conns = by_inst[i]
        ok = True
        for pin in models[c].inputs:
            src = driver_inst.get(conns.get(pin))
            if src is not None:
                ok &= visit(src, path + [i])
        state[i] = 2
        order.append(i)
        return ok

    loop = []
    for i in by_inst:
        visit(i, [])
    check(not loop, "loops: no combinational loop" + (f"; loop: {show(loop)}" if loop else ""))

    # ---- rail pairs
    sound = ports_ok and not (bad_cells or twice or bad_names or bad_pins or floating or undriven or multi
                              or loop)
    rail_faults, swapped, checked = [], [], 0

    def origin(net, seen=()):
        """(origin, rail T|F, chain of single-rail cells) of a net with one driver, or a str."""
        ds = drivers.get(net, [])
        if len(ds) != 1:
            return f"{net} has {len(ds)} drivers"
        inst, pin = ds[0]
        if inst == "port":
            b = pin
            for name, (t, f) in pairs["input"].items():
                if b in (t, f):
                    return (f"input pair {name}", "T" if b == t else "F", ())
            return f"{b} is no rail of an input pair"
        c, conns = by_inst[inst]
        m = models[c]
        if m.form == "dual":
            for t, f in m.out_pairs:
                if pin in (t, f):
                    return (f"{inst} ({c}) {t[:-2]}", "T" if pin == t else "F", ())
        if m.inverting() is None:
            return f"{net} comes from {inst} ({c}), a single-rail cell of {len(m.inputs)} inputs"
        if inst in seen:
            return f"{net}: a loop through {inst}"
        src = origin(conns[m.inputs[0]], seen + (inst,))
        if isinstance(src, str):
            return src
        return (src[0], src[1], src[2] + ((inst, c, m.inverting()),))

    def rail_pair(what, t_net, f_net):
        st, sf = origin(t_net), origin(f_net)
        where = f"{what} ({t_net}, {f_net})"
        for s in (st, sf):
            if isinstance(s, str):
                return f"{where}: {s}"
        if st[0] != sf[0]:
            return f"{where}: true rail from {st[0]}, false rail from {sf[0]}: two origins"
        if st[1] == sf[1]:
            return f"{where}: both rails from the {'true' if st[1] == 'T' else 'false'} rail of {st[0]}"
        if st[1] == "F":
            swapped.append(where)
        ct, cf = [c for _, c, _ in st[2]], [c for _, c, _ in sf[2]]
        if ct != cf:
            return f"{where}: the rails go through different cells (true: {' '.join(ct) or 'none'}; " \
                   f"false: {' '.join(cf) or 'none'})"
        inv = sum(x for _, _, x in st[2])
        if inv % 2:
            return f"{where}: each rail through {inv} inverting cells: inverted rails (1 in the spacer)"
        return None

    if sound:
        for c, i, conns in insts:
            m = models[c]
            if m.form != "dual":
                continue
            for t, f in m.in_pairs:
                checked += 1
                err = rail_pair(f"{i}.{t[:-2]}", conns[t], conns[f])
                if err:
                    rail_faults.append(err)
        for name, (t, f) in pairs["output"].items():
            checked += 1
            err = rail_pair(f"output pair {name}", t, f)
            if err:
                rail_faults.append(err)
        check(not rail_faults, f"rail pairs: {checked} (dual-rail cell inputs and block outputs), each from one "
                               f"dual-rail origin, one rail from each, mirror rails; {len(swapped)} swapped "
                               "(an inversion: the function decides)"
                               + (f" ({show(swapped)})" if swapped else "")
                               + (f"; not: {show(rail_faults)}" if rail_faults else ""))
    else:
        check(False, "rail pairs: not checked (ports, cells, pins or nets above)")

    # ---- function
    spec_pairs = [p for p, _ in functions]
    out_names = list(pairs["output"])
    missing = [p for p in out_names if p not in spec_pairs]
    extra = [p for p in spec_pairs if p not in out_names]
    check(not missing and not extra, f"function records: {' '.join(spec_pairs)} for output pairs {' '.join(out_names)}"
                                     + (f"; no record for {' '.join(missing)}" if missing else "")
                                     + (f"; no output pair {' '.join(extra)}" if extra else ""))
    in_names = list(pairs["input"])
    ident = {n: f"in{k}" for k, n in enumerate(in_names)}
    exprs = {}
    for p, e in functions:
        unknown = []

        def sub(m):
            if m.group(0) not in ident:
                unknown.append(m.group(0))
                return f"unknown{len(unknown)}"
            return ident[m.group(0)]
        exprs[p] = re.sub(r"[A-Za-z_][\w$]*(?:\[\d+\])?", sub, e)
        try:
            charlib.evaluate(exprs[p], {v: 0 for v in ident.values()}
                             | {f"unknown{k + 1}": 0 for k in range(len(unknown))})
        except ValueError:
            raise BadInput(f"spec function of {p}: '{e}' is not a Liberty expression "
                           "(! & | ^ ( ) 0 1 over input pair bits)") from None
        check(not unknown, f"function {p} = {e}: over input pairs {' '.join(in_names)}"
                           + (f"; names no input pair: {' '.join(unknown)}" if unknown else ""))
        if unknown:
            sound = False
    if missing or extra:
        sound = False
    nbits = len(in_names)
    if not sound:
        check(False, "evaluation: not run (findings above)")
        return False
    if nbits > MAX_BITS:
        check(False, f"evaluation: not run: {nbits} input pair bits, more than the {MAX_BITS} "
                     "this exhaustive evaluation covers (undecided)")
        return False
    return evaluate(insts, models, order, by_inst, pairs, in_names, out_names, exprs, ident, check)


def evaluate(insts, models, order, by_inst, pairs, in_names, out_names, exprs, ident, check):
    n = len(in_names)
    # watched rails: every dual-rail pin pair of every instance, and the output pairs
    watched = []  # (label, true net, false net)
    for c, i, conns in insts:
        m = models[c]
        if m.form == "dual":
            for t, f in m.in_pairs + m.out_pairs:
                watched.append((f"{i}.{t[:-2]}", conns[t], conns[f]))
    for name, (t, f) in pairs["output"].items():
        watched.append((f"output pair {name}", t, f))
    steps = [(by_inst[i][0], by_inst[i][1]) for i in order]

    def run(levels):
        """levels[k]: 0 spacer, 1 code 0, 2 code 1 for input pair k -> {net: 0|1}."""
        v = {}
        for k, name in enumerate(in_names):
            t, f = pairs["input"][name]
            v[t], v[f] = int(levels[k] == 2), int(levels[k] == 1)
        for c, conns in steps:
            m = models[c]
            outs = m.table[tuple(v[conns[p]] for p in m.inputs)]
            for p, val in zip(m.outputs, outs):
                v[conns[p]] = val
        return v

    def word_text(w):
        return " ".join(f"{name}={(w >> k) & 1}" for k, name in enumerate(in_names))

    # the codes
    wrong_code, not_valid = [], []
    for w in range(2 ** n):
        v = run([1 + ((w >> k) & 1) for k in range(n)])
        env = {ident[name]: (w >> k) & 1 for k, name in enumerate(in_names)}
        for name in out_names:
            want = int(charlib.evaluate(exprs[name], env))
            t, f = pairs["output"][name]
            if (v[t], v[f]) != (want, 1 - want):
                wrong_code.append(f"{word_text(w)}: {name} rails {v[t]} {v[f]} (want {want} {1 - want})")
        for label, t, f in watched:
            if v[t] + v[f] != 1:
                not_valid.append(f"{word_text(w)}: {label} at {v[t]} {v[f]}")
    check(not wrong_code, f"function: {2 ** n} codes of {n} input pair bits, each output pair the code of its "
                          "expression" + (f"; wrong at {len(wrong_code)}: {show(wrong_code)}" if wrong_code else ""))
    check(not not_valid, f"codes: every dual-rail pin pair at a valid code at every code ({len(watched)} pairs)"
                         + (f"; not: {show(not_valid)}" if not_valid else ""))
    # the spacer
    v = run([0] * n)
    spacer = [f"{name} rails {v[t]} {v[f]}" for name, (t, f) in pairs["output"].items() if v[t] or v[f]]
    check(not spacer, "spacer: every input pair at the spacer gives every output pair the spacer"
                      + (f"; not: {show(spacer)}" if spacer else ""))
    # every way from the spacer to every code: 3^n states, one pair evaluating at a time
    rails = [r for _, t, f in watched for r in (t, f)]
    masks = []
    for s in range(3 ** n):
        levels = [(s // 3 ** k) % 3 for k in range(n)]
        v = run(levels)
        masks.append(sum(v[r] << j for j, r in enumerate(rails)))
    falls, both = [], []
    for s in range(3 ** n):
        levels = [(s // 3 ** k) % 3 for k in range(n)]
        for j, (label, t, f) in enumerate(watched):
            if (masks[s] >> (2 * j)) & 3 == 3:
                both.append(f"{label} at 1 1 ({state_text(levels, in_names)})")
        for k in range(n):
            if levels[k]:
                continue
            for lv in (1, 2):
                nxt = s + lv * 3 ** k
                fell = masks[s] & ~masks[nxt]
                if fell:
                    which = [rails[j] for j in range(len(rails)) if (fell >> j) & 1]
                    falls.append(f"{' '.join(which)} fall as {in_names[k]} goes to {lv - 1} "
                                 f"({state_text(levels, in_names)})")
    check(not falls, f"monotonic: {3 ** n} states from the spacer to each code, no watched rail falls as an "
                     "input pair evaluates" + (f"; falls: {show(falls)}" if falls else ""))
    check(not both, f"legal: no dual-rail pin pair at 1 1 in any of the {3 ** n} states"
                    + (f"; at 1 1: {show(both)}" if both else ""))
    return not (wrong_code or not_valid or spacer or falls or both)


def state_text(levels, in_names):
    return " ".join(f"{name}={'s01'[lv]}" for name, lv in zip(in_names, levels))


if __name__ == "__main__":
    kit.guard("check_netlist.py")
    sys.exit(main())
