#!/usr/bin/env python3
"""Compare the block's constraints and flow config with spec/block.spec; fail on any difference.

Usage: check_sdc.py [--spec FILE] [--verilog FILE] [--sdc FILE]... [--config FILE]...
                    [--cells FILE] [--cdl FILE]
Defaults: spec/block.spec; flow/block/upd_block.v; flow/block/constraint.sdc;
flow/platform/upduo/config.mk then flow/block/config.mk (a later file's assignment wins, as in
the flow); spec/cells.tsv; views/cdl/upduo.cdl.

Driving cell: the spec's driving_cell must be a logic cell of the library's cell list (--cells)
and its pin an output of that cell (`O` in the cell's *.PININFO of --cdl); else a difference.

SDC (the block's, or the flow's own write_sdc copy such as 6_final.sdc): the clock (name, period,
virtual, waveform), every set_input_delay / set_output_delay (value and clock), set_driving_cell,
set_load, set_timing_derate -early / -late, set_max_transition, set_max_capacitance.  Each must be
present and every occurrence must equal the spec; a command the spec does not describe (a false
path, a multicycle, a derate on one delay kind only ...) is a difference too.  Numbers are compared
as numbers (0.75 = 0.7500), exactly.  The waveform is create_clock's -waveform {rise fall} when
written and the SDC default (0, period/2) when not; either must equal the spec's clock_waveform.
Coverage: the block's ports come from the netlist's module port declarations (buses bit by bit,
`input [3:0] a;` -> a[3] .. a[0]; flow/block/v2spice.py's reader).  Each command's objects are
resolved as OpenSTA resolves them: [all_inputs] (every input and inout bit, clock source ports
included; -no_clocks leaves out the ports earlier create_clock commands name -- the spec's clock
is virtual, so there are none), [all_outputs] (every output and inout bit; an inout bit needs
the input and the output constraints), [get_ports {P ...}]
and a bare P ...  (each P a port name, a bus name -- all its bits --, a bus bit name[i], a range
name[i:j] or name[*], with * and ? as wildcards in the name), and [current_design] (for the
limits only).  A pattern that names no port, an object of another form, and a port of the wrong
direction (an input delay on an output ...) are differences.  Every input bit must then have
exactly one set_input_delay and one set_driving_cell, every output bit exactly one
set_output_delay and one set_load: a port left out is a difference naming the port and the
command, and so is one covered twice (the finding says whether the values differ).
Config: no derate.tcl beside a config (ORFS would source it after the SDC); CORNERS, UPDUO_CORNER_RC (corner:RC set pairs) and each corner's Liberty
(<CORNER>_LIB_FILES ending in upduo__<corner>.lib) against the spec's corner_rc records.
Prints one line per finding, then "result: PASS|FAIL" (flow/signoff/verdict.py reads it);
exit 0 when all match, 1 on a difference, 2 on bad input or kit.
"""
import argparse
import os
import re
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.path.insert(0, os.path.join(REPO, "flow", "block"))

from upduo import blockspec, cells as cell_list, kit  # noqa: E402
from v2spice import read_cdl, read_module  # noqa: E402

NUM = re.compile(r"^-?\d+(\.\d+)?([eE]-?\d+)?$")
ALLOWED = {"create_clock", "set_input_delay", "set_output_delay", "set_driving_cell", "set_load",
           "set_timing_derate", "set_max_transition", "set_max_capacitance", "current_design"}


def read_spec(path):
    """spec/block.spec through its one reader (scripts/upduo/blockspec.py), then what this check
    describes: a virtual clock and a waveform within the period."""
    spec = blockspec.read(path)
    if spec["clock"][2] != "virtual":
        raise ValueError(f"{path}: clock source '{spec['clock'][2]}': only 'virtual' is described")
    rise, fall = spec["clock_waveform"]
    if not 0 <= rise < fall < rise + spec["clock"][1]:
        raise ValueError(f"{path}: clock_waveform {fmt(rise)} {fmt(fall)}: want 0 <= rise < fall < rise + period")
    return spec


