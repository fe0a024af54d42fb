#!/usr/bin/env python3
"""Checks on the flow's own reports for the routed block; writes a report, exits 1 on a failure.

Usage: check_flow.py WORK_HOME NETLIST.v OUT.rpt [CELLS.tsv]

WORK_HOME is the ORFS work folder (logs/, reports/, results/ under upduo/upd_block/base);
CELLS.tsv the library's cell list (default spec/cells.tsv: name, kind tap|logic|sequential).
Checks (each line of OUT says PASS or FAIL and what was read):
  - no stage logged an error (flow__errors__count of every stage's metrics);
  - detailed placement and filler placement left no placement violation;
  - detailed route: no DRC violation (metrics and 5_route_drc.rpt), no antenna violation;
  - every site of the core is filled (utilization 1: the one-site tap cell fills every gap);
  - the given netlist instances every logic cell of CELLS.tsv at least once, and only cells of
    CELLS.tsv that carry logic (logic, sequential): the block uses the whole row library;
  - the placed design (6_final.def COMPONENTS): every master is a cell of CELLS.tsv; every tap
    cell of CELLS.tsv is placed at least once; the other components are exactly the netlist's
    instances (names and cells); every component placed;
  - instance classes (6_report metrics): only the classes of the kinds CELLS.tsv holds (logic:
    inverter, multi_input_combinational_cell; sequential: sequential_cell; tap: tap_cell), so no
    buffer, tie, fill, antenna or clock cell; the logic classes count the netlist's instances
    and tap_cell counts the DEF's tap components;
  - the routed netlist (6_final.v) holds exactly the given netlist's instances and cells, each
    pin on the same net (a pin left open counts as written open), and the same port bits with
    the same directions (write_verilog orders ports its own way; pins and ports connect by name):
    the flow added, removed, resized or rewired nothing.
A missing metrics file, report or result is a failure.  The report ends "result: PASS" or
"result: FAIL" (flow/signoff/verdict.py reads it); exit 0 / 1 alike; 2 on bad input or kit
(nothing written).
"""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from v2spice import NetlistError, kit, read_module  # noqa: E402
from upduo import cells as cell_list  # noqa: E402  (scripts/ is on the path through v2spice)
from upduo import deffile  # noqa: E402

STAGE = os.path.join("upduo", "upd_block", "base")
STAGES = ("1_synth", "2_1_floorplan", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_3_place_gp", "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt",
          "5_2_route", "5_3_fillcell", "6_report")
# OpenROAD's instance classes (design__instance__count__class:<class>) each cell kind may take
KIND_CLASSES = {"logic": ("inverter", "multi_input_combinational_cell"),
                "sequential": ("sequential_cell",), "tap": ("tap_cell",)}
LOGIC_KINDS = ("logic", "sequential")


def read_def_components(path):
    """[(name, master, placed)] of a DEF's COMPONENTS section (scripts/upduo/deffile.py)."""
    try:
        return [(c.name, c.master, c.placed) for c in deffile.read(path).components]
    except ValueError as e:
        raise NetlistError(str(e))


