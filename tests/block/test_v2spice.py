#!/usr/bin/env python3
"""v2spice.py on a case of tests/cases/block/v2spice/ must give its golden file exactly (as text).

Usage: test_v2spice.py [CASE]      CASE: chain (default) or dual
  chain: chain.v with cells.cdl (bus ports, escaped names, pins out of order) -> chain.spice
  dual:  dual.v with dual.cdl (two-output cells: every pin connected, an output written open
         `.X_F()`, an output not written; bus ports, escaped names) -> dual.spice
"""
import difflib
import os
import subprocess
import sys
import tempfile

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CASE = os.path.join(REPO, "tests", "cases", "block", "v2spice")
CASES = {"chain": ("chain.v", "cells.cdl", "chain.spice"), "dual": ("dual.v", "dual.cdl", "dual.spice")}


def main():
    case = sys.argv[1] if len(sys.argv) > 1 else "chain"
    if len(sys.argv) > 2 or case not in CASES:
        sys.stderr.write(f"usage: test_v2spice.py [{'|'.join(CASES)}]\n")
        return 2
    verilog, cdl, golden = CASES[case]
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, golden)
        r = subprocess.run([sys.executable, os.path.join(REPO, "flow", "block", "v2spice.py"),
                            os.path.join(CASE, verilog), os.path.join(CASE, cdl), out],
                           capture_output=True, text=True)
        if r.returncode != 0:
            print(f"FAIL: v2spice.py exit {r.returncode}: {r.stderr.strip()}")
            return 1
        with open(out) as f:
            got = f.read().splitlines(keepends=True)
    with open(os.path.join(CASE, golden)) as f:
        want = f.read().splitlines(keepends=True)
    diff = list(difflib.unified_diff(want, got, f"{golden} (golden)", f"{golden} (v2spice.py)"))
    sys.stdout.write("".join(diff) if diff else f"PASS: {case}: same as the golden file\n")
    return 1 if diff else 0


if __name__ == "__main__":
    sys.exit(main())