class Ports:
    """The block's port bits by direction, and OpenSTA's resolution of SDC objects to them."""

    def __init__(self, ports):
        self.ports = ports  # [(name, direction, [bits])], from read_module
        self.dir = {b: d for _, d, bits in ports for b in bits}

    def of(self, direction):
        return [b for _, d, bits in self.ports if d in (direction, "inout") for b in bits]

    def match(self, pattern):
        """Bits a get_ports pattern names (OpenSTA Network::findPortsMatching)."""
        def glob(pat, name):
            rx = "".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pat)
            return re.fullmatch(rx, name) is not None
        m = re.match(r"^(.+)\[([^\[\]]*)\]$", pattern)
        out = []
        for name, _, bits in self.ports:
            if not m:
                if glob(pattern, name):
                    out += bits  # a bus name gives all its bits
                continue
            if bits == [name] or not glob(m.group(1), name):
                continue  # a subscript only selects bits of a bus
            index = {int(b[len(name) + 1:-1]): b for b in bits}
            sub = m.group(2)
            r = re.match(r"^(\d+)(?::(\d+))?$", sub)
            if sub == "*":
                out += bits
            elif r:
                lo, hi = sorted(int(v) for v in r.groups(r.group(1)))
                out += [index[i] for i in range(lo, hi + 1) if i in index]
        return out

    def resolve(self, word, clock_ports=()):
        """Return (bits, problems) for one object word, or ("design", []) for [current_design]."""
        if word.startswith("["):
            inner = tcl_words(word[1:-1])
            cmd, args = (inner[0], inner[1:]) if inner else ("", [])
            if cmd == "current_design" and not args:
                return "design", []
            if cmd in ("all_inputs", "all_outputs"):
                o, pos = options(args, {"-no_clocks"} if cmd == "all_inputs" else set(), set())
                if pos:
                    raise ValueError(f"{word}: arguments not described by the spec")
                bits = self.of("input" if cmd == "all_inputs" else "output")
                if "-no_clocks" in o:
                    bits = [b for b in bits if b not in clock_ports]
                return bits, [] if bits else [f"{word} names no port"]
            if cmd != "get_ports":
                raise ValueError(f"object {word} not described by the spec "
                                 "([all_inputs], [all_outputs], [get_ports ...], [current_design])")
            o, pos = options(args, set(), set())
            if not pos:
                raise ValueError(f"{word}: no pattern")
            patterns = [p for w in pos for p in w.split()]
        else:
            patterns = word.split()
        bits, problems = [], []
        for p in patterns:
            got = self.match(p)
            if not got:
                problems.append(f"get_ports '{p}' names no port")
            bits += [b for b in got if b not in bits]
        return bits, problems


def tcl_words(cmd):
    """Split one SDC command into words; [..] and {..} groups stay one word, braces dropped."""
    words, i = [], 0
    while i < len(cmd):
        if cmd[i].isspace():
            i += 1
            continue
        if cmd[i] in "[{":
            close = "]" if cmd[i] == "[" else "}"
            depth, j = 0, i
            while j < len(cmd):
                if cmd[j] == cmd[i]:
                    depth += 1
                elif cmd[j] == close:
                    depth -= 1
                    if depth == 0:
                        break
                j += 1
            if j >= len(cmd):
                raise ValueError(f"unbalanced {cmd[i]} in: {cmd}")
            words.append(cmd[i:j + 1] if cmd[i] == "[" else cmd[i + 1:j])
            i = j + 1
        else:
            j = i
            while j < len(cmd) and not cmd[j].isspace():
                j += 1
            words.append(cmd[i:j])
            i = j
    return words


def read_sdc(path):
    with open(path) as f:
        text = f.read().replace("\\\n", " ")
    cmds = []
    for n, raw in enumerate(text.splitlines(), 1):
        for part in raw.split(";"):
            part = part.strip()
            if not part or part.startswith("#"):
                continue
            cmds.append((n, tcl_words(part)))
    return cmds


