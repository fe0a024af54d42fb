#!/usr/bin/env python3
"""Pass/fail of the block's sign-off STA (flow/block/sta.tcl) from its reports.

Usage: check_sta.py STA_DIR [SPEC]     (SPEC defaults to spec/block.spec)

Fails (exit 1) unless:
  - sta_summary.txt has exactly the spec's corner_rc pairs, one line each, and every corner's
    worst setup and hold slack is >= 0 ns;
  - violators.rpt (max slew / max capacitance / max fanout violators of all corners, then
    check_setup's findings) is empty.
A missing report is a failure.  Prints one PASS/FAIL line per check, then "result: PASS|FAIL"
(flow/signoff/verdict.py reads it).  Exit 2 on bad input or kit.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))

from upduo import kit  # noqa: E402

LINE = re.compile(r"^corner (\S+) rc (\S+) setup_slack (\S+) hold_slack (\S+)$")


def spec_pairs(path):
    pairs = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            tok = raw.split("#", 1)[0].split()
            if tok and tok[0] == "corner_rc":
                if len(tok) != 3:
                    raise ValueError(f"{path}:{n}: malformed corner_rc record")
                pairs.append((tok[1], tok[2]))
    if not pairs:
        raise ValueError(f"{path}: no corner_rc record")
    return sorted(pairs)


def main():
    if len(sys.argv) not in (2, 3):
        sys.stderr.write("usage: check_sta.py STA_DIR [SPEC]\n")
        return 2
    sta = sys.argv[1]
    try:
        kit.require()
        want = spec_pairs(sys.argv[2] if len(sys.argv) == 3 else os.path.join(REPO, "spec", "block.spec"))
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"check_sta.py: error: {e}\n")
        return 2
    lines, failed = [], False

    def check(ok, what):
        nonlocal failed
        failed |= not ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {what}")

    summary = os.path.join(sta, "sta_summary.txt")
    got = []
    if os.path.isfile(summary):
        with open(summary) as f:
            for raw in f:
                if not raw.strip():
                    continue
                m = LINE.match(raw.strip())
                if not m:
                    check(False, f"{summary}: unreadable line: {raw.strip()}")
                    continue
                corner, rcset, setup, hold = m.groups()
                got.append((corner, rcset))
                for kind, val in (("setup", setup), ("hold", hold)):
                    try:
                        v = float(val)
                    except ValueError:
                        check(False, f"{corner} ({rcset}): {kind} slack '{val}' is not a number")
                        continue
                    check(v >= 0, f"{corner} ({rcset}): worst {kind} slack {v:.4f} ns")
        check(sorted(got) == want, f"corners {' '.join(c + ':' + r for c, r in got)} "
                                   f"(spec {' '.join(c + ':' + r for c, r in want)})")
    else:
        check(False, f"{summary}: missing")

    violators = os.path.join(sta, "violators.rpt")
    if os.path.isfile(violators):
        with open(violators) as f:
            text = f.read().strip()
        check(text == "", f"{violators}: " + ("no limit violation, check_setup clean" if not text
                                              else "\n" + text))
    else:
        check(False, f"{violators}: missing")

    lines.append(f"result: {'FAIL' if failed else 'PASS'}")
    sys.stdout.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    kit.guard("check_sta.py")
    sys.exit(main())
