#!/usr/bin/env python3
"""`make bench`'s last step, scripts/upduo/bench.py LOG STAGE ...: it prints the log's lines sorted
and passes only when every stage wrote a line and every line reads.  Cases (each a log written
here, the stages of the Makefile's BENCH_STAGES):

  every stage present, lines out of order       passes, prints them sorted (stage, cell, corner)
  one stage missing (a script that records nothing)   fails, naming the stage
  an empty log (no stage recorded)              fails, naming every stage
  a line that is not a bench line               fails, naming file:line
  no log at all                                 fails
  bench.line with white space in a field        refused (ValueError)

usage: test_bench.py RUN_DIR          prints one line per case; exit 0 when all behave
"""
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))
from scripts.upduo import bench  # noqa: E402

STAGES = ["char", "indep", "fo4", "fo4_indep", "cycle", "cycle_indep"]
LINES = [bench.line("cycle", "upd_wddl_and2_1+sky130_fd_sc_hd__and2_1", "tt_025C_1v80", 12.5, 8),
         bench.line("char", "upd_wddl_and2_1", "tt_025C_1v80", 40.07, 196),
         bench.line("indep", "upd_inv_1", "ss_100C_1v60", 3.2, 6),
         bench.line("char", "upd_inv_1", "tt_025C_1v80", 5.92, 49),
         bench.line("fo4", "upd_inv_1+upd_wddl_and2_1", "tt_025C_1v80", 20.0, 6),
         bench.line("fo4_indep", "upd_inv_1+upd_wddl_and2_1", "tt_025C_1v80", 21.0, 6),
         bench.line("cycle_indep", "upd_wddl_and2_1", "tt_025C_1v80", 11.0, 16)]


def run(log):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = bench.main([log] + STAGES)
    return rc, out.getvalue()


def write(run_dir, name, lines):
    path = os.path.join(run_dir, name)
    with open(path, "w") as f:
        f.write("".join(x + "\n" for x in lines))
    return path


def main():
    run_dir = sys.argv[1]
    os.makedirs(run_dir, exist_ok=True)
    res = []

    rc, out = run(write(run_dir, "all.log", LINES))
    printed = [x for x in out.splitlines() if x.startswith("bench ")]
    want = sorted(LINES, key=lambda x: x.split()[1:4])
    res.append((rc == 0 and printed == want, f"every stage, out of order: rc {rc}, printed sorted "
                                             f"{printed == want}"))

    rc, out = run(write(run_dir, "no_fo4.log", [x for x in LINES if x.split()[1] != "fo4"]))
    res.append((rc == 1 and "stage fo4 wrote no line" in out and "fo4_indep wrote" not in out,
                f"stage fo4 missing: rc {rc}, named {'stage fo4 wrote no line' in out}"))

    rc, out = run(write(run_dir, "empty.log", []))
    res.append((rc == 1 and all(f"stage {s} wrote no line" in out for s in STAGES),
                f"empty log: rc {rc}, every stage named "
                f"{all(f'stage {s} wrote no line' in out for s in STAGES)}"))

    bad = write(run_dir, "bad.log", LINES + ["bench char upd_inv_1 tt_025C_1v80 cpu_s=fast points=49"])
    rc, out = run(bad)
    res.append((rc == 1 and f"{bad}:{len(LINES) + 1}" in out, f"unreadable line: rc {rc}, "
                                                             f"named {bad}:{len(LINES) + 1} "
                                                             f"{f'{bad}:{len(LINES) + 1}' in out}"))

    rc, out = run(os.path.join(run_dir, "never_written.log"))
    res.append((rc == 1, f"no log: rc {rc}"))

    try:
        bench.line("char", "upd inv_1", "tt_025C_1v80", 1.0, 1)
        res.append((False, "white space in the cell field: accepted"))
    except ValueError:
        res.append((True, "white space in the cell field: refused"))

    for ok, text in res:
        print(("ok   " if ok else "FAIL ") + text)
    bad_n = sum(1 for ok, _ in res if not ok)
    print(f"{len(res) - bad_n} passed, {bad_n} failed")
    return 1 if bad_n else 0


if __name__ == "__main__":
    sys.exit(main())