def options(words, flags, valued):
    """Return (opts, positionals) for a command's words (after the command name)."""
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if w in valued:
            if i + 1 >= len(words):
                raise ValueError(f"option {w} without a value")
            opts[w] = words[i + 1]
            i += 2
        elif w in flags:
            opts[w] = True
            i += 1
        elif w.startswith("-") and not NUM.match(w):
            raise ValueError(f"option {w} not described by the spec")
        else:
            pos.append(w)
            i += 1
    return opts, pos


def clock_of(word):
    m = re.match(r"^\[get_clocks\s+\{?([^}\]]+?)\}?\s*\]$", word)
    return m.group(1) if m else word


def number(word):
    if not NUM.match(word):
        raise ValueError(f"'{word}' is not a number")
    return float(word)


# coverage kinds: spec key -> (command, port direction)
COVER = {"input_delay": ("set_input_delay", "input"), "driving_cell": ("set_driving_cell", "input"),
         "output_delay": ("set_output_delay", "output"), "output_load": ("set_load", "output")}


def check_sdc(path, spec, ports, report):
    seen = {}
    cover = {key: {} for key in COVER}  # key -> bit -> [(line, value)]
    clock_ports = set()

    def saw(key, got, want, where, note=""):
        seen.setdefault(key, 0)
        seen[key] += 1
        report(got == want, f"{path}:{where}: {key} {fmt(got)}{note} (spec {fmt(want)})")

    def covers(key, word, value, n):
        """Resolve the command's objects; record each port bit it sets."""
        cmd, direction = COVER[key]
        bits, problems = ports.resolve(word, clock_ports)
        if bits == "design":
            raise ValueError("[current_design] is not a port (want ports)")
        for p in problems:
            report(False, f"{path}:{n}: {cmd}: {p}")
        for b in bits:
            if ports.dir[b] not in (direction, "inout"):
                report(False, f"{path}:{n}: {cmd} on {ports.dir[b]} port {b} (spec: {direction}s only)")
            else:
                cover[key].setdefault(b, []).append((n, value))

    clk_name, period, _ = spec["clock"]
    for n, w in read_sdc(path):
        cmd, args = w[0], w[1:]
        try:
            if cmd not in ALLOWED:
                report(False, f"{path}:{n}: command '{cmd}' is not in the spec")
            elif cmd == "current_design":
                pass
            elif cmd == "create_clock":
                o, pos = options(args, set(), {"-name", "-period", "-waveform"})
                for word in pos:
                    bits, problems = ports.resolve(word)
                    for p in problems:
                        report(False, f"{path}:{n}: create_clock: {p}")
                    clock_ports.update(bits if bits != "design" else [])
                p = number(o.get("-period", "nan"))
                saw("clock", (o.get("-name"), p, "virtual" if not pos else "source"),
                    (clk_name, period, "virtual"), n)
                if "-waveform" in o:
                    edges = tuple(number(e) for e in o["-waveform"].split())
                    if len(edges) != 2:
                        raise ValueError(f"-waveform {{{o['-waveform']}}}: the spec describes two edges, rise fall")
                else:
                    edges = (0.0, p / 2)  # the SDC default
                saw("clock_waveform", edges, tuple(spec["clock_waveform"]), n,
                    "" if "-waveform" in o else " (no -waveform: the default, 0 and period/2)")
            elif cmd in ("set_input_delay", "set_output_delay"):
                o, pos = options(args, {"-add_delay", "-max", "-min", "-rise", "-fall"}, {"-clock"})
                if len(pos) != 2 or any(k in o for k in ("-max", "-min", "-rise", "-fall")):
                    raise ValueError(f"{cmd} form not described by the spec")
                key = cmd[4:]
                got = (number(pos[0]), clock_of(o.get("-clock", "")))
                saw(key, got, (spec[key], clk_name), n)
                covers(key, pos[1], got, n)
            elif cmd == "set_driving_cell":
                o, pos = options(args, set(), {"-lib_cell", "-pin", "-input_transition_rise",
                                               "-input_transition_fall", "-library"})
                for k in ("-input_transition_rise", "-input_transition_fall"):
                    if k in o and number(o[k]) != 0:
                        raise ValueError(f"set_driving_cell {k} {o[k]} not described by the spec")
                if len(pos) != 1:
                    raise ValueError("set_driving_cell form not described by the spec (one object list)")
                got = (o.get("-lib_cell"), o.get("-pin"))
                saw("driving_cell", got, tuple(spec["driving_cell"]), n)
                covers("driving_cell", pos[0], got, n)
            elif cmd == "set_load":
                o, pos = options(args, {"-pin_load"}, set())
                if len(pos) != 2:
                    raise ValueError("set_load form not described by the spec")
                saw("output_load", number(pos[0]), spec["output_load"], n)
                covers("output_load", pos[1], number(pos[0]), n)
            elif cmd == "set_timing_derate":
                o, pos = options(args, {"-early", "-late"}, set())
                if len(pos) != 1 or ("-early" in o) == ("-late" in o):
                    raise ValueError("set_timing_derate form not described by the spec "
                                     "(one of -early/-late and a value, for all delays)")
                key = "derate_early" if "-early" in o else "derate_late"
                saw(key, number(pos[0]), spec[key], n)
            else:
                o, pos = options(args, set(), set())
                if len(pos) != 2 or pos[1] != "[current_design]":
                    raise ValueError(f"{cmd} form not described by the spec (value [current_design])")
                key = cmd[4:]
                saw(key, number(pos[0]), spec[key], n)
        except ValueError as e:
            report(False, f"{path}:{n}: {cmd}: {e}")
    for key in ("clock", "input_delay", "output_delay", "driving_cell", "output_load",
                "derate_early", "derate_late", "max_transition", "max_capacitance"):
        if key not in seen:
            report(False, f"{path}: no {key} (spec {fmt(spec[key])})")
    if seen.get("clock", 0) > 1:
        report(False, f"{path}: {seen['clock']} clocks (spec: one)")
    for direction in ("input", "output"):
        for b in ports.of(direction):
            for key, (cmd, d) in COVER.items():
                if d != direction:
                    continue
                got = cover[key].get(b, [])
                want = (spec[key], clk_name) if key.endswith("_delay") else spec[key]
                if not got:
                    report(False, f"{path}: {direction} {b}: no {cmd} (spec {key} {fmt(want)})")
                elif len(got) > 1:
                    same = len({v for _, v in got}) == 1
                    report(False, f"{path}: {direction} {b}: {cmd} {len(got)} times, "
                                  f"{'same values' if same else 'different values'} "
                                  f"({'; '.join(f'line {n}: {fmt(v)}' for n, v in got)}) (spec: once)")
                else:
                    report(True, f"{path}: {direction} {b}: {cmd} once (line {got[0][0]})")


