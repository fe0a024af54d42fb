#!/usr/bin/env python3
"""The layout engine's edge keep-out tests catch a damaged engine: test_planted_engine.py CASE RUN_DIR.

Each case copies src/ and the top CMakeLists.txt into RUN_DIR (the rest of the tree linked),
applies a planted fault to the copy (a patch in tests/cases/unit/ whose first lines say it is a
deliberate test bug), builds only the edge keep-out test program (test_edges,
tests/unit/test_edges.cpp) from the copy, and runs it on the repository's rule table, template
and case schematics:

  engine_npc_keepout_left_edge
      engine_npc_keepout_left_edge.patch: the first gate column is placed without npc's edge
      keep-out.  engine_keeps_npc_half_spacing_from_left_edge must FAIL, and its right-edge twin
      engine_keeps_npc_half_spacing_from_right_edge must PASS (only the named test sees it).
  engine_npc_keepout_right_edge
      engine_npc_keepout_right_edge.patch: the width leaves out npc's edge keep-out.  The
      right-edge test must FAIL and the left-edge test PASS.

The copy is built with at most 2 jobs.  Prints PASS/FAIL.  RUN_DIR is emptied first.
"""
import os
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "tests"))
import planted  # noqa: E402

CASES_DIR = os.path.join(REPO, "tests", "cases", "unit")
need = planted.need

# case -> (the test that must fail on the damaged copy, the one that must still pass)
CASES = {
    "engine_npc_keepout_left_edge": ("engine_keeps_npc_half_spacing_from_left_edge",
                                     "engine_keeps_npc_half_spacing_from_right_edge"),
    "engine_npc_keepout_right_edge": ("engine_keeps_npc_half_spacing_from_right_edge",
                                      "engine_keeps_npc_half_spacing_from_left_edge"),
}


def sh(args, cwd):
    p = subprocess.run(args, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


def build_damaged(run, patch):
    """The copy of src/ with the patch applied, and test_edges built from it; returns its path."""
    planted.copy_tree(run, "src")
    shutil.copy(os.path.join(REPO, "CMakeLists.txt"), run)
    # the rest of the tree the configure step reads (the tests' lists read flow/, spec/, ...), linked
    for name in sorted(os.listdir(REPO)):
        if name not in ("build", ".git") and not os.path.lexists(os.path.join(run, name)):
            os.symlink(os.path.join(REPO, name), os.path.join(run, name))
    planted.apply(run, patch)
    b = os.path.join(run, "cmake")
    rc, out = sh(["cmake", "-S", run, "-B", b, "-DCMAKE_BUILD_TYPE=Release"], run)
    need(rc == 0, f"cmake configure of the damaged copy failed (rc {rc}):\n{out}")
    rc, out = sh(["cmake", "--build", b, "--target", "test_edges", "-j2"], run)
    need(rc == 0, f"building test_edges from the damaged copy failed (rc {rc}):\n{out[-4000:]}")
    exe = os.path.join(b, "tests", "test_edges")
    need(os.path.isfile(exe), f"no {exe} after the build")
    return exe


def run_case(exe, run, name):
    tmp = os.path.join(run, "tmp", name)
    os.makedirs(tmp)
    rc, out = sh([exe, REPO, tmp, name], REPO)
    print(out, end="")
    return rc, out


def damaged_engine(run, case):
    must_fail, must_pass = CASES[case]
    exe = build_damaged(run, os.path.join(CASES_DIR, case + ".patch"))
    rc, out = run_case(exe, run, must_fail)
    need(rc == 1 and f"FAIL {must_fail}:" in out and "0 passed, 1 failed" in out,
         f"{must_fail} did not fail on the damaged copy (rc {rc})")
    rc, out = run_case(exe, run, must_pass)
    need(rc == 0 and f"PASS {must_pass}" in out and "1 passed, 0 failed" in out,
         f"{must_pass} does not pass on the damaged copy (rc {rc}): the fault is not confined to its edge")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.stderr.write(__doc__)
        sys.exit(2)
    case, run = sys.argv[1], os.path.abspath(sys.argv[2])
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        damaged_engine(run, case)
    except AssertionError as e:
        print(f"FAIL {case}: {e}")
        sys.exit(1)
    print(f"PASS {case}")
