"""Pass/fail of sign-off reports, read from their contents.

Usage: verdict.py REPORT...    prints "PASS|FAIL|MISSING  <report>" per report and exits 0 only
when every report exists and ends with "total: 0" (DRC) or "result: PASS" (LVS, function).
"""
import os
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402


def verdict(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        return "MISSING"
    with open(path, errors="replace") as f:
        lines = [l.strip() for l in f if l.strip()]
    return "PASS" if lines and lines[-1] in ("total: 0", "result: PASS") else "FAIL"


def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: verdict.py REPORT...\n")
        return 2
    bad = 0
    for p in argv[1:]:
        v = verdict(p)
        bad += v != "PASS"
        print(f"{v:7s} {p}")
    print(f"sign-off: {len(argv) - 1 - bad} of {len(argv) - 1} reports pass")
    return 1 if bad else 0


if __name__ == "__main__":
    kit.guard("verdict.py")
    sys.exit(main(sys.argv))