def check_driver(spec, cells_path, cdl_path, report):
    """The spec's driving cell is a logic cell of the cell list, its pin one of the cell's outputs."""
    cell, pin = spec["driving_cell"]
    kinds = {c["name"]: c["kind"] for c in cell_list.read(cells_path)}
    _, subckts, pininfo = read_cdl(cdl_path)
    kind = kinds.get(cell)
    report(kind == "logic", f"{cells_path}: driving_cell {cell}: "
                            + (f"kind {kind}" if kind else "not in the cell list") + " (want a logic cell)")
    direction = pininfo.get(cell, {}).get(pin)
    report(direction == "O", f"{cdl_path}: driving_cell {cell} pin {pin}: "
                             + (f"*.PININFO {direction}" if direction else
                                "no such pin" if cell in subckts else "no such cell") + " (want O, an output)")


def read_config(paths):
    env = {}
    for path in paths:
        with open(path) as f:
            text = f.read().replace("\\\n", " ")
        for raw in text.splitlines():
            line = raw.split("#", 1)[0].strip()
            m = re.match(r"^(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|\+=|=)\s*(.*)$", line)
            if not m:
                continue
            var, op, val = m.groups()
            if op == "?=" and var in env:
                continue
            env[var] = (env.get(var, "") + " " + val).strip() if op == "+=" else val.strip()
    return env


