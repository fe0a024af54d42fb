#!/usr/bin/env python3
"""Cases of flow/block/check_netlist.py: the block's netlist against the function
spec/block.spec states, before routing.

Usage: test_check_netlist.py CASE [--lib LIB]     (exit 0 when the case behaves as it must)
  LIB: the cells' Liberty the check reads (default: the one `make` regenerated,
  build/views/lib/upduo__tt_025C_1v80.lib, which the block's flow reads too).

Each case copies flow/block/upd_block.v and spec/block.spec into build/run/block/check_netlist/
<CASE>/, applies its edits (each must apply exactly once, so a case cannot silently stop testing
what its name says) and runs check_netlist.py on the copies.  A case passes when the check exits
as it must and, for a must-fail case, the FAIL lines of the report are exactly the checks the case
names (by the start of the line) and hold every text it names: a damaged copy is seen by the
part of the check that it is for, and by no other part that should not see it.

output_rail_undriven_passes_flow_own_checks is the issue's case seen from the flow: the netlist
with its output rail x_f left undriven (inv_f1's output connection deleted) passes
  - the LVS reference: v2spice.py converts it without error (inv_f1's open output Y gets a net
    of its own, as in a layout routed from this netlist, where nothing connects it); LVS then
    compares the layout routed from this netlist with this netlist, so they match: the netlist is
    compared with itself;
  - the flow's own checks: check_flow.py on a work folder written from it (as
    tests/block/test_check_flow.py writes one: the routed netlist equal to the given one) exits 0;
  - the constraints: check_sdc.py with it (its ports are unchanged) exits 0;
and check_netlist.py fails on it, naming x_f undriven, before the flow starts.  (After routing,
the sign-off STA would see it too: check_sta.py requires a timed path to every output rail, and
x_f has none; and the gate-level simulation, block.netlist.output_rail_undriven_fails.)
"""
import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CHECK = os.path.join(REPO, "flow", "block", "check_netlist.py")
NETLIST = os.path.join(REPO, "flow", "block", "upd_block.v")
SPEC = os.path.join(REPO, "spec", "block.spec")
CELLS = os.path.join(REPO, "spec", "cells.tsv")
CDL = os.path.join(REPO, "views", "cdl", "upduo.cdl")
RUN = os.path.join(REPO, "build", "run", "block", "check_netlist")
sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.path.insert(0, os.path.join(REPO, "flow", "block"))
from upduo import products  # noqa: E402

# the output rail x_f left undriven: inv_f1's output connection deleted (the issue's case)
UNDRIVEN = [(r"upd_inv_1 inv_f1 \(\.A\(zi_f\), \.Y\(x_f\)\);", "upd_inv_1 inv_f1 (.A(zi_f));")]

# The checks' lines by their start (flow/block/check_netlist.py).
CELLS_L, INSTS, PORTS, NAMES, PINS = "cells:", "instances:", "ports:", "net names:", "pins:"
FLOAT, OUTS, NETS, TWICE, INS = "cell inputs:", "top outputs:", "read nets:", "drivers:", "top inputs:"
DANGLE, LOOP, RAILS = "cell outputs:", "loops:", "rail pairs:"
RECORDS, FUNC, CODES, SPACER = "function records:", "function: ", "codes:", "spacer:"
FALLS, BOTH = "monotonic:", "legal:"
NOT_EVALUATED = "evaluation: not run"

