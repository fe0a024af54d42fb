"""An extraction that lost a whole class of elements: the shared judgement (scripts/upduo/spice.py)
and the sign-off gates that read an extraction, which name the class first.

Usage: test_lost_elements.py CASE TOP RUN_DIR      (TOP '-' for the cases that need none)
RUN_DIR is emptied first.  Prints PASS/FAIL.

  extraction_classes_lost_are_named  -
      spice.lost_classes on netlists written here, one class at a time, at the edge of each
      class: a whole R+C netlist passes; without its C cards, with every C card zero-valued,
      without its R cards, with every R card zero-valued, without its devices, each fails naming
      that class (and two lost classes both, in one line); one non-zero capacitor (1e-21 F) or
      resistor among zero-valued ones passes; a device-free top (a tap) needs its capacitors
      only; a devices-only (LVS) extraction needs its devices only, also when they lie in a
      subckt its top calls; an unreadable capacitor value, a missing top and an unknown mode are
      named.
  every_rc_netlist_of_make_holds_its_element_classes  -
      every R+C netlist `make` extracted (build/extract/, the kit's in build/extract/kit/) holds
      its classes (device-free: the rows and cells of taps; spec/cells.tsv kind tap).
  function_names_rc_netlist_without_capacitors_first  TOP
  function_names_rc_netlist_without_resistors_first   TOP
      function.py TOP tt on a copy of `make`'s R+C netlist of TOP (tests/rc_damage.py) without
      its capacitors / resistors: exit 1, the report's first finding and the first line on
      stderr name the class lost, nothing simulated (no deck, no vectors in its run folder).
  lvs_names_layout_netlist_without_devices_first  TOP
      lvs_check.py on a copy of the layout netlist of `make`'s LVS run of TOP
      (build/run/signoff/make/TOP/lvs/) without its devices, with that run's schematic and netgen
      reports: exit 1 and the report's first problem names the devices lost.
"""
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
PY = sys.executable
SO = os.path.join(REPO, "flow", "signoff")
sys.path.insert(0, HERE)
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.join(REPO, "tests"))

from scripts.upduo import cells as cellsmod, products, spice  # noqa: E402
import rc_damage  # noqa: E402
from test_signoff import need, read, sh  # noqa: E402  (the sign-off harness's helpers)

REEX = "re-extract (flow/signoff/extract.sh)"
RC_LOST = {"no_capacitors": "without any capacitor (no C card): the extraction lost its parasitic capacitance; " + REEX,
           "no_resistors": "without any resistor (no R card): the extraction lost its parasitic resistance; " + REEX}


# ----------------------------------------------------------------------------- the judgement
HEAD = ".subckt cellx A Y VPWR VGND VPB VNB\n"
DEV = ("X0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15\n"
       "X1 Y.t1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15\n")
RES = "R0 Y Y.t0 151.8\nR1 Y Y.t1 500.3\n"
CAP = "C0 A VNB 0.26f\nC1 Y VNB 0.29f\n"
TAP = ".subckt tapx VPWR VGND\nC0 VPWR VGND 0.405f\n.ends\n"


def netlist(run, name, body, head=HEAD):
    p = os.path.join(run, f"{name}.spice")
    with open(p, "w") as f:
        f.write(f"* {name}: written by tests/signoff/test_lost_elements.py\n" + head + body + ".ends\n")
    return p


def expect_lost(path, mode, devices, top, want):
    """lost_classes names want (None: whole); the same through require_classes."""
    got = spice.lost_classes(path, mode, devices, top)
    if want is None:
        need(got is None, f"{os.path.basename(path)} ({mode}, devices {devices}): {got}")
        spice.require_classes(path, mode, devices, top)
    else:
        need(got is not None and want in got and got.startswith(spice.shown(path) + ": "),
             f"{os.path.basename(path)} ({mode}, devices {devices}): '{got}', want '{want}'")
        try:
            spice.require_classes(path, mode, devices, top)
        except spice.LostClass as e:
            need(str(e) == got, f"require_classes says '{e}', lost_classes '{got}'")
        else:
            raise AssertionError(f"require_classes passed {path}")
    print(f"{os.path.basename(path)} ({mode}, devices {devices}): {got or 'whole'}")


def expect_error(fn, want):
    try:
        fn()
    except (ValueError, FileNotFoundError) as e:
        need(want in str(e), f"'{e}', want '{want}'")
        print(f"named: {e}")
        return
    raise AssertionError(f"no error, want '{want}'")


