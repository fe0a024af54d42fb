#!/usr/bin/env python3
"""Every entry point of the repository stops on a kit it cannot use, before it reads or writes.

Usage: test_entry_points.py CASE RUN_DIR
  nokit_name            PDK=nokit: each stops with exit 2 and one message naming 'nokit'
  nokit_under_pdk_root  PDK_ROOT=<a folder without the kit>: each stops with exit 2, naming the
                        kit 'sky130A' and that PDK_ROOT
Entry points: upduo-gen, the top Makefile, flow/block/block.mk, and every script with a main
(`if __name__ == "__main__"` or a shell script under flow/ and scripts/) -- found from the tree,
so a new script cannot be left out.  Test harnesses (tests/**/test_*.py, tests/expect_exit.py,
shell drivers under tests/) only run cases of the tools and are not entry points.  Each is run
with arguments naming files in RUN_DIR/out, which must stay empty.
Prints one line per entry point; exit 0 when all stop as stated, 1 otherwise.
"""
import os
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
PY = sys.executable
GEN = os.path.join(REPO, "build", "cmake", "upduo-gen")
HARNESS = ("tests/expect_exit.py",)


def entry_points():
    """(label, argv prefix) for every entry point, from the tracked tree."""
    files = subprocess.run(["git", "ls-files"], cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    out = [("upduo-gen", [GEN, "--cell", "upd_inv_1", "--gds"]),
           ("Makefile", ["make", "--no-print-directory", "-C", REPO, "cells"]),
           ("flow/block/block.mk", ["make", "--no-print-directory", "-f", os.path.join(REPO, "flow/block/block.mk"),
                                    "block"])]
    for f in sorted(files):
        path = os.path.join(REPO, f)
        base = os.path.basename(f)
        if f.endswith(".py"):
            if f in HARNESS or (f.startswith("tests/") and base.startswith("test_")):
                continue
            with open(path) as fh:
                if 'if __name__ == "__main__":' not in fh.read():
                    continue
            out.append((f, [PY, path]))
        elif f.endswith(".sh") and not f.startswith("tests/") and base != "common.sh":
            out.append((f, ["bash", path]))
    return out


def main(argv):
    if len(argv) != 3 or argv[1] not in ("nokit_name", "nokit_under_pdk_root"):
        sys.stderr.write(__doc__)
        return 2
    case, run = argv[1], os.path.abspath(argv[2])
    outdir = os.path.join(run, "out")
    os.makedirs(outdir, exist_ok=True)
    env = dict(os.environ)
    if case == "nokit_name":
        env["PDK"] = "nokit"
        needles = ["nokit"]
    else:
        root = os.path.join(run, "emptyroot")
        os.makedirs(root, exist_ok=True)
        env["PDK"] = "sky130A"
        env["PDK_ROOT"] = root
        needles = ["sky130A", root]
    args = [os.path.join(outdir, n) for n in ("a.gds", "b.spice", "c.rpt", "d", "e")]
    bad = 0
    eps = entry_points()
    for label, cmd in eps:
        p = subprocess.run(cmd + args, cwd=run, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        msg = (p.stdout + p.stderr).strip()
        left = os.listdir(outdir)
        ok = p.returncode == 2 and all(n in msg for n in needles) and not left
        bad += not ok
        last = msg.splitlines()[-1] if msg else "(no message)"
        print(f"{'ok  ' if ok else 'FAIL'} {label}: exit {p.returncode}: {last}" + (f" (wrote {left})" if left else ""))
        for n in left:
            os.remove(os.path.join(outdir, n))
    print(f"{len(eps) - bad} of {len(eps)} entry points stop on {case}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