# case -> (file, [(pattern, replacement)], exit, {line start: [texts]}): must-fail cases list every
# check that must fail, with the texts its FAIL line must hold; exit 2: bad input
CASES = {
    "passes_block_netlist": (None, [], 0, {}),
    # --- drivers and readers
    "rejects_output_rail_undriven": ("netlist", UNDRIVEN, 1, {
        OUTS: ["undriven: x_f"], DANGLE: ["inv_f1.Y (open)"], RAILS: ["not checked"], NOT_EVALUATED: []}),
    "rejects_cell_input_left_out": ("netlist", [(r"inv_t0 \(\.A\(z_t\), ", "inv_t0 (")], 1, {
        FLOAT: ["inv_t0.A (not connected)"], DANGLE: ["z_t (and0123.X_T)"], RAILS: ["not checked"],
        NOT_EVALUATED: []}),
    "rejects_dual_rail_input_written_open": ("netlist", [(r"\.B_F\(b_f\[2\]\)", ".B_F()")], 1, {
        FLOAT: ["and2.B_F (written open)"], INS: ["unused: b_f[2]"], RAILS: ["not checked"], NOT_EVALUATED: []}),
    "rejects_net_driven_twice": ("netlist", [(r"endmodule", "  upd_inv_1 extra (.A(zi_t), .Y(x_t));\nendmodule")], 1, {
        TWICE: ["x_t by inv_t1.Y extra.Y"], RAILS: ["not checked"], NOT_EVALUATED: []}),
    "rejects_top_input_pair_unused": ("netlist", [(r"x_t, x_f\);", "x_t, x_f, c_t, c_f);"),
                                                  (r"output x_t;", "input  c_t;\n  input  c_f;\n  output x_t;")], 1, {
        INS: ["unused: c_t c_f"]}),
    "rejects_lone_port": ("netlist", [(r"x_t, x_f\);", "x_t, x_f, en);"),
                                      (r"output x_t;", "input  en;\n  output x_t;")],
                          1, {PORTS: ["not a rail of a pair: en"], INS: ["unused: en"], RAILS: ["not checked"],
                              NOT_EVALUATED: []}),
    "rejects_combinational_loop": ("netlist", [(r"inv_t0 \(\.A\(z_t\)", "inv_t0 (.A(x_t)")], 1, {
        DANGLE: ["z_t (and0123.X_T)"], LOOP: ["inv_t0 -> inv_t1 -> inv_t0"], RAILS: ["not checked"],
        NOT_EVALUATED: []}),
    # --- rail pairs
    "rejects_output_pair_from_two_cells": ("netlist", [(r"inv_f0 \(\.A\(z_f\)", "inv_f0 (.A(z23_f)")], 1, {
        DANGLE: ["z_f (and0123.X_F)"],
        RAILS: ["output pair x (x_t, x_f): true rail from and0123 (upd_wddl_and2_1) X, "
                "false rail from and23 (upd_wddl_and2_1) X: two origins"],
        FUNC: ["wrong at 15:"], CODES: ["output pair x at 0 0"]}),
    # and0's B_T made by an inverter from b[0]'s false rail: right at every code, early in evaluation
    "rejects_rail_made_by_inverting_the_other_rail": ("netlist", [
        (r"\.B_T\(b_t\[0\]\)", ".B_T(nb0)"),
        (r"endmodule", "  upd_inv_1 mk_t (.A(b_f[0]), .Y(nb0));\nendmodule")], 1, {
        INS: ["unused: b_t[0]"], RAILS: ["and0.B (nb0, b_f[0]): both rails from the false rail of input pair b[0]"],
        FALLS: ["nb0 fall as b[0] goes to 0", "(2187 in all)"]}),
    # the false rails of a[0] and a[1] crossed between and0 and and1: x is still right at every code
    # (the false tree ORs every false rail), but and0 and and1 read mixed pairs
    "rejects_false_rails_crossed_between_pairs": ("netlist", [
        (r"\.A_F\(a_f\[0\]\)", ".A_F(a_f[1]_tmp)"), (r"\.A_F\(a_f\[1\]\)", ".A_F(a_f[0])"),
        (r"\.A_F\(a_f\[1\]_tmp\)", ".A_F(a_f[1])")], 1, {
        RAILS: ["and0.A (a_t[0], a_f[1]): true rail from input pair a[0], false rail from input pair a[1]: two origins",
                "and1.A (a_t[1], a_f[0])"],
        CODES: ["and0.A at 0 0", "and1.A at 1 1"], BOTH: ["and1.A at 1 1"]}),
    # x_t through four inverters, x_f through two: right at every code and in the spacer
    "rejects_rails_through_unequal_chains": ("netlist", [
        (r"inv_t1 \(\.A\(zi_t\), \.Y\(x_t\)\);",
         "inv_t1 (.A(zi_t), .Y(w1));\n  upd_inv_1 inv_t2 (.A(w1), .Y(w2));\n"
         "  upd_inv_1 inv_t3 (.A(w2), .Y(x_t));")], 1, {
        RAILS: ["output pair x (x_t, x_f): the rails go through different cells "
                "(true: upd_inv_1 upd_inv_1 upd_inv_1 upd_inv_1; false: upd_inv_1 upd_inv_1)"]}),
    # one inverter per rail, rails swapped: right at every code, 1 1 in the spacer
    "rejects_inverted_rails_right_at_every_code": ("netlist", [
        (r"upd_inv_1 inv_t0 \(\.A\(z_t\), \.Y\(zi_t\)\);", "upd_inv_1 inv_t0 (.A(z_f), .Y(x_t));"),
        (r"  upd_inv_1 inv_t1 \(\.A\(zi_t\), \.Y\(x_t\)\);\n", ""),
        (r"upd_inv_1 inv_f0 \(\.A\(z_f\), \.Y\(zi_f\)\);", "upd_inv_1 inv_f0 (.A(z_t), .Y(x_f));"),
        (r"  upd_inv_1 inv_f1 \(\.A\(zi_f\), \.Y\(x_f\)\);\n", "")], 1, {
        RAILS: ["output pair x (x_t, x_f): each rail through 1 inverting cells: inverted rails"],
        SPACER: ["x rails 1 1"], FALLS: ["x_t fall as a[3] goes to 0"], BOTH: ["output pair x at 1 1"]}),
    # --- function (structure legal: a swap of the rails is an inversion)
    "rejects_output_rails_swapped": ("netlist", [(r"\.Y\(x_t\)", ".Y(x_tmp)"), (r"\.Y\(x_f\)", ".Y(x_t)"),
                                                 (r"\.Y\(x_tmp\)", ".Y(x_f)")], 1, {
        FUNC: ["256 codes", "wrong at 256"]}),
    "rejects_input_pair_swapped_at_one_cell": ("netlist", [(r"\.A_T\(a_t\[0\]\), \.A_F\(a_f\[0\]\)",
                                                            ".A_T(a_f[0]), .A_F(a_t[0])")], 1, {
        FUNC: ["wrong at 2:"]}),
    "rejects_spec_function_changed": ("spec", [(r"(?m)^(function\s+x\s+a\[0\]) & b\[0\]", r"\1 | b[0]")], 1, {
        FUNC: ["wrong at"]}),
    "rejects_spec_function_of_another_pair": ("spec", [(r"(?m)^function\s+x ", "function         y ")], 1, {
        RECORDS: ["no record for x", "no output pair y"], NOT_EVALUATED: []}),
    "rejects_spec_function_naming_no_input": ("spec", [(r"(?m)^(function\s+x\s+a\[0\]) & b\[0\]", r"\1 & c[0]")], 1, {
        "function x = ": ["names no input pair: c[0]"], NOT_EVALUATED: []}),
    # --- cells and names
    "rejects_unknown_cell": ("netlist", [(r"upd_wddl_and2_1 and0 ", "upd_wddl_or2_1 and0 ")], 1, {
        CELLS_L: ["upd_wddl_or2_1 (not in the cell list)"], INS: ["unused: a_t[0] a_f[0] b_t[0] b_f[0]"],
        NETS: ["undriven: y0_f (read by and01.A_F); y0_t (read by and01.A_T)"], RAILS: ["not checked"],
        NOT_EVALUATED: []}),
    "rejects_tap_cell_instanced": ("netlist", [(r"endmodule", "  upd_tap_1 t0 ();\nendmodule")], 1, {
        CELLS_L: ["upd_tap_1 (tap cell, not a combinational logic cell)"], RAILS: ["not checked"],
        NOT_EVALUATED: []}),
    "rejects_pin_the_cell_lacks": ("netlist", [(r"\.B_F\(b_f\[1\]\)", ".B_F(b_f[1]), .C_T(b_t[1])")], 1, {
        PINS: ["and1.C_T (upd_wddl_and2_1: no pin of the cell)"], RAILS: ["not checked"], NOT_EVALUATED: []}),
    "rejects_bus_bit_out_of_range": ("netlist", [(r"\.A_T\(a_t\[3\]\)", ".A_T(a_t[4])")], 1, {
        NAMES: ["and3.A_T: 'a_t[4]' is not a bit of bus a_t"], NETS: ["undriven: a_t[4] (read by and3.A_T)"],
        INS: ["unused: a_t[3]"], RAILS: ["not checked"], NOT_EVALUATED: []}),
    # a ',' lost between two connections: the reader takes the rest as one net name
    "rejects_lost_comma": ("netlist", [(r"inv_t1 \(\.A\(zi_t\), \.Y", "inv_t1 (.A(zi_t) .Y")], 1, {
        NAMES: ["inv_t1.A: 'zi_t) .Y(x_t' is not a net name"], OUTS: ["undriven: x_t"],
        NETS: ["undriven: zi_t) .Y(x_t (read by inv_t1.A)"], DANGLE: ["zi_t (inv_t0.Y)", "inv_t1.Y (open)"],
        RAILS: ["not checked"], NOT_EVALUATED: []}),
    # --- bad input: exit 2, the error in the report
    # two statements run together (a ';' lost)
    "stops_on_lost_semicolon": ("netlist", [(r"(inv_t1 \(\.A\(zi_t\), \.Y\(x_t\)\));", r"\1")], 2, {
        "input:": ["instance inv_t1 pin Y connected twice"]}),
    "stops_on_truncated_netlist": ("netlist", [(r"(?s)upd_inv_1 inv_f0 .*\Z", "upd_inv_1 inv_f0 (.A(z_f),")], 2, {
        "input:": ["expected one module, found 0"]}),
    "stops_on_statement_not_described": ("netlist", [(r"upd_inv_1 inv_f1 \(\.A\(zi_f\), \.Y\(x_f\)\);",
                                                      "assign x_f = zi_f;")], 2, {
        "input:": ["unsupported statement: assign x_f"]}),
    "stops_on_missing_netlist": ("netlist", None, 2, {"input:": ["no file"]}),
    "stops_on_missing_function_record": ("spec", [(r"(?m)^function .*\n", "")], 2, {
        "input:": ["missing record(s) function"]}),
    "stops_on_garbled_function_expression": ("spec", [(r"(?m)^(function\s+x\s+a\[0\]) & b\[0\]", r"\1 & & b[0]")], 2, {
        "input:": ["spec function of x: 'a[0]&&b[0]&a[1]&b[1]&a[2]&b[2]&a[3]&b[3]' is not a Liberty expression"]}),
    "stops_on_malformed_cell_list": ("cells", [(r"\Z", "upd_x logic\n")], 2, {"input:": ["malformed cell row"]}),
    "stops_on_missing_liberty": ("lib", None, 2, {"input:": ["no file"]}),
}


