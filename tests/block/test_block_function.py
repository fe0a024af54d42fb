#!/usr/bin/env python3
"""The block's netlist computes the function its header states, on the cells' Verilog views.

Usage: test_block_function.py CASE [--verilog CELLS.v]
  CASE: computes_and_of_all_bits (flow/block/upd_block.v as it is: must pass), or one of the
  damaged copies below (one edit of upd_block.v, which must apply exactly once: must fail).
  CELLS.v: the cells' functional models (default views/verilog/upduo.v).

Function (flow/block/upd_block.v): x = &(a & b) over two 4-bit dual-rail words.  Icarus Verilog
runs the netlist with the cells' models, in build/run/block/function/<CASE>/: for each of the
256 values of (a, b), the spacer (every input rail 0) and then the valid code (a_t = a,
a_f = ~a, b_t = b, b_f = ~b), as a WDDL circuit is operated; 5 ns after each, the outputs must be
x_t = x_f = 0 after the spacer, and x_t = &(a & b), x_f = ~x_t after the code.  The bench prints
one line per wrong sample and a closing `checked N wrong M`; the case passes from that line:
N = 512 and M = 0 (computes_...), or N = 512 and M > 0 (a damaged copy).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
NETLIST = os.path.join(REPO, "flow", "block", "upd_block.v")
RUN = os.path.join(REPO, "build", "run", "block", "function")
CHECKS = 512

# case -> (pattern, replacement) on upd_block.v; None: the netlist as it is
CASES = {
    "computes_and_of_all_bits": None,
    # the rails of y[3] exchanged at its driver
    "rails_swapped_fails": (r"\.X_T\(y3_t\), \.X_F\(y3_f\)", ".X_T(y3_f), .X_F(y3_t)"),
    # the true output rail through one inverter instead of two
    "one_inverter_on_true_rail_fails": (r"upd_inv_1 inv_t1 \(\.A\(zi_t\), \.Y\(x_t\)\);",
                                        "assign x_t = zi_t;"),
    # the output rail x_f left undriven (inv_f1's output connection deleted): check_flow.py and
    # the LVS reference take it as it is (tests/block/test_check_netlist.py); the outputs show it
    "output_rail_undriven_fails": (r"upd_inv_1 inv_f1 \(\.A\(zi_f\), \.Y\(x_f\)\);",
                                   "upd_inv_1 inv_f1 (.A(zi_f));"),
    # the AND tree reads y[2] twice and never y[3]: wrong on 3 of the 256 codes only
    "tree_misses_one_bit_fails": (r"\.B_T\(y3_t\), \.B_F\(y3_f\)", ".B_T(y2_t), .B_F(y2_f)"),
}

BENCH = """`timescale 1ns/1ps
module tb;
  reg [3:0] a_t, a_f, b_t, b_f;
  wire x_t, x_f;
  integer v, checked, wrong;
  reg want;
  upd_block dut (.a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .x_t(x_t), .x_f(x_f));
  initial begin
    checked = 0; wrong = 0;
    for (v = 0; v < 256; v = v + 1) begin
      a_t = 4'b0; a_f = 4'b0; b_t = 4'b0; b_f = 4'b0;
      #5;
      checked = checked + 1;
      if (x_t !== 1'b0 || x_f !== 1'b0) begin
        wrong = wrong + 1;
        $display("WRONG spacer after a=%b b=%b: x_t=%b x_f=%b (want 0 0)", v[3:0], v[7:4], x_t, x_f);
      end
      a_t = v[3:0]; a_f = ~v[3:0]; b_t = v[7:4]; b_f = ~v[7:4];
      want = &(v[3:0] & v[7:4]);
      #5;
      checked = checked + 1;
      if (x_t !== want || x_f !== ~want) begin
        wrong = wrong + 1;
        $display("WRONG a=%b b=%b: x_t=%b x_f=%b (want %b %b)", v[3:0], v[7:4], x_t, x_f, want, ~want);
      end
    end
    $display("checked %0d wrong %0d", checked, wrong);
    $finish;
  end
endmodule
"""


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    ap.add_argument("case", choices=sorted(CASES))
    ap.add_argument("--verilog", default=os.path.join(REPO, "views", "verilog", "upduo.v"))
    a = ap.parse_args()
    for p in (NETLIST, a.verilog):
        if not os.path.isfile(p):
            sys.stderr.write(f"test_block_function.py: error: no file '{p}'\n")
            return 2
    run = os.path.join(RUN, a.case)
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    with open(NETLIST) as f:
        text = f.read()
    edit = CASES[a.case]
    if edit:
        text, n = re.subn(edit[0], edit[1], text)
        if n != 1:
            print(f"FAIL {a.case}: edit '{edit[0]}' applied {n} times to {NETLIST}")
            return 1
    with open(os.path.join(run, "upd_block.v"), "w") as f:
        f.write(text)
    with open(os.path.join(run, "tb.v"), "w") as f:
        f.write(BENCH)
    p = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "upd_block.v", os.path.abspath(a.verilog)],
                       cwd=run, capture_output=True, text=True)
    if p.returncode != 0:
        print(f"FAIL {a.case}: iverilog: {(p.stdout + p.stderr).strip()}")
        return 1
    p = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "vvp.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    m = re.search(r"^checked (\d+) wrong (\d+)$", p.stdout, flags=re.M)
    if not m:
        print(f"FAIL {a.case}: no closing line from the bench (see {run}/vvp.log)")
        return 1
    checked, wrong = int(m.group(1)), int(m.group(2))
    must_fail = edit is not None
    ok = checked == CHECKS and (wrong > 0 if must_fail else wrong == 0)
    for line in p.stdout.splitlines()[:5]:
        if line.startswith("WRONG"):
            print("  " + line)
    print(f"{'PASS' if ok else 'FAIL'} {a.case}: checked {checked} (want {CHECKS}), wrong {wrong} "
          f"(want {'> 0' if must_fail else '0'})")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
