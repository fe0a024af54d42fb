#!/usr/bin/env python3
"""Cases of flow/block/check_flow.py on a written ORFS work folder, each with one change.

Usage: test_check_flow.py CASE      (CASE names below; exit 0 when the case behaves as it must)

The work folder is written in build/run/block/check_flow/<CASE>/ from the block's netlist
(flow/block/upd_block.v) and the cell list (spec/cells.tsv), in the form ORFS 26Q2 writes it
(metric names as in logs/upduo/upd_block/base/*.json of a real run):
  - logs/.../<stage>.json: no error in any stage, no placement / route DRC / antenna violation;
    6_report: utilization 1, instance classes inverter / multi_input_combinational_cell /
    tap_cell counting the netlist's upd_inv_1, its other logic cells, and the DEF's taps;
  - reports/.../5_route_drc.rpt empty;
  - results/.../6_final.def: COMPONENTS, the netlist's instances and TAPS tap cells (each tap
    cell of the list), all PLACED;
  - results/.../6_final.v: the netlist with its ports in reverse order (write_verilog orders
    ports its own way) and its instances' pins in reverse order.
Then one edit (it must apply exactly once, so a case cannot silently stop testing what its name
says) and check_flow.py runs; a case passes when check_flow.py exits as it must and, for a
must-fail case, a FAIL line holds every text the case names.
"""
import json
import os
import re
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CHECK = os.path.join(REPO, "flow", "block", "check_flow.py")
NETLIST = os.path.join(REPO, "flow", "block", "upd_block.v")
CELLS = os.path.join(REPO, "spec", "cells.tsv")
RUN = os.path.join(REPO, "build", "run", "block", "check_flow")
STAGE = os.path.join("upduo", "upd_block", "base")
sys.path.insert(0, os.path.join(REPO, "scripts"))
sys.path.insert(0, os.path.join(REPO, "flow", "block"))
sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
from upduo import cells as cell_list  # noqa: E402
from v2spice import read_module  # noqa: E402

TAPS = 6  # tap components in the written DEF
PREFIX = {"1_synth": "floorplan", "2_1_floorplan": "floorplan", "2_3_floorplan_tapcell": "floorplan",
          "2_4_floorplan_pdn": "floorplan", "3_3_place_gp": "globalplace", "3_4_place_resized": "placeopt",
          "3_5_place_dp": "detailedplace", "4_1_cts": "cts", "5_1_grt": "globalroute",
          "5_2_route": "detailedroute", "5_3_fillcell": "", "6_report": "finish"}


def key(stage, name):
    return f"{PREFIX[stage]}__{name}" if PREFIX[stage] else name


