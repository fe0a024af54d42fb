#!/usr/bin/env python3
"""OpenSTA reads a Liberty file and times a small chain; the reported paths must exist, pass
through every chain stage and agree with a lookup in the same tables done here (bilinear
interpolation, receiver rise/fall capacitance per edge, slews carried stage to stage).

usage: sta_check.py LIB VERILOG TOP RUN_DIR [SLEW_NS LOAD_PF]
Exit 0 only when both the max and the min path are reported and agree (limits 'fresh' time).
"""
import os
import re
import subprocess
import sys

import libparse as lp
import limits

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
TCL = os.path.join(HERE, "..", "cases", "char", "sta.tcl")


def interp(tab, x, y):
    i1, i2, v = tab

    def seg(ax, q):
        k = 0
        while k < len(ax) - 2 and q > ax[k + 1]:
            k += 1
        return k, (q - ax[k]) / (ax[k + 1] - ax[k])
    i, fx = seg(i1, x)
    j, fy = seg(i2, y)
    return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
            + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def chain(verilog):
    """[(instance, cell, in_net, out_net)] from input port 'in' to output port 'out'."""
    text = open(verilog).read()
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        cell, name, conns = m.groups()
        if cell in ("module", "input", "output", "wire"):
            continue
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", conns))
        if pins:
            insts.append((name, cell, pins))
    return insts


def expected(lib, insts, slew, load, in_edge):
    """Arrival at 'out' for an input edge 'rise'/'fall' at port 'in'."""
    cells = {c.name(): c for c in lib.find("cell")}
    by_input = {}
    for name, cell, pins in insts:
        c = cells[cell]
        ip = [p.name() for p in c.find("pin") if p.attrs.get("direction") == "input"]
        op = [p.name() for p in c.find("pin") if p.attrs.get("direction") == "output"]
        by_input[pins[ip[0]]] = (name, c, pins[op[0]], ip[0], op[0])
    net, edge, t, s, path = "in", in_edge, 0.0, slew, []
    while net != "out":
        name, c, onet, ipn, opn = by_input[net]
        tg = c.one("pin", opn).one("timing")
        sense = tg.attrs["timing_sense"]
        oedge = edge if sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
        if onet == "out":
            cl = load
        else:
            _, rc, _, rip, _ = by_input[onet]
            cl = rc.one("pin", rip).num(f"{oedge}_capacitance")
        d = interp(lp.table(tg.one(f"cell_{oedge}")), s, cl)
        s = interp(lp.table(tg.one(f"{oedge}_transition")), s, cl)
        t += d
        path.append(name)
        net, edge = onet, oedge
    return t, path


def main(argv=None):
    """argv as sys.argv (tests/floors.py runs it with limits.RECORD set)."""
    argv = sys.argv if argv is None else argv
    if len(argv) not in (5, 7):
        sys.stderr.write(__doc__)
        return 2
    lib_path, verilog, top, run = argv[1:5]
    slew, load = (argv[5], argv[6]) if len(argv) == 7 else ("0.05", "0.01")
    os.makedirs(run, exist_ok=True)
    env = dict(os.environ, UPD_LIB=os.path.abspath(lib_path), UPD_VERILOG=os.path.abspath(verilog),
               UPD_TOP=top, UPD_SLEW=slew, UPD_LOAD=load)
    rep = os.path.join(run, "sta.rpt")
    with open(rep, "w") as f:
        subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.abspath(TCL)],
                       cwd=run, env=env, stdout=f, stderr=subprocess.STDOUT)
    text = open(rep).read()
    bad = [l for l in text.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    fails = [f"sta said: {l}" for l in bad]
    lib = lp.parse(lib_path)
    insts = chain(verilog)
    blocks = re.split(r"Path Type: ", text)[1:]
    got = {}
    for b in blocks:
        kind = b.split()[0]
        m = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", b, re.M)
        if m:
            got[kind] = (float(m.group(1)), b)
    for kind in ("max", "min"):
        if kind not in got:
            fails.append(f"no {kind} path with a data arrival time in {rep}")
    if not fails:
        arr = {e: expected(lib, insts, float(slew), float(load), e) for e in ("rise", "fall")}
        want = {"max": max(v[0] for v in arr.values()), "min": min(v[0] for v in arr.values())}
        for kind in ("max", "min"):
            t, block = got[kind]
            stages = arr["rise"][1]
            missing = [s for s in stages if not re.search(rf"\b{s}/", block)]
            if missing:
                fails.append(f"{kind} path misses stage(s) {missing}")
            ok = limits.ok("fresh", "time", t, want[kind], f"{kind} path arrival") and 0.001 < t < 10
            print(f"{'PASS' if ok else 'FAIL'} {kind} path arrival {t:.6f} ns through "
                  f"{len(stages)} stages; table lookup here {want[kind]:.6f} ns")
            if not ok:
                fails.append(f"{kind} arrival {t} vs {want[kind]}")
    for f in fails:
        print("FAIL", f)
    return 1 if fails else 0


if __name__ == "__main__":
    kit.guard("sta_check.py")
    sys.exit(main())
