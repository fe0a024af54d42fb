#!/usr/bin/env python3
"""Routed gate-level Verilog (OpenROAD write_verilog) -> SPICE netlist for LVS.

Usage: v2spice.py NETLIST.v CELLS.cdl OUT.spice

OUT holds the CDL's subcircuits and one subcircuit for the Verilog module: its ports (buses
bit by bit, a[0] a[1] ...) then the supplies VPWR VGND, and one X line per instance with the
cell's CDL port order.  write_verilog leaves out supply pins; they are connected as the platform's
pdn.tcl connects them: VPWR and VPB to VPWR, VGND and VNB to VGND.  Cells without a signal pin
(taps, fillers) are not in the Verilog and have no devices.
A cell may have several outputs (a dual-rail cell drives X_T and X_F): an output pin (`O` in the
cell's *.PININFO) that the Verilog leaves open -- written `.X_F()` or not written at all -- gets
a net of its own, `<instance>/<pin>`, driven by that pin alone (as in the layout, where the
pin's metal reaches nothing else); a name that some net of the module already has is an error.
Any pin a cell's CDL lacks, any other CDL port with no connection (an input, or a pin of a cell
without *.PININFO), or a Verilog construct other than ports, wires and cell instances stops the
conversion with an error naming it.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
from upduo import kit  # noqa: E402

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
SUPPLY_PORTS = ("VPWR", "VGND")


class NetlistError(ValueError):
    pass


def read_cdl(path):
    """Return (text with continuations joined, {subckt: [ports]}, {subckt: {port: I/O/P/G}})."""
    with open(path) as f:
        raw = f.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, pininfo, cur = {}, {}, None
    for line in lines:
        tok = line.split()
        if tok and tok[0].upper() == ".SUBCKT":
            if len(tok) < 2:
                raise NetlistError(f"{path}: .SUBCKT without a name")
            cur = tok[1]
            subckts[cur] = [t for t in tok[2:] if "=" not in t]
            pininfo[cur] = {}
        elif tok and tok[0].upper() == "*.PININFO" and cur:
            for item in tok[1:]:
                pin, _, kind = item.partition(":")
                if pin not in subckts[cur]:
                    raise NetlistError(f"{path}: *.PININFO of {cur} names {pin}, not a port")
                pininfo[cur][pin] = kind
        elif tok and tok[0].upper() == ".ENDS":
            cur = None
    if not subckts:
        raise NetlistError(f"{path}: no .SUBCKT")
    return "\n".join(lines), subckts, pininfo


def ident(tok):
    tok = tok.strip()
    return tok[1:].strip() if tok.startswith("\\") else tok


def bits(name, rng):
    if not rng:
        return [name]
    hi, lo = (int(v) for v in rng)
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def read_module(path):
    """Return (module name, [(port, direction, [bits])] in header order, [(cell, inst, {pin: net})]).

    direction is input, output or inout; bits are the port's own name for a scalar port and
    name[i] for each index of a bus, from the declared left index to the right (input [3:0] a:
    a[3] a[2] a[1] a[0])."""
    with open(path) as f:
        text = f.read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\\?\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(mods)}")
    name, header, body = mods[0]
    order = [ident(p) for p in header.split(",") if p.strip()]
    widths, dirs, insts = {}, {}, []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt:
            continue
        m = re.match(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", stmt, flags=re.S)
        if m:
            rng = (m.group(2), m.group(3)) if m.group(2) is not None else None
            for n in m.group(4).split(","):
                if m.group(1) != "wire":
                    widths[ident(n)] = rng
                    dirs[ident(n)] = m.group(1)
            continue
        m = re.match(r"^(\\?\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", stmt, flags=re.S)
        if not m or m.group(1) in ("assign", "supply0", "supply1", "tri", "reg"):
            raise NetlistError(f"{path}: unsupported statement: {stmt.split(chr(10))[0][:60]}")
        conns = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", m.group(3), flags=re.S):
            if pin in conns:
                raise NetlistError(f"{path}: instance {ident(m.group(2))} pin {pin} connected twice")
            conns[pin] = ident(net) if net else None  # None: written open, .PIN()
        insts.append((ident(m.group(1)), ident(m.group(2)), conns))
    ports = []
    for p in order:
        if p not in widths:
            raise NetlistError(f"{path}: port {p} has no direction")
        ports.append((p, dirs[p], bits(p, widths[p])))
    return ident(name), ports, insts


def read_verilog(path):
    """Return (module name, [port bits in header order], [(cell, inst, {pin: net})])."""
    name, ports, insts = read_module(path)
    return name, [b for _, _, pbits in ports for b in pbits], insts


def convert(vpath, cdlpath):
    cdl_text, subckts, pininfo = read_cdl(cdlpath)
    top, ports, insts = read_verilog(vpath)
    for s in SUPPLY_PORTS:
        if s in ports:
            raise NetlistError(f"{vpath}: port {s} clashes with the supply of the same name")
    used = set(ports) | set(SUPPLY_PORTS) | {n for _, _, c in insts for n in c.values() if n}
    out = [f"* {top}: from {os.path.basename(vpath)} by flow/block/v2spice.py; cells from {os.path.basename(cdlpath)}",
           cdl_text, "",
           f".SUBCKT {top} {' '.join(ports + list(SUPPLY_PORTS))}"]
    for cell, inst, conns in insts:
        if cell not in subckts:
            raise NetlistError(f"{cdlpath}: no subcircuit for cell '{cell}' (instance {inst})")
        nets = []
        conns = dict(conns)
        for pin in subckts[cell]:
            net = conns.pop(pin, None)
            if net is not None:
                nets.append(net)
            elif pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pininfo[cell].get(pin) == "O":
                own = f"{inst}/{pin}"  # an open output: a net of its own
                if own in used:
                    raise NetlistError(f"{vpath}: net {own} (open output {pin} of instance {inst}) "
                                       "is already a net of the module")
                used.add(own)
                nets.append(own)
            else:
                raise NetlistError(f"{vpath}: instance {inst} ({cell}) leaves pin {pin} unconnected")
        if conns:
            raise NetlistError(f"{cdlpath}: cell '{cell}' has no pin {', '.join(sorted(conns))} (instance {inst})")
        out.append(f"X{inst} {' '.join(nets)} {cell}")
    out.append(f".ENDS {top}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.stderr.write("usage: v2spice.py NETLIST.v CELLS.cdl OUT.spice\n")
        return 2
    try:
        kit.require()
        text = convert(sys.argv[1], sys.argv[2])
    except (kit.KitError, NetlistError, FileNotFoundError) as e:
        sys.stderr.write(f"v2spice.py: error: {e}\n")
        return 2
    with open(sys.argv[3], "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    kit.guard("v2spice.py")
    sys.exit(main())