def write_work(work):
    """A clean work folder for the netlist and the cell list; returns {file label: path}."""
    _, ports, insts = read_module(NETLIST)
    lib = cell_list.read(CELLS)
    taps = [c["name"] for c in lib if c["kind"] == "tap"]
    logs, reports, results = (os.path.join(work, d, STAGE) for d in ("logs", "reports", "results"))
    for d in (logs, reports, results):
        os.makedirs(d)
    paths = {}
    for stage in PREFIX:
        m = {key(stage, "flow__errors__count"): 0}
        if stage == "3_5_place_dp":
            m[key(stage, "design__violations")] = 0
        if stage == "5_3_fillcell":
            m["design__violations"] = 0
        if stage == "5_2_route":
            m[key(stage, "route__drc_errors__iter:0")] = 3  # an early iteration's count is not the result
            for k in ("route__drc_errors", "antenna__violating__nets", "antenna__violating__pins"):
                m[key(stage, k)] = 0
        if stage == "6_report":
            n_inv = sum(c == "upd_inv_1" for c, _, _ in insts)
            m.update({"finish__design__instance__count__class:tap_cell": TAPS,
                      "finish__design__instance__count__class:inverter": n_inv,
                      "finish__design__instance__count__class:multi_input_combinational_cell": len(insts) - n_inv,
                      "finish__design__instance__utilization": 1})
        paths[stage] = os.path.join(logs, f"{stage}.json")
        with open(paths[stage], "w") as f:
            json.dump(m, f, indent=2)
            f.write("\n")
    paths["drc"] = os.path.join(reports, "5_route_drc.rpt")
    open(paths["drc"], "w").close()
    comps = [(i, c) for c, i, _ in insts] + [(f"TAP_{k}", taps[k % len(taps)]) for k in range(TAPS)]
    lines = ["VERSION 5.8 ;", "DESIGN upd_block ;", "UNITS DISTANCE MICRONS 1000 ;",
             f"COMPONENTS {len(comps)} ;"]
    lines += [f"    - {n} {m} + SOURCE {'DIST' if n.startswith('TAP_') else 'NETLIST'} + PLACED ( {4600 + 460 * k} 4080 ) N ;"
              for k, (n, m) in enumerate(comps)]
    lines += ["END COMPONENTS", "END DESIGN"]
    paths["def"] = os.path.join(results, "6_final.def")
    with open(paths["def"], "w") as f:
        f.write("\n".join(lines) + "\n")
    v = [f"module upd_block ({', '.join(n for n, _, _ in reversed(ports))});"]
    for n, d, bits in reversed(ports):
        rng = ""
        if bits != [n]:
            idx = [int(b[len(n) + 1:-1]) for b in bits]
            rng = f"[{idx[0]}:{idx[-1]}] "
        v.append(f" {d} {rng}{n};")
    nets = sorted({net for _, _, c in insts for net in c.values()} - {b for _, _, bits in ports for b in bits})
    v += [f" wire {n};" for n in nets]
    for c, i, conns in insts:
        v.append(f" {c} {i} (" + ",\n    ".join(f".{p}({n})" for p, n in reversed(list(conns.items()))) + ");")
    v.append("endmodule")
    paths["v"] = os.path.join(results, "6_final.v")
    with open(paths["v"], "w") as f:
        f.write("\n".join(v) + "\n")
    paths["netlist"] = os.path.join(work, "upd_block.v")
    shutil.copy(NETLIST, paths["netlist"])
    paths["cells"] = os.path.join(work, "cells.tsv")
    shutil.copy(CELLS, paths["cells"])
    return paths


def first_inst_with(cell):
    for c, i, _ in read_module(NETLIST)[2]:
        if c == cell:
            return i
    raise ValueError(f"{NETLIST}: no instance of {cell}")


