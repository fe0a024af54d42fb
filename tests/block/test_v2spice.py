#!/usr/bin/env python3
"""v2spice.py on tests/cases/block/v2spice/chain.v (bus ports, escaped names, pins out of order)
must give chain.spice exactly (golden file compared as text)."""
import difflib
import os
import subprocess
import sys
import tempfile

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CASE = os.path.join(REPO, "tests", "cases", "block", "v2spice")


def main():
    with tempfile.TemporaryDirectory() as tmp:
        out = os.path.join(tmp, "chain.spice")
        r = subprocess.run([sys.executable, os.path.join(REPO, "flow", "block", "v2spice.py"),
                            os.path.join(CASE, "chain.v"), os.path.join(CASE, "cells.cdl"), out],
                           capture_output=True, text=True)
        if r.returncode != 0:
            print(f"FAIL: v2spice.py exit {r.returncode}: {r.stderr.strip()}")
            return 1
        with open(out) as f:
            got = f.read().splitlines(keepends=True)
    with open(os.path.join(CASE, "chain.spice")) as f:
        want = f.read().splitlines(keepends=True)
    diff = list(difflib.unified_diff(want, got, "chain.spice (golden)", "chain.spice (v2spice.py)"))
    sys.stdout.write("".join(diff) if diff else "PASS: same as the golden file\n")
    return 1 if diff else 0


if __name__ == "__main__":
    sys.exit(main())
