"""Shared pieces of the characterization benches (characterize.py, fo4.py).

Cell and corner tables (flow/char/cells.tsv, corners.tsv), Liberty boolean functions, arc
sensitization, .subckt port binding by name, cell area from the placement boundary, and one
ngspice batch session with its measurements.  Every bad input raises ValueError naming it.
"""
import itertools
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
if REPO not in sys.path:
    sys.path.insert(0, REPO)
from scripts.upduo import bench, kit, products, runs, spice, tables  # noqa: E402

CELLS_TSV = os.path.join(HERE, "cells.tsv")
CORNERS_TSV = os.path.join(HERE, "corners.tsv")
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
SENSES = ("positive_unate", "negative_unate")


# ---------------------------------------------------------------- tables

def _rows(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no table '{path}'")
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if line:
                yield n, line.split()


class Cell:
    def __init__(self, name, kind, inputs, outputs, functions, arcs, max_load):
        self.name, self.kind = name, kind
        self.inputs, self.outputs = inputs, outputs
        self.functions = functions      # {output: expr}
        self.arcs = arcs                # [(input, output, sense)]
        self.max_load = max_load        # pF or None


def read_cells(path=CELLS_TSV):
    cells = {}
    for n, f in _rows(path):
        where = f"{path}:{n}"
        if len(f) != 7:
            raise ValueError(f"{where}: malformed cell row (want 7 columns): {' '.join(f)}")
        name, kind, ins, outs, funcs, arcs, mload = f
        if name in cells:
            raise ValueError(f"{where}: cell '{name}' listed twice")
        if kind not in ("logic", "physical"):
            raise ValueError(f"{where}: unknown kind '{kind}' (logic or physical)")
        inputs = [] if ins == "-" else ins.split(",")
        outputs = [] if outs == "-" else outs.split(",")
        functions, arclist, max_load = {}, [], None
        try:
            rail_pairs(inputs), rail_pairs(outputs)
        except ValueError as e:
            raise ValueError(f"{where}: {e}") from None
        if kind == "logic":
            if not inputs or not outputs:
                raise ValueError(f"{where}: logic cell '{name}' needs inputs and outputs")
            for item in funcs.split(";"):
                if "=" not in item:
                    raise ValueError(f"{where}: malformed function '{item}' (want OUT=EXPR)")
                out, expr = item.split("=", 1)
                if out not in outputs:
                    raise ValueError(f"{where}: function for unknown output '{out}'")
                bad = set(names_in(expr)) - set(inputs)
                if bad:
                    raise ValueError(f"{where}: function '{expr}' uses unknown pin(s) {sorted(bad)}")
                functions[out] = expr
            if set(functions) != set(outputs):
                raise ValueError(f"{where}: every output needs a function")
            for item in arcs.split(","):
                m = re.fullmatch(r"(\w+)>(\w+):(\w+)", item)
                if not m or m.group(1) not in inputs or m.group(2) not in outputs \
                        or m.group(3) not in SENSES:
                    raise ValueError(f"{where}: malformed arc '{item}' (want IN>OUT:sense, "
                                     f"sense one of {', '.join(SENSES)})")
                arclist.append((m.group(1), m.group(2), m.group(3)))
            try:
                max_load = float(mload)
            except ValueError:
                raise ValueError(f"{where}: malformed max_load '{mload}'") from None
            if not 0.0005 < max_load < 10:
                raise ValueError(f"{where}: max_load {max_load} pF out of range")
            for a, o, sense in arclist:
                derived = arc_sense(functions[o], inputs, a)
                if derived != sense:
                    raise ValueError(f"{where}: arc {a}>{o} says {sense} but the function "
                                     f"'{functions[o]}' is {derived}")
        cells[name] = Cell(name, kind, inputs, outputs, functions, arclist, max_load)
    return cells


def parse_pairs(items, what):
    """CELL=VALUE options as a dict; ValueError naming the option for a malformed one."""
    out = {}
    for it in items or []:
        if "=" not in it:
            raise ValueError(f"malformed {what} '{it}' (want CELL=VALUE)")
        k, v = it.split("=", 1)
        out[k] = v
    return out


def cell_row(cells, name):
    if name not in cells:
        raise ValueError(f"unknown cell '{name}' (not in {os.path.relpath(CELLS_TSV, REPO)})")
    return cells[name]


class Corner:
    def __init__(self, name, section, temp, vdd, process):
        self.name, self.section, self.temp, self.vdd, self.process = \
            name, section, temp, vdd, process


def read_corners(path=CORNERS_TSV):
    """{name: Corner} of a corners table.  The columns are read as written: that they agree with
    the name (the spec, scripts/upduo/corner.py) is tests/char/corners.py's check."""
    out = {}
    for n, f in _rows(path):
        if len(f) != 5:
            raise ValueError(f"{path}:{n}: malformed corner row: {' '.join(f)}")
        if f[0] in out:
            raise ValueError(f"{path}:{n}: corner '{f[0]}' listed twice")
        try:
            out[f[0]] = Corner(f[0], f[1], float(f[2]), float(f[3]), float(f[4]))
        except ValueError:
            raise ValueError(f"{path}:{n}: malformed corner row: {' '.join(f)}") from None
    return out


def corner(name, path=CORNERS_TSV):
    corners = read_corners(path)
    if name not in corners:
        raise ValueError(f"unknown corner '{name}' (known: {', '.join(corners)})")
    return corners[name]


# ---------------------------------------------------------------- boolean functions

_TOK = re.compile(r"\s*(?:(\w+)|(.))")


def names_in(expr):
    return [t for t in re.findall(r"[A-Za-z_]\w*", expr)]


def evaluate(expr, env):
    """Evaluate a Liberty boolean expression (! ' & * | + ^ parentheses, 0, 1)."""
    toks = [a or b for a, b in _TOK.findall(expr) if (a or b).strip()]
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take() if peek() is not None else None
        if t is None:
            raise ValueError(f"malformed function '{expr}'")
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(f"malformed function '{expr}': missing ')'")
        elif t in ("0", "1"):
            v = t == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", t):
            if t not in env:
                raise ValueError(f"function '{expr}': unknown pin '{t}'")
            v = bool(env[t])
        else:
            raise ValueError(f"malformed function '{expr}' at '{t}'")
        while peek() == "'":
            take()
            v = not v
        return v

    def andx():
        v = atom()
        while peek() in ("&", "*"):
            take()
            v = atom() and v
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v != andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = xorx() or v
        return v

    v = orx()
    if peek() is not None:
        raise ValueError(f"malformed function '{expr}' at '{peek()}'")
    return v


def states(pins):
    """All input states, as dicts, in a fixed order (first pin most significant)."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


# ---------------------------------------------------------------- dual-rail pairs
# docs/conventions.md: a pair is BASE_T / BASE_F; both rails at 1 is never legal, both at 0 is
# the spacer, exactly one rail at 1 is a valid code.

_RAIL = re.compile(r"(\w+)_([TF])")


def rail_pairs(pins):
    """[(true_pin, false_pin)] of the dual-rail pairs among pins, in pin order; ValueError for a
    rail without its partner."""
    out = []
    for p in pins:
        m = _RAIL.fullmatch(p)
        if not m:
            continue
        other = f"{m.group(1)}_{'F' if m.group(2) == 'T' else 'T'}"
        if other not in pins:
            raise ValueError(f"dual-rail pin '{p}' has no partner '{other}' "
                             f"(docs/conventions.md: pairs BASE_T / BASE_F)")
        pair = (p, other) if m.group(2) == "T" else (other, p)
        if pair not in out:
            out.append(pair)
    return out


def partner(pin, pins):
    """The other rail of pin's pair among pins, or None for a single-rail pin."""
    for t, f in rail_pairs(pins):
        if pin in (t, f):
            return f if pin == t else t
    return None


def legal_states(pins):
    """The input states a bench may apply (fixed order): no pair at 1/1 (spacer included)."""
    pairs = rail_pairs(pins)
    for st in states(pins):
        if not any(st[t] and st[f] for t, f in pairs):
            yield st


def side_states(inputs, pin):
    """States of the inputs other than pin in which pin may switch: every pair not holding pin
    at a valid code (exactly one rail 1), pin's partner rail at 0 (pin's pair goes spacer <->
    code); single-rail side inputs take every value."""
    mate = partner(pin, inputs)
    pairs = [pr for pr in rail_pairs(inputs) if pin not in pr]
    for st in states([p for p in inputs if p != pin]):
        if mate is not None and st[mate]:
            continue
        if all(st[t] + st[f] == 1 for t, f in pairs):
            yield st


def arc_sense(expr, inputs, pin):
    """positive_unate / negative_unate / non_unate / none for pin -> output of expr, over the
    legal side states (side_states)."""
    pos = neg = False
    for st in side_states(inputs, pin):
        lo = evaluate(expr, dict(st, **{pin: 0}))
        hi = evaluate(expr, dict(st, **{pin: 1}))
        pos |= hi and not lo
        neg |= lo and not hi
    if pos and neg:
        return "non_unate"
    return "positive_unate" if pos else "negative_unate" if neg else "none"


def sensitizing(expr, inputs, pin):
    """First legal side state (side_states, fixed order) in which pin toggles the output."""
    for st in side_states(inputs, pin):
        if evaluate(expr, dict(st, **{pin: 0})) != evaluate(expr, dict(st, **{pin: 1})):
            return st
    raise ValueError(f"pin '{pin}' never changes '{expr}' in a legal state")


def when_string(state):
    """Liberty 'when' condition of a full input state: A&!B ..."""
    return "&".join(p if v else "!" + p for p, v in state.items())


# ---------------------------------------------------------------- netlist and area

def subckt_ports(netlist, name):
    """Port names of .subckt NAME in a SPICE file (continuation lines joined)."""
    if not os.path.isfile(netlist):
        raise FileNotFoundError(f"no netlist '{netlist}'")
    with open(netlist) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [p for p in fields[2:] if "=" not in p]
    raise ValueError(f"netlist '{netlist}' has no .subckt {name}")


def require_extraction(netlist, name, cell):
    """The first judgement of a netlist a bench reads: as an R+C extraction of NAME (described by
    the cells.tsv row CELL) it holds every class of elements it must (scripts/upduo/spice.py):
    its devices (a logic cell), its capacitors, and with devices its resistors.  Raises
    spice.LostClass (a ValueError: one line naming the class lost) otherwise."""
    spice.require_classes(netlist, "rc", cell.kind == "logic", name)


def negative_caps(netlist):
    """Capacitor cards of the netlist below the floor of flow/signoff/rc_sane.py (an extraction
    artefact that makes a node unstable); the one rule of both."""
    sys.path.insert(0, os.path.join(REPO, "flow", "signoff"))
    import rc_sane
    with open(netlist) as f:
        return rc_sane.negative_capacitors(f.read().splitlines())


def bind_ports(netlist, subckt, cell, nets):
    """Instance port list for subckt, bound by name: nets maps pin -> bench net.

    Every signal pin of the cell description and VPWR/VGND must be a port, and for a cell with
    devices (kind logic) also the bodies VPB/VNB: without them the wells would float in the
    bench.  A device-free cell (a tap) binds VPB/VNB when present.  Any other port is an error."""
    ports = subckt_ports(netlist, subckt)
    want = set(cell.inputs) | set(cell.outputs) | {"VPWR", "VGND"}
    if cell.kind == "logic":
        want |= {"VPB", "VNB"}
    missing = want - set(ports)
    if missing:
        raise ValueError(f"subckt {subckt} in '{netlist}' lacks port(s) {sorted(missing)}"
                         + (" (its bodies would float: the layout needs VPB/VNB pin shapes)"
                            if missing & {"VPB", "VNB"} else ""))
    extra = [p for p in ports if p not in nets]
    if extra:
        raise ValueError(f"subckt {subckt} in '{netlist}' has unexpected port(s) {extra}")
    return [nets[p] for p in ports], ports


def boundary(path, cell):
    """(width, height) um of the cell's placement boundary: GDS prBoundary 235/4 or LEF SIZE."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no layout view '{path}' for cell {cell}")
    if path.lower().endswith(".lef"):
        inside = False
        with open(path) as f:
            for line in f:
                t = line.split()
                if t[:2] == ["MACRO", cell]:
                    inside = True
                elif inside and t[:1] == ["SIZE"]:
                    return float(t[1]), float(t[3])
                elif inside and t[:2] == ["END", cell]:
                    break
        raise ValueError(f"LEF '{path}' has no SIZE for MACRO {cell}")
    import klayout.db as db
    lay = db.Layout()
    lay.read(path)
    if not lay.has_cell(cell):
        raise ValueError(f"GDS '{path}' has no cell {cell}")
    c = lay.cell(cell)
    li = lay.find_layer(235, 4)
    box = None if li is None else c.dbbox_per_layer(li)
    if box is None or box.empty():
        raise ValueError(f"GDS '{path}' cell {cell} has no prBoundary (235/4)")
    return round(box.width(), 4), round(box.height(), 4)


def template_height():
    return tables.read_template(os.path.join(REPO, "spec", "template.spec"))["height"]


# ---------------------------------------------------------------- ngspice

def models_line(c):
    _, pdk_dir = kit.require()
    lib = os.path.join(pdk_dir, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise FileNotFoundError(f"no model library '{lib}'")
    return f".lib {lib} {c.section}"


def breakpoint_grid(edges, span, h0=0.0005, growth=0.01):
    """Time points (ns) that bound the simulator's step after each edge: h0 at the edge, growing
    by 'growth' times the time since the edge (fast outputs switch early, slow ones later)."""
    pts = set()
    for te in edges:
        t = te
        while t < te + span:
            pts.add(round(t, 7))
            t += max(h0, growth * (t - te))
        pts.add(round(te + span, 7))
    return sorted(pts)


_MEAS = re.compile(r"^([a-z]\w*)\s+=\s+([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I)


def run_session(folder, deck_name, deck_text, wanted, required=None):
    """Write deck, run one batch ngspice session in folder; return ({name: value} for wanted,
    user + system CPU seconds of the ngspice process, scripts/upduo/bench.py, for the bench
    lines of `make bench`).  Every name of `required` (default: all of wanted) must have a
    value; the others are returned when ngspice gave one (a caller checks what it needs first,
    e.g. the output levels)."""
    runs.write_spiceinit(folder)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as f:
        f.write(deck_text)
    log = deck + ".log"
    with open(log, "w") as lf:
        _, cpu = bench.run(["ngspice", "-b", deck_name], cwd=folder, stdout=lf,
                           stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    vals = {}
    with open(log) as f:
        for line in f:
            m = _MEAS.match(line.strip())
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
    got = {w: vals[w.lower()] for w in wanted if w.lower() in vals}
    require_measured(got, wanted if required is None else required, log)
    return got, cpu


def require_measured(vals, names, log):
    """Stop naming the measurements of names that ngspice gave no value for (see log)."""
    missing = [w for w in names if w not in vals]
    if missing:
        raise RuntimeError(f"ngspice gave no value for {len(missing)} measurement(s) "
                           f"({', '.join(missing[:5])}...); see {log}")