def run_case(case, lib):
    label, edits, want_rc, want = CASES[case]
    work = os.path.join(RUN, case)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    paths = {"netlist": os.path.join(work, "upd_block.v"), "spec": os.path.join(work, "block.spec"),
             "cells": os.path.join(work, "cells.tsv"), "lib": lib}
    for k, src in (("netlist", NETLIST), ("spec", SPEC), ("cells", CELLS)):
        shutil.copy(src, paths[k])
    if label is not None and edits is None:
        paths[label] = os.path.join(work, "missing")
    elif label is not None:
        with open(paths[label]) as f:
            text = f.read()
        for pattern, repl in edits:
            text, n = re.subn(pattern, repl, text)
            if n != 1:
                print(f"FAIL {case}: edit '{pattern}' applied {n} times to {paths[label]}")
                return 1
        with open(paths[label], "w") as f:
            f.write(text)
    report = os.path.join(work, "netlist_check.rpt")
    r = subprocess.run([sys.executable, CHECK, report, "--netlist", paths["netlist"], "--spec", paths["spec"],
                        "--cells", paths["cells"], "--lib", paths["lib"]], capture_output=True, text=True)
    lines = open(report).read().splitlines() if os.path.isfile(report) else []
    fails = [l[5:] for l in lines if l.startswith("FAIL ")]
    problems = []
    if r.returncode != want_rc:
        problems.append(f"exit {r.returncode} (want {want_rc})")
    if not lines or lines[-1] != f"result: {'PASS' if want_rc == 0 else 'FAIL'}":
        problems.append(f"report ends '{lines[-1] if lines else '(no report)'}'")
    for start, texts in want.items():
        hit = [l for l in fails if l.startswith(start)]
        if not hit:
            problems.append(f"no FAIL line starting '{start}'")
        elif not any(all(t in l for t in texts) for l in hit):
            problems.append(f"no FAIL '{start}' line with {texts}")
    stray = [l for l in fails if not any(l.startswith(s) for s in want)]
    if stray:
        problems.append(f"FAIL lines the case does not name: {stray}")
    print(f"{'FAIL' if problems else 'PASS'} {case}: exit {r.returncode}, {len(fails)} FAIL line(s)"
          + (f" -- {'; '.join(problems)}" if problems else ""))
    for l in fails + r.stderr.splitlines():
        print("  " + l)
    return 1 if problems else 0


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def flow_own_checks(lib):
    """The netlist with x_f undriven passes the LVS reference, check_flow.py and check_sdc.py,
    and fails check_netlist.py (module docstring)."""
    case = "output_rail_undriven_passes_flow_own_checks"
    work = os.path.join(RUN, case)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    damaged = os.path.join(work, "upd_block.v")
    with open(NETLIST) as f:
        text = f.read()
    for pattern, repl in UNDRIVEN:
        text, n = re.subn(pattern, repl, text)
        if n != 1:
            print(f"FAIL {case}: edit '{pattern}' applied {n} times to {NETLIST}")
            return 1
    with open(damaged, "w") as f:
        f.write(text)
    results = []
    # the LVS reference: the routed netlist (here the damaged one, as the flow keeps it) to SPICE
    r = subprocess.run([sys.executable, os.path.join(REPO, "flow", "block", "v2spice.py"), damaged, CDL,
                        os.path.join(work, "upd_block.spice")], capture_output=True, text=True)
    spice = open(os.path.join(work, "upd_block.spice")).read() if r.returncode == 0 else ""
    results.append(("v2spice.py converts it (the LVS reference: inv_f1's open Y on a net of its own)",
                    r.returncode == 0 and re.search(r"(?m)^Xinv_f1 zi_f inv_f1/Y ", spice) is not None,
                    r.stderr.strip()))
    # the flow's own checks on a work folder whose routed netlist is the damaged one
    tcf = load("test_check_flow", os.path.join(REPO, "tests", "block", "test_check_flow.py"))
    tcf.NETLIST = damaged
    flow_work = os.path.join(work, "orfs")
    tcf.write_work(flow_work)
    r = subprocess.run([sys.executable, os.path.join(REPO, "flow", "block", "check_flow.py"), flow_work, damaged,
                        os.path.join(work, "flow_checks.rpt"), CELLS], capture_output=True, text=True)
    results.append(("check_flow.py passes it (exit 0)", r.returncode == 0,
                    " | ".join(l for l in r.stdout.splitlines() if l.startswith("FAIL")) + r.stderr.strip()))
    r = subprocess.run([sys.executable, os.path.join(REPO, "tests", "block", "check_sdc.py"), "--verilog", damaged],
                       capture_output=True, text=True)
    results.append(("check_sdc.py passes it (exit 0)", r.returncode == 0,
                    " | ".join(l for l in r.stdout.splitlines() if l.startswith("DIFF")) + r.stderr.strip()))
    report = os.path.join(work, "netlist_check.rpt")
    r = subprocess.run([sys.executable, CHECK, report, "--netlist", damaged, "--lib", lib],
                       capture_output=True, text=True)
    seen = r.returncode == 1 and "FAIL top outputs: every one driven; undriven: x_f" in r.stdout
    results.append(("check_netlist.py fails it, naming x_f undriven (exit 1)", seen, r.stderr.strip()))
    ok = all(good for _, good, _ in results)
    print(f"{'PASS' if ok else 'FAIL'} {case}")
    for what, good, detail in results:
        print(f"  {'ok ' if good else 'NOT'} {what}" + (f": {detail}" if detail and not good else ""))
    return 0 if ok else 1


