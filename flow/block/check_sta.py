#!/usr/bin/env python3
"""Pass/fail of the block's sign-off STA (flow/block/sta.tcl) from its reports.

Usage: check_sta.py STA_DIR [SPEC [NETLIST.v]]
       (SPEC defaults to spec/block.spec, NETLIST.v to flow/block/upd_block.v)

Fails (exit 1) unless:
  - sta_summary.txt has exactly the spec's corner_rc pairs, one line each, and every corner's
    worst setup and hold slack is >= 0 ns;
  - port_slack.txt has, for every corner of the spec and every port bit of the netlist (buses bit
    by bit, as flow/block/v2spice.py reads them), exactly one line with the port's direction
    and a setup and a hold slack >= 0 ns of the paths from that input / to that output: every
    rail of every dual-rail port is timed ("none", no path, is a failure), and no line names a
    port the netlist lacks;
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

from upduo import blockspec, kit  # noqa: E402

sys.path.insert(0, HERE)
from v2spice import read_module  # noqa: E402

LINE = re.compile(r"^corner (\S+) rc (\S+) setup_slack (\S+) hold_slack (\S+)$")
PORT_LINE = re.compile(r"^corner (\S+) port (\S+) dir (input|output) setup_slack (\S+) hold_slack (\S+)$")


def spec_pairs(path):
    """The spec's corner_rc pairs, sorted (spec/block.spec through its one reader)."""
    return sorted(blockspec.read(path)["corner_rc"])


def main():
    if len(sys.argv) not in (2, 3, 4):
        sys.stderr.write("usage: check_sta.py STA_DIR [SPEC [NETLIST.v]]\n")
        return 2
    sta = sys.argv[1]
    try:
        kit.require()
        want = spec_pairs(sys.argv[2] if len(sys.argv) >= 3 else os.path.join(REPO, "spec", "block.spec"))
        netlist = sys.argv[3] if len(sys.argv) == 4 else os.path.join(REPO, "flow", "block", "upd_block.v")
        port_dir = {b: d for _, d, bits in read_module(netlist)[1] for b in bits}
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

    port_slack = os.path.join(sta, "port_slack.txt")
    if os.path.isfile(port_slack):
        seen, port_bad = {}, 0
        with open(port_slack) as f:
            for raw in f:
                if not raw.strip():
                    continue
                m = PORT_LINE.match(raw.strip())
                if not m:
                    check(False, f"{port_slack}: unreadable line: {raw.strip()}")
                    continue
                corner, port, direction, setup, hold = m.groups()
                seen[(corner, port)] = seen.get((corner, port), 0) + 1
                if port not in port_dir:
                    port_bad += 1
                    check(False, f"{corner}: port {port}: not a port of {os.path.basename(netlist)}")
                    continue
                if direction != port_dir[port]:
                    port_bad += 1
                    check(False, f"{corner}: port {port}: dir {direction} (netlist: {port_dir[port]})")
                bad = []
                for kind, val in (("setup", setup), ("hold", hold)):
                    try:
                        if float(val) < 0:
                            bad.append(f"{kind} slack {val} ns")
                    except ValueError:
                        bad.append(f"{kind} slack '{val}' (no path)" if val == "none" else f"{kind} slack '{val}' not a number")
                if bad:
                    port_bad += 1
                    check(False, f"{corner}: {direction} {port}: {', '.join(bad)}")
        corners = [c for c, _ in want]
        missing = [f"{c}:{p}" for c in corners for p in port_dir if (c, p) not in seen]
        twice = [f"{c}:{p}" for (c, p), n in seen.items() if n > 1]
        check(not missing and not twice,
              f"{port_slack}: every port bit of {os.path.basename(netlist)} ({len(port_dir)}) timed once per corner"
              + (f"; missing {' '.join(missing)}" if missing else "") + (f"; twice {' '.join(twice)}" if twice else ""))
        if not port_bad:
            check(True, f"{port_slack}: every port's worst setup and hold slack >= 0 at every corner")
    else:
        check(False, f"{port_slack}: missing")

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
