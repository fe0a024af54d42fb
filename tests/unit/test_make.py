#!/usr/bin/env python3
"""The Makefile keeps no product that a check refused: test_make.py CASE RUN_DIR.

Each case runs the repository's Makefile on one product, the R+C netlist of upd_inv_1
(build/extract/upd_inv_1.rc.spice, the rule of flow/signoff/signoff.mk), with its products under
RUN_DIR/build (B=) and a copy of flow/signoff in RUN_DIR (SO=) to which the case applies a
planted fault (a patch in tests/cases/unit/ whose first lines say it is a deliberate test bug).
The cell's GDS is the one `make` built (build/gds/upd_inv_1.gds), copied and held as old (-o),
so nothing but the extraction runs.

  refused_netlist_leaves_no_target_and_is_remade
      extract_plants_negative_capacitor.patch: rc_sane.py refuses the netlist; the recipe fails,
      no target is left, make sees it out of date; with the patch taken out the next make
      extracts it and then holds it up to date.
  target_written_before_refusal_is_deleted_and_remade
      extract_writes_target_then_refuses.patch: the recipe writes its target, then fails; make
      deletes it (.DELETE_ON_ERROR, nothing .PRECIOUS), and the next make runs it again as above.
Prints PASS/FAIL.  RUN_DIR is emptied first.
"""
import os
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "tests"))
import planted  # noqa: E402

CASES_DIR = os.path.join(REPO, "tests", "cases", "unit")
CELL = "upd_inv_1"


need = planted.need


def sh(args, cwd=REPO):
    p = subprocess.run(args, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


def setup(run):
    so = planted.copy_tree(run, os.path.join("flow", "signoff"))
    gds = os.path.join(REPO, "build", "gds", f"{CELL}.gds")
    need(os.path.isfile(gds), f"no {os.path.relpath(gds, REPO)} (`make` builds it)")
    b = os.path.join(run, "build")
    os.makedirs(os.path.join(b, "gds"))
    shutil.copy(gds, os.path.join(b, "gds"))
    return so, b


def make(b, so, *args):
    gds = os.path.join(b, "gds", f"{CELL}.gds")
    return sh(["make", "--no-print-directory", f"B={b}", f"SO={so}", "-o", gds] + list(args))


def refused_then_remade(run, patch_name, deleted):
    patch = os.path.join(CASES_DIR, patch_name)
    so, b = setup(run)
    target = os.path.join(b, "extract", f"{CELL}.rc.spice")
    planted.apply(run, patch)
    rc, out = make(b, so, target)
    print(out)
    need(rc != 0, f"make passed with the planted fault (rc {rc})")
    need("refused: negative capacitance: Cplanted VPWR VGND -1f" in out, "the recipe did not fail on the refusal")
    if deleted:
        need(f"Deleting file '{target}'" in out, "make did not delete the target the failed recipe wrote")
    need(not os.path.exists(target), f"the refused netlist is left as {target}")
    rc, out = make(b, so, "-q", target)
    need(rc == 1, f"make -q says the refused product is up to date (rc {rc}): {out}")
    planted.apply(run, patch, reverse=True)
    rc, out = make(b, so, target)
    print(out)
    need(rc == 0 and os.path.isfile(target), f"the next make did not extract it again (rc {rc})")
    with open(target) as f:
        need("Cplanted" not in f.read(), "the remade netlist holds the planted capacitor")
    rc, out = make(b, so, "-q", target)
    need(rc == 0, f"make -q: the remade product is not up to date (rc {rc}): {out}")


def refused_netlist_leaves_no_target_and_is_remade(run):
    refused_then_remade(run, "extract_plants_negative_capacitor.patch", deleted=False)


def target_written_before_refusal_is_deleted_and_remade(run):
    refused_then_remade(run, "extract_writes_target_then_refuses.patch", deleted=True)


CASES = {f.__name__: f for f in (refused_netlist_leaves_no_target_and_is_remade,
                                 target_written_before_refusal_is_deleted_and_remade)}

if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.stderr.write(__doc__)
        sys.exit(2)
    case, run = sys.argv[1], os.path.abspath(sys.argv[2])
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        CASES[case](run)
    except AssertionError as e:
        print(f"FAIL {case}: {e}")
        sys.exit(1)
    print(f"PASS {case}")