FAKE_ORFS = """# A stand-in for OpenROAD-flow-scripts' Makefile (tests/block/test_check_netlist.py): it only
# records that block.mk started the flow.
finish:
\ttouch $(WORK_HOME)/flow_started
"""


def make_gate(case, lib):
    """block.mk's gate: a copy of flow/block in the run folder (tests/planted.py's layout, with
    flow/char, flow/signoff and flow/platform linked), the views of LIB's folder, a stand-in for
    ORFS that only records that it started, the platform's stamp and stand-in cell GDS files
    given (so the flow rule's other prerequisites are made); `make block-flow` then must run the
    flow for the block's netlist and must stop before it, naming the check, for the netlist with
    x_f undriven (no stamp, the report's FAIL kept)."""
    sys.path.insert(0, os.path.join(REPO, "tests"))
    import planted
    damaged = case == "mk_flow_does_not_start_on_output_rail_undriven"
    run = os.path.join(RUN, case)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    tree = os.path.join(run, "tree")
    planted.copy_tree(tree, os.path.join("flow", "block"))
    for d in ("char", "signoff", "platform"):
        os.symlink(os.path.join(REPO, "flow", d), os.path.join(tree, "flow", d))
    netlist = os.path.join(tree, "flow", "block", "upd_block.v")
    if damaged:
        with open(netlist) as f:
            text = f.read()
        for pattern, repl in UNDRIVEN:
            text, n = re.subn(pattern, repl, text)
            if n != 1:
                print(f"FAIL {case}: edit '{pattern}' applied {n} times to {netlist}")
                return 1
        with open(netlist, "w") as f:
            f.write(text)
    fake = os.path.join(run, "orfs")
    os.makedirs(fake)
    with open(os.path.join(fake, "Makefile"), "w") as f:
        f.write(FAKE_ORFS)
    gds = os.path.join(run, "gds")
    os.makedirs(gds)
    from upduo import cells as cell_list
    for c in cell_list.names():
        open(os.path.join(gds, f"{c}.gds"), "w").close()
    platform = os.path.join(run, "platform")
    os.makedirs(platform)
    open(os.path.join(platform, ".assembled"), "w").close()  # newer than its sources
    work = os.path.join(run, "work")
    views = os.path.dirname(os.path.dirname(lib))
    r = subprocess.run(["make", "--no-print-directory", "-j1", "-f", os.path.join(tree, "flow", "block", "block.mk"),
                        f"BLOCK_WORK={work}", f"BLOCK_PLATFORM={platform}", f"UPDUO_VIEWS={views}",
                        f"UPDUO_GDS_DIR={gds}", f"FLOW_HOME={fake}", f"PYTHON_EXE={sys.executable}",
                        "NUM_CORES=1", "block-flow"], capture_output=True, text=True,
                       env={k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")})
    started = os.path.exists(os.path.join(work, "flow_started"))
    report = os.path.join(work, "netlist_check.rpt")
    last = open(report).read().splitlines()[-1:] if os.path.isfile(report) else []
    stamp = os.path.exists(os.path.join(work, "netlist_check.pass"))
    if damaged:
        results = [("make block-flow fails", r.returncode != 0),
                   ("naming the check", "the netlist fails its check before routing" in r.stderr),
                   ("the flow never started", not started),
                   ("the report ends result: FAIL", last == ["result: FAIL"]), ("no stamp", not stamp)]
    else:
        results = [("the report ends result: PASS", last == ["result: PASS"]), ("the stamp made", stamp),
                   ("the flow started", started)]
    ok = all(good for _, good in results)
    print(f"{'PASS' if ok else 'FAIL'} {case}: make exit {r.returncode}")
    for what, good in results:
        print(f"  {'ok ' if good else 'NOT'} {what}")
    if not ok:
        sys.stdout.write(r.stdout[-2000:] + r.stderr[-2000:])
    return 0 if ok else 1


def chain(case, lib):
    """The exhaustive evaluation's limit (check_netlist.py MAX_BITS, 10 input pair bits): a chain
    of upd_wddl_and2_1 over the pairs a[0..k-1] (x = a[0] & ... & a[k-1], the spec's function record
    written for it) is evaluated at k = 10 and passes; at k = 11 it is not evaluated and fails."""
    k = 10 if case == "evaluates_ten_input_pair_bits" else 11
    run = os.path.join(RUN, case)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    v = [f"module chain (a_t, a_f, x_t, x_f);", f"  input  [{k - 1}:0] a_t;", f"  input  [{k - 1}:0] a_f;",
         "  output x_t;", "  output x_f;"]
    prev = ("a_t[0]", "a_f[0]")
    for i in range(1, k):
        out = ("x_t", "x_f") if i == k - 1 else (f"c{i}_t", f"c{i}_f")
        v.append(f"  upd_wddl_and2_1 and{i} (.A_T({prev[0]}), .A_F({prev[1]}), .B_T(a_t[{i}]), .B_F(a_f[{i}]), "
                 f".X_T({out[0]}), .X_F({out[1]}));")
        prev = out
    v.append("endmodule")
    netlist, spec = os.path.join(run, "chain.v"), os.path.join(run, "block.spec")
    with open(netlist, "w") as f:
        f.write("\n".join(v) + "\n")
    with open(SPEC) as f:
        text = f.read()
    text, n = re.subn(r"(?m)^function .*$", "function x " + " & ".join(f"a[{i}]" for i in range(k)), text)
    if n != 1:
        print(f"FAIL {case}: the function record of {SPEC} replaced {n} times")
        return 1
    with open(spec, "w") as f:
        f.write(text)
    report = os.path.join(run, "netlist_check.rpt")
    r = subprocess.run([sys.executable, CHECK, report, "--netlist", netlist, "--spec", spec, "--lib", lib],
                       capture_output=True, text=True)
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL")]
    if k == 10:
        ok = r.returncode == 0 and not fails and f"PASS monotonic: {3 ** k} states" in r.stdout
    else:
        ok = r.returncode == 1 and fails == [f"FAIL evaluation: not run: {k} input pair bits, more than the 10 "
                                             "this exhaustive evaluation covers (undecided)"]
    print(f"{'PASS' if ok else 'FAIL'} {case}: exit {r.returncode}, {k} input pair bits")
    for l in fails + r.stderr.splitlines():
        print("  " + l)
    return 0 if ok else 1


OTHER = {"output_rail_undriven_passes_flow_own_checks": flow_own_checks,
         "evaluates_ten_input_pair_bits": lambda lib: chain("evaluates_ten_input_pair_bits", lib),
         "stops_past_ten_input_pair_bits": lambda lib: chain("stops_past_ten_input_pair_bits", lib),
         "mk_flow_starts_on_block_netlist": lambda lib: make_gate("mk_flow_starts_on_block_netlist", lib),
         "mk_flow_does_not_start_on_output_rail_undriven":
             lambda lib: make_gate("mk_flow_does_not_start_on_output_rail_undriven", lib)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("case", choices=sorted(CASES) + sorted(OTHER))
    ap.add_argument("--lib", default=products.liberty("tt_025C_1v80"))
    a = ap.parse_args()
    if a.case in OTHER:
        return OTHER[a.case](a.lib)
    return run_case(a.case, a.lib)


if __name__ == "__main__":
    sys.exit(main())