def cases():
    """case -> (file label, pattern, replacement, expected exit, texts one FAIL line must hold)."""
    and0 = first_inst_with("upd_wddl_and2_1")
    inv0 = first_inst_with("upd_inv_1")
    _, ports, _ = read_module(NETLIST)
    out0 = next(n for n, d, _ in ports if d == "output")
    return {
        "passes_clean_work": (None, None, None, 0, ()),
        # the library: a logic cell the netlist never instances; a tap cell never placed
        "rejects_logic_cell_never_instanced": ("cells", r"\Z", "upd_wddl_or2_1 logic 1\n", 1,
                                               ("never instanced: upd_wddl_or2_1",)),
        "rejects_tap_cell_never_placed": ("cells", r"\Z", "upd_tap_2 tap 1\n", 1, ("upd_tap_2 x0",)),
        "rejects_tap_instanced_in_netlist": ("netlist", r"endmodule", "  upd_tap_1 t0 ();\nendmodule", 1,
                                             ("not: upd_tap_1 (tap)",)),
        # the DEF
        "rejects_master_not_in_cell_list": ("def", r"(- TAP_0 )\S+", r"\1upd_fill_1", 1,
                                            ("not in the library: upd_fill_1",)),
        "rejects_def_instance_of_another_name": ("def", rf"- {inv0} ", f"- {inv0}_1 ", 1,
                                                 ("non-tap components", "different")),
        "rejects_def_count_not_components_listed": ("def", r"COMPONENTS (\d+) ;",
                                                    lambda m: f"COMPONENTS {int(m.group(1)) + 1} ;", 1,
                                                    ("6_final.def", "listed")),
        "rejects_unplaced_component": ("def", rf"(- {and0} \S+ \+ SOURCE \S+) \+ PLACED \( \d+ \d+ \) N", r"\1",
                                       1, ("not: " + and0,)),
        # instance classes and their counts
        "rejects_buffer_class": ("6_report", r"(\"finish__design__instance__utilization\")",
                                 r'"finish__design__instance__count__class:buffer": 0,\n  \1', 1,
                                 ("instance classes", "buffer")),
        "rejects_one_logic_instance_more_by_class": ("6_report", r"(class:inverter\": )(\d+)",
                                                     lambda m: m.group(1) + str(int(m.group(2)) + 1), 1,
                                                     ("logic instances by class",)),
        "rejects_one_tap_more_by_class": ("6_report", r"(class:tap_cell\": )(\d+)",
                                          lambda m: m.group(1) + str(int(m.group(2)) + 1), 1,
                                          ("tap_cell instances",)),
        "rejects_one_tap_less_by_class": ("6_report", r"(class:tap_cell\": )(\d+)",
                                          lambda m: m.group(1) + str(int(m.group(2)) - 1), 1,
                                          ("tap_cell instances",)),
        # the routed netlist
        "rejects_rails_swapped_on_one_instance": ("v", rf"( {and0} \(.*?\.X_F\()(\w+)(\),\s*\.X_T\()(\w+)\)",
                                                  r"\1\4\3\2)", 1, (f"{and0}.X_F",)),
        "rejects_extra_instance_in_routed_netlist": ("v", r"endmodule", f" upd_inv_1 extra (.A({out0}));\nendmodule",
                                                     1, ("6_final.v", "different names and cells")),
        "rejects_output_port_become_input": ("v", rf"(?m)^ output {out0};", f" input {out0};", 1,
                                             ("6_final.v: ports",)),
        # the flow's own figures (as before)
        "rejects_stage_error": ("5_2_route", r"(detailedroute__flow__errors__count\": )0", r"\g<1>1", 1,
                                ("5_2_route: flow__errors__count = 1",)),
        "rejects_utilization_just_below_one": ("6_report", r"(utilization\": )1", r"\g<1>0.9999", 1,
                                               ("utilization = 0.9999",)),
        "rejects_route_drc_report_not_empty": ("drc", r"\A", "violation type: Short\n", 1, ("5_route_drc.rpt: 1 lines",)),
        "rejects_missing_def": ("def", None, None, 1, ("6_final.def",)),
        # bad input: exit 2, no report
        "stops_on_missing_netlist": ("netlist", None, None, 2, ()),
        "stops_on_malformed_cell_list": ("cells", r"\Z", "upd_x logic\n", 2, ()),
    }


def main():
    try:
        table = cases()
    except (ValueError, OSError) as e:
        sys.stderr.write(f"test_check_flow.py: error: {e}\n")
        return 2
    if len(sys.argv) != 2 or sys.argv[1] not in table:
        sys.stderr.write(f"usage: test_check_flow.py {{{'|'.join(table)}}}\n")
        return 2
    case = sys.argv[1]
    label, pattern, repl, want_rc, texts = table[case]
    work = os.path.join(RUN, case)
    shutil.rmtree(work, ignore_errors=True)
    paths = write_work(work)
    if label is not None and pattern is None:
        os.remove(paths[label])
    elif label is not None:
        with open(paths[label]) as f:
            text = f.read()
        text, n = re.subn(pattern, repl, text, flags=re.S)
        if n != 1:
            print(f"FAIL {case}: edit '{pattern}' applied {n} times to {paths[label]}")
            return 1
        with open(paths[label], "w") as f:
            f.write(text)
    report = os.path.join(work, "flow_checks.rpt")
    r = subprocess.run([sys.executable, CHECK, work, paths["netlist"], report, paths["cells"]],
                       capture_output=True, text=True)
    fails = [l for l in r.stdout.splitlines() if l.startswith("FAIL")]
    ok = r.returncode == want_rc and (not texts or any(all(t in l for t in texts) for l in fails))
    if want_rc == 0:
        ok = ok and not fails and r.stdout.rstrip().endswith("result: PASS")
    if want_rc == 2:
        ok = ok and not os.path.exists(report) and "check_flow.py: error:" in r.stderr
    need = ", a FAIL line with " + " + ".join(repr(t) for t in texts) if texts else ""
    print(f"{'PASS' if ok else 'FAIL'} {case}: exit {r.returncode} (want {want_rc}{need})")
    for l in fails + r.stderr.splitlines():
        print("  " + l)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