def check_config(paths, spec, report):
    env = read_config(paths)
    where = "+".join(paths)
    for d in sorted({os.path.dirname(os.path.abspath(p)) for p in paths}):
        # ORFS sources <platform>/derate.tcl after the SDC: derates there would override the spec's
        derate = os.path.join(d, "derate.tcl")
        report(not os.path.exists(derate), f"{derate}: {'present' if os.path.exists(derate) else 'absent'}")
    want = sorted(spec["corner_rc"])
    pairs = []
    for p in env.get("UPDUO_CORNER_RC", "").split():
        if p.count(":") != 1:
            report(False, f"{where}: UPDUO_CORNER_RC entry '{p}' is not corner:set")
            continue
        pairs.append(tuple(p.split(":")))
    report(sorted(pairs) == want, f"{where}: UPDUO_CORNER_RC {' '.join(':'.join(p) for p in pairs)} "
                                  f"(spec {' '.join(':'.join(p) for p in want)})")
    corners = env.get("CORNERS", "").split()
    report(sorted(corners) == sorted(c for c, _ in want), f"{where}: CORNERS {' '.join(corners)}")
    for corner, _ in want:
        var = f"{corner.upper()}_LIB_FILES"
        libs = env.get(var, "").split()
        ok = len(libs) == 1 and libs[0].endswith(f"/upduo__{corner}.lib")
        report(ok, f"{where}: {var} {' '.join(libs) or '(none)'} (want .../upduo__{corner}.lib)")


def fmt(v):
    if isinstance(v, (tuple, list)):
        return " ".join(fmt(x) for x in v)
    return f"{v:g}" if isinstance(v, float) else str(v)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("--spec", default=os.path.join(REPO, "spec", "block.spec"))
    ap.add_argument("--verilog", default=os.path.join(REPO, "flow", "block", "upd_block.v"))
    ap.add_argument("--sdc", action="append")
    ap.add_argument("--config", action="append")
    ap.add_argument("--cells", default=os.path.join(REPO, "spec", "cells.tsv"))
    ap.add_argument("--cdl", default=os.path.join(REPO, "views", "cdl", "upduo.cdl"))
    a = ap.parse_args()
    sdcs = a.sdc or [os.path.join(REPO, "flow", "block", "constraint.sdc")]
    configs = a.config or [os.path.join(REPO, "flow", "platform", "upduo", "config.mk"),
                           os.path.join(REPO, "flow", "block", "config.mk")]
    try:
        kit.require()
        spec = read_spec(a.spec)
        for p in [a.verilog, a.cells, a.cdl] + sdcs + configs:
            if not os.path.isfile(p):
                raise FileNotFoundError(f"no file '{p}'")
        ports = Ports(read_module(a.verilog)[1])
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"check_sdc.py: error: {e}\n")
        return 2
    bad = []

    def report(ok, msg):
        print(f"{'ok  ' if ok else 'DIFF'} {msg}")
        if not ok:
            bad.append(msg)

    try:
        for p in sdcs:
            check_sdc(p, spec, ports, report)
        check_config(configs, spec, report)
        check_driver(spec, a.cells, a.cdl, report)
    except ValueError as e:
        sys.stderr.write(f"check_sdc.py: error: {e}\n")
        return 2
    print(f"{len(bad)} difference(s) from {a.spec}")
    print(f"result: {'FAIL' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    kit.guard("check_sdc.py")
    sys.exit(main())