def extraction_classes_lost_are_named(_top, run):
    rc = "an R+C extraction of cellx "
    expect_lost(netlist(run, "whole", DEV + RES + CAP), "rc", True, "cellx", None)
    expect_lost(netlist(run, "no_c", DEV + RES), "rc", True, "cellx",
                rc + "without any capacitor (no C card): the extraction lost its parasitic capacitance; " + REEX)
    expect_lost(netlist(run, "zero_c", DEV + RES + "C0 A VNB 0\nC1 Y VNB 0f\n"), "rc", True, "cellx",
                rc + "without any capacitor (its 2 C card(s) all zero-valued): the extraction lost its parasitic "
                     "capacitance")
    expect_lost(netlist(run, "one_tiny_c", DEV + RES + "C0 A VNB 0\nC1 Y VNB 1e-21\n"), "rc", True, "cellx", None)
    expect_lost(netlist(run, "no_r", DEV + CAP), "rc", True, "cellx",
                rc + "without any resistor (no R card): the extraction lost its parasitic resistance; " + REEX)
    expect_lost(netlist(run, "zero_r", DEV + "R0 Y Y.t0 0\nR1 Y Y.t1 0.0\n" + CAP), "rc", True, "cellx",
                rc + "without any resistor (its 2 R card(s) all zero-valued): the extraction lost its parasitic "
                     "resistance")
    expect_lost(netlist(run, "one_tiny_r", DEV + "R0 Y Y.t0 0\nR1 Y Y.t1 1m\n" + CAP), "rc", True, "cellx", None)
    expect_lost(netlist(run, "no_dev", RES + CAP), "rc", True, "cellx",
                rc + "without any device (no X/M card): the extraction lost its devices; " + REEX)
    expect_lost(netlist(run, "no_c_no_r", DEV), "rc", True, "cellx",
                rc + "without any capacitor (no C card), without any resistor (no R card): the extraction lost its "
                     "parasitic capacitance and its parasitic resistance; " + REEX)
    # a device-free top: its capacitors only; with devices expected it has lost them
    tap = os.path.join(run, "tap.spice")
    with open(tap, "w") as f:
        f.write(TAP)
    expect_lost(tap, "rc", False, "tapx", None)
    expect_lost(tap, "rc", True, "tapx", "without any device (no X/M card)")
    expect_lost(netlist(run, "tap_no_c", "", ".subckt tapx VPWR VGND\n"), "rc", False, "tapx",
                "an R+C extraction of tapx without any capacitor (no C card)")
    # devices-only extractions: devices, also through a subckt the top calls; no R or C needed
    expect_lost(netlist(run, "lvs", DEV), "lvs", True, "cellx", None)
    expect_lost(netlist(run, "dc", DEV + "R0 VPB VPWR 0\n"), "dc", True, "cellx", None)
    expect_lost(netlist(run, "lvs_no_dev", ""), "lvs", True, "cellx",
                "a devices-only (LVS) extraction of cellx without any device (no X/M card): the extraction lost its "
                "devices; " + REEX)
    hier = netlist(run, "lvs_hier", "Xc A Y VPWR VGND VPWR VGND cellx\n", HEAD.replace("cellx A Y VPWR VGND VPB VNB",
                                                                                        "rowx A Y VPWR VGND"))
    with open(hier, "a") as f:
        f.write(HEAD + DEV + ".ends\n")
    expect_lost(hier, "lvs", True, "rowx", None)
    hier_empty = netlist(run, "lvs_hier_no_dev", "Xc A Y VPWR VGND VPWR VGND cellx\n",
                         HEAD.replace("cellx A Y VPWR VGND VPB VNB", "rowx A Y VPWR VGND"))
    with open(hier_empty, "a") as f:
        f.write(HEAD + ".ends\n")
    expect_lost(hier_empty, "lvs", True, "rowx", "without any device (no X/M card)")
    # what cannot be judged is named, never passed
    bad = netlist(run, "bad_value", DEV + RES + "C0 A VNB 0.26ff0\n")
    expect_error(lambda: spice.lost_classes(bad, "rc", True, "cellx"), "capacitor card without a readable value")
    expect_error(lambda: spice.lost_classes(netlist(run, "whole2", DEV + RES + CAP), "rc", True, "celly"),
                 "no .subckt celly")
    expect_error(lambda: spice.lost_classes(netlist(run, "whole3", DEV + RES + CAP), "pex", True, "cellx"),
                 "unknown extraction mode 'pex'")
    expect_error(lambda: spice.lost_classes(os.path.join(run, "none.spice"), "rc", True, "cellx"), "no netlist")