def main():
    if len(sys.argv) not in (4, 5):
        sys.stderr.write("usage: check_flow.py WORK_HOME NETLIST.v OUT.rpt [CELLS.tsv]\n")
        return 2
    work, netlist, out = sys.argv[1:4]
    try:
        kit.require()
        lib = cell_list.read(sys.argv[4]) if len(sys.argv) == 5 else cell_list.read()
        _, gports, ginsts = read_module(netlist)
    except (kit.KitError, ValueError, OSError) as e:
        sys.stderr.write(f"check_flow.py: error: {e}\n")
        return 2
    kind = {c["name"]: c["kind"] for c in lib}
    logic_cells = [c["name"] for c in lib if c["kind"] in LOGIC_KINDS]
    tap_cells = [c["name"] for c in lib if c["kind"] == "tap"]
    logs = os.path.join(work, "logs", STAGE)
    results = os.path.join(work, "results", STAGE)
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

    # the given netlist against the library: every logic cell used, nothing else
    used = sorted({c for c, _, _ in ginsts})
    unused = [c for c in logic_cells if c not in used]
    check(not unused, f"{netlist}: logic cells of the library instanced: {' '.join(used)}"
                      + (f"; never instanced: {' '.join(unused)}" if unused else " (every one)"))
    stray = [c for c in used if kind.get(c) not in LOGIC_KINDS]
    named = " ".join(f"{c} ({kind.get(c, 'unknown')})" for c in stray)
    check(not stray, f"{netlist}: every instanced cell is a logic cell of the library"
                     + (f"; not: {named}" if stray else ""))

    # the placed design
    want = sorted((i, c) for c, i, _ in ginsts)
    taps_placed = None
    def_path = os.path.join(results, "6_final.def")
    try:
        comps = read_def_components(def_path)
        unknown = sorted({m for _, m, _ in comps if m not in kind})
        check(not unknown, f"6_final.def: {len(comps)} components, masters "
                           f"{' '.join(sorted({m for _, m, _ in comps}))}"
                           + (f"; not in the library: {' '.join(unknown)}" if unknown else ""))
        counts = {t: sum(m == t for _, m, _ in comps) for t in tap_cells}
        check(bool(tap_cells) and all(counts.values()),
              f"6_final.def: tap cells placed: {', '.join(f'{t} x{n}' for t, n in counts.items()) or 'none in the library'}")
        taps_placed = sum(counts.values())
        got = sorted((n, m) for n, m, _ in comps if kind.get(m) != "tap")
        check(got == want, f"6_final.def: {len(got)} non-tap components, the netlist's {len(want)} "
                           f"({'same' if got == want else 'different'} names and cells)")
        unplaced = [n for n, _, p in comps if not p]
        check(not unplaced, f"6_final.def: every component placed"
                            + (f"; not: {' '.join(unplaced[:5])}" if unplaced else ""))
    except (NetlistError, OSError) as e:
        check(False, f"6_final.def: {e}")

    # instance classes
    classes = {k.split("class:", 1)[1]: v for k, v in metrics["6_report"].items()
               if "__instance__count__class:" in k}
    allowed = sorted({cl for c in lib for cl in KIND_CLASSES[c["kind"]]})
    check(bool(classes) and set(classes) <= set(allowed),
          f"6_report: instance classes {sorted(classes)} within {allowed}")
    logic_classes = {cl for k in LOGIC_KINDS for cl in KIND_CLASSES[k]}
    n_logic = sum(v for cl, v in classes.items() if cl in logic_classes)
    check(n_logic == len(ginsts), f"6_report: {n_logic} logic instances by class, the netlist's {len(ginsts)}")
    n_tap = classes.get("tap_cell", 0)
    check(taps_placed is not None and n_tap == taps_placed,
          f"6_report: {n_tap} tap_cell instances, 6_final.def's {taps_placed}")

    # the routed netlist
    final = os.path.join(results, "6_final.v")
    try:
        _, fports, finsts = read_module(final)
        got = sorted((i, c) for c, i, _ in finsts)
        check(want == got, f"6_final.v: {len(got)} instances, the netlist's {len(want)} "
                           f"({'same' if want == got else 'different'} names and cells)")
        gconn = {i: {p: n for p, n in c.items() if n is not None} for _, i, c in ginsts}
        fconn = {i: {p: n for p, n in c.items() if n is not None} for _, i, c in finsts}
        moved = sorted(f"{i}.{p}: {gconn[i].get(p)} -> {fconn[i].get(p)}" for i in gconn if i in fconn
                       for p in set(gconn[i]) | set(fconn[i]) if gconn[i].get(p) != fconn[i].get(p))
        check(not moved, f"6_final.v: every pin on the netlist's net"
                         + (f"; {len(moved)} differ: {'; '.join(moved[:8])}" if moved else ""))
        gbits = sorted((b, d) for _, d, bits in gports for b in bits)
        fbits = sorted((b, d) for _, d, bits in fports for b in bits)
        check(gbits == fbits, f"6_final.v: ports {' '.join(f'{d} {b}' for b, d in fbits)}"
                              + ("" if gbits == fbits else
                                 f" (netlist: {' '.join(f'{d} {b}' for b, d in gbits)})"))
    except (NetlistError, OSError) as e:
        check(False, f"6_final.v: {e}")

    lines.append(f"result: {'FAIL' if failed else 'PASS'}")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")
    sys.stdout.write("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    kit.guard("check_flow.py")
    sys.exit(main())
