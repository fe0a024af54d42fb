#!/usr/bin/env python3
"""Checks on the flow's own reports for the routed block; writes a report, exits 1 on a failure.

Usage: check_flow.py WORK_HOME NETLIST.v OUT.rpt

WORK_HOME is the ORFS work folder (logs/, reports/, results/ under upduo/upd_block/base).
Checks (each line of OUT says PASS or FAIL and what was read):
  - no stage logged an error (flow__errors__count of every stage's metrics);
  - detailed placement and filler placement left no placement violation;
  - detailed route: no DRC violation (metrics and 5_route_drc.rpt), no antenna violation;
  - every site of the core is filled (utilization 1: the one-site tap cell fills every gap);
  - the routed netlist (6_final.v) holds exactly the given netlist's instances and cells:
    the flow added, removed or resized nothing (no buffer, tie or clock cell exists);
  - the only instance classes are the inverter and the tap cell.
A missing metrics file or report is a failure.  The report ends "result: PASS" or "result: FAIL"
(flow/signoff/verdict.py reads it); exit 0 / 1 alike.
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from v2spice import NetlistError, kit, read_verilog  # noqa: E402

STAGE = os.path.join("upduo", "upd_block", "base")
STAGES = ("1_synth", "2_1_floorplan", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt",
          "5_2_route", "5_3_fillcell", "6_report")
CLASSES = {"inverter", "tap_cell"}


def main():
    if len(sys.argv) != 4:
        sys.stderr.write("usage: check_flow.py WORK_HOME NETLIST.v OUT.rpt\n")
        return 2
    work, netlist, out = sys.argv[1:]
    try:
        kit.require()
    except kit.KitError as e:
        sys.stderr.write(f"check_flow.py: error: {e}\n")
        return 2
    logs = os.path.join(work, "logs", STAGE)
    lines, failed = [], False

    def check(ok, what):
        nonlocal failed
        failed |= not ok
        lines.append(f"{'PASS' if ok else 'FAIL'} {what}")

    metrics = {}
    for stage in STAGES:
        path = os.path.join(logs, f"{stage}.json")
        try:
            with open(path) as f:
                metrics[stage] = json.load(f)
        except (OSError, ValueError) as e:
            check(False, f"metrics {path}: {e}")
            metrics[stage] = {}

    def metric(stage, key):
        for k, v in metrics[stage].items():
            if k == key or k.endswith("__" + key):
                return v
        return None

    for stage in STAGES:
        n = metric(stage, "flow__errors__count")
        check(n == 0, f"{stage}: flow__errors__count = {n}")
    for stage, key in (("3_5_place_dp", "design__violations"), ("5_3_fillcell", "design__violations"),
                       ("5_2_route", "route__drc_errors"), ("5_2_route", "antenna__violating__nets"),
                       ("5_2_route", "antenna__violating__pins")):
        n = metric(stage, key)
        check(n == 0, f"{stage}: {key} = {n}")

    drc = os.path.join(work, "reports", STAGE, "5_route_drc.rpt")
    if os.path.isfile(drc):
        with open(drc) as f:
            text = f.read().strip()
        check(text == "", f"{drc}: {'empty' if not text else str(len(text.splitlines())) + ' lines'}")
    else:
        check(False, f"{drc}: missing")

    util = metric("6_report", "design__instance__utilization")
    check(util == 1, f"6_report: design__instance__utilization = {util} (every site filled)")
    classes = {k.split("class:", 1)[1] for k in metrics["6_report"]
               if "__instance__count__class:" in k}
    check(bool(classes) and classes <= CLASSES,
          f"6_report: instance classes {sorted(classes)} within {sorted(CLASSES)}")

    final = os.path.join(work, "results", STAGE, "6_final.v")
    try:
        _, gports, ginsts = read_verilog(netlist)
        _, fports, finsts = read_verilog(final)
        want = sorted((i, c) for c, i, _ in ginsts)
        got = sorted((i, c) for c, i, _ in finsts)
        check(want == got, f"6_final.v: {len(got)} instances, the netlist's {len(want)} "
                           f"({'same' if want == got else 'different'} names and cells)")
        check(gports == fports, f"6_final.v: ports {' '.join(fports)}")
    except (NetlistError, OSError) as e:
        check(False, f"netlists: {e}")

    lines.append(f"result: {'FAIL' if failed else 'PASS'}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    sys.stdout.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    kit.guard("check_flow.py")
    sys.exit(main())