def every_rc_netlist_of_make_holds_its_element_classes(_top, _run):
    taps = [c["name"] for c in cellsmod.read() if c["kind"] == "tap"]
    tops = [c["name"] for c in cellsmod.read()]
    tops += [f"row_{c}" for c in tops] + ["array"]
    paths = [(t, products.rc_netlist(t)) for t in tops]
    kit = sorted(f for f in os.listdir(products.KIT_EXTRACT) if f.endswith(".rc.spice")) \
        if os.path.isdir(products.KIT_EXTRACT) else []
    need(kit, f"no kit R+C netlist in {os.path.relpath(products.KIT_EXTRACT, REPO)} (`make` extracts them)")
    paths += [(f[:-len(".rc.spice")], os.path.join(products.KIT_EXTRACT, f)) for f in kit]
    for top, p in paths:
        need(os.path.isfile(p), f"no {os.path.relpath(p, REPO)} (`make` extracts it)")
        device_free = top in taps or (top.startswith("row_") and top[4:] in taps)
        lost = spice.lost_classes(p, "rc", not device_free, top)
        need(lost is None, lost)
        print(f"{os.path.relpath(p, REPO)}: {spice.element_classes(p, top)}: holds "
              f"{', '.join(spice.required_classes('rc', not device_free)) or 'nothing required'}")


# ----------------------------------------------------------------------------- the gates
def function_case(top, run, kind):
    src = products.rc_netlist(top)
    gds = os.path.join(REPO, "build", "gds", f"{top}.gds")
    need(os.path.isfile(src) and os.path.isfile(gds), f"no {src} or {gds} (`make` makes them)")
    dmg = os.path.join(run, f"{top}.{kind}.rc.spice")
    print(f"{dmg}: {kind} ({rc_damage.copy(src, dmg, kind)} card(s))")
    rpt, work = os.path.join(run, "function_tt.rpt"), os.path.join(run, "function_tt")
    rc, out = sh([PY, os.path.join(SO, "function.py"), top, "tt", "--gds", gds, "--rc", dmg, "--report", rpt,
                  "--run", work])
    text = read(rpt)
    print(out + text)
    body = [ln for ln in text.rstrip().splitlines() if not ln.startswith("#")]
    want = f"{os.path.basename(dmg)}: an R+C extraction of {top} {RC_LOST[kind]}"
    need(rc == 1 and body[-1:] == ["result: FAIL"], f"function.py exit {rc}, '{body[-1:]}'")
    need(body and body[0].startswith("problem: ") and want in body[0], f"the report's first finding: '{body[:1]}'")
    first = out.strip().splitlines()[:1]
    need(first and want in first[0], f"function.py's first line: '{first}'")
    left = [f for f in ("vectors.txt", "function.sp", "ngspice.log", "tb.v") if os.path.exists(os.path.join(work, f))]
    need(not left, f"function.py went on past the lost class: {left} in {work}")
    print(f"{top} {kind}: FAIL, first finding: {body[0]}")


def function_names_rc_netlist_without_capacitors_first(top, run):
    function_case(top, run, "no_capacitors")


def function_names_rc_netlist_without_resistors_first(top, run):
    function_case(top, run, "no_resistors")


def lvs_names_layout_netlist_without_devices_first(top, run):
    made = os.path.join(REPO, "build", "run", "signoff", "make", top, "lvs")
    files = {f: os.path.join(made, f) for f in ("layout.spice", "schematic.spice", "netgen.txt", "netgen.json")}
    missing = [p for p in files.values() if not os.path.isfile(p)]
    need(not missing, f"no {', '.join(missing)} (`make`'s LVS run of {top})")
    dmg = os.path.join(run, "layout.spice")
    print(f"{dmg}: no_devices ({rc_damage.copy(files['layout.spice'], dmg, 'no_devices')} card(s))")
    rpt = os.path.join(run, "lvs.rpt")
    rc, out = sh([PY, os.path.join(SO, "lvs_check.py"), top, dmg, files["schematic.spice"], files["netgen.txt"],
                  files["netgen.json"], rpt])
    text = read(rpt)
    print(out + text)
    problems = [ln for ln in text.splitlines() if ln.startswith("problem: ")]
    want = f"layout.spice: a devices-only (LVS) extraction of {top} without any device (no X/M card): " \
           f"the extraction lost its devices; {REEX}"
    need(rc == 1 and text.rstrip().endswith("result: FAIL"), f"lvs_check.py exit {rc}")
    need(problems and want in problems[0], f"the report's first problem: '{problems[:1]}'")
    need(re.search(re.escape(want), out.strip().splitlines()[0]), f"lvs_check.py's first line: '{out[:200]}'")
    print(f"{top}: FAIL, first problem: {problems[0]}")


CASES = {f.__name__: f for f in (extraction_classes_lost_are_named, every_rc_netlist_of_make_holds_its_element_classes,
                                  function_names_rc_netlist_without_capacitors_first,
                                  function_names_rc_netlist_without_resistors_first,
                                  lvs_names_layout_netlist_without_devices_first)}


def main(argv):
    if len(argv) != 4 or argv[1] not in CASES:
        sys.stderr.write(__doc__)
        return 2
    case, top, run = argv[1:]
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        CASES[case](top, run)
    except (AssertionError, ValueError, OSError) as e:
        print(f"FAIL {case} {top}: {e}")
        return 1
    print(f"PASS {case} {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
