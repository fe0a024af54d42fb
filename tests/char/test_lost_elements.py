#!/usr/bin/env python3
"""An R+C netlist that lost a whole class of elements: every bench that reads one names the class
first, by name, and stops before simulating anything.

usage: test_lost_elements.py CASE RUN_DIR [CORNER]

The netlists are `make`'s (build/extract/<cell>.rc.spice, the kit's in build/extract/kit/), copied
into RUN_DIR/nets with one class of elements lost (tests/rc_damage.py: every C card removed, every
R card removed).  Each case runs one bench on them and passes only when the bench exits non-zero
with the class lost named in its first line of output (the extraction's file, the cell, the class
and what the extraction lost), its output file (a sentinel) untouched and no deck written in its
run folder (it stopped before simulating).
  characterize_names_rc_netlist_without_capacitors_first CORNER
      characterize.py at CORNER, every cell of flow/char/cells.tsv without its capacitors: the
      first cell is named
  characterize_names_rc_netlist_without_resistors_first CORNER
      every logic cell without its resistors (the tap has none to lose): the first logic cell
  characterize_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors CORNER
      the last logic cell without its capacitors, every other cell's netlist whole: that cell is
      named, and no other
  fo4_names_rc_netlist_without_capacitors_first
      fo4.py, the last logic cell without its capacitors, the others whole
  cycle_names_rc_netlist_without_capacitors_first
      cycle.py, each dual-rail cell of flow/char/cycle.tsv without its capacitors, the kit's whole
  cycle_names_kit_rc_netlist_without_capacitors_first
      cycle.py, the last kit cell of flow/char/cycle.tsv without its capacitors, ours whole
  independent_bench_names_rc_netlist_without_capacitors_first CORNER
      tests/char/independent.py measure on the committed Liberty of CORNER, the last logic cell
      without its capacitors
  fo4_independent_names_rc_netlist_without_capacitors_first
      tests/char/fo4_independent.py measure, the last logic cell without its capacitors (--net)
  cycle_independent_names_rc_netlist_without_capacitors_first
      tests/char/cycle_independent.py measure, our dual-rail cell without its capacitors
Prints PASS/FAIL; exit 0 on PASS, 1 on FAIL, 2 on bad usage.
"""
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, REPO)
sys.path.insert(0, os.path.join(REPO, "tests"))
from scripts.upduo import products  # noqa: E402
import rc_damage  # noqa: E402

PY = sys.executable
CHAR = os.path.join(REPO, "flow", "char")
LOST = {"no_capacitors": "without any capacitor (no C card): the extraction lost its parasitic capacitance; "
                         "re-extract (flow/signoff/extract.sh)",
        "no_resistors": "without any resistor (no R card): the extraction lost its parasitic resistance; "
                        "re-extract (flow/signoff/extract.sh)"}


class Fail(Exception):
    pass


def need(cond, msg):
    if not cond:
        raise Fail(msg)


def table(path):
    return [ln.split() for ln in open(path) if ln.split() and not ln.lstrip().startswith("#")]


def cells():
    """(every cell, the logic cells) of flow/char/cells.tsv, in order."""
    rows = table(os.path.join(CHAR, "cells.tsv"))
    return [r[0] for r in rows], [r[0] for r in rows if r[1] == "logic"]


def whole(cell):
    p = products.kit_rc_netlist(cell) if cell.startswith("sky130_") else products.rc_netlist(cell)
    need(os.path.isfile(p), f"no {os.path.relpath(p, REPO)} (`make` extracts it)")
    return p


def damaged(run, cell, kind):
    """A copy of `make`'s R+C netlist of CELL in RUN/nets with KIND (tests/rc_damage.py)."""
    out = os.path.join(run, "nets", f"{cell}.rc.spice")
    n = rc_damage.copy(whole(cell), out, kind)
    print(f"{out}: {kind} ({n} card(s) of {os.path.relpath(whole(cell), REPO)})")
    return out


def expect_named_first(cmd, code, stream, cell, path, kind, out, run, others=()):
    """Run CMD: exit CODE, its first line on STREAM names the class lost (LOST[kind]) of CELL's
    netlist PATH, no line names another cell of OTHERS, OUT (a sentinel) untouched, no deck in RUN."""
    with open(out, "w") as f:
        f.write("sentinel\n")
    r = subprocess.run(cmd, cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = r.stderr if stream == "stderr" else r.stdout
    print(f"$ {' '.join(cmd)}\nexit {r.returncode}\n{r.stdout}{r.stderr}")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    need(r.returncode == code, f"exit {r.returncode}, want {code}")
    need(lines, f"nothing on {stream}")
    first = lines[0]
    need(f" of {cell} {LOST[kind]}" in first and os.path.basename(path) in first
         and os.path.basename(os.path.dirname(path)) in first,
         f"the first line does not name the class lost of {path} ({cell}: '{LOST[kind]}'): '{first}'")
    named = [c for c in others if re.search(rf"\b{re.escape(c)}\b", r.stdout + r.stderr)]
    need(not named, f"the bench also names {named}, whose netlists are whole")
    need(open(out).read() == "sentinel\n", f"{out} was written")
    decks = [os.path.join(d, f) for d, _, fs in os.walk(run) for f in fs if f.endswith(".sp")]
    need(not decks, f"decks written, the bench simulated: {decks[:3]}")
    print(f"first line: {first}")


def characterize(run, corner, damage, kind):
    """characterize.py CORNER with the cells of DAMAGE lost KIND, the others whole."""
    every, _ = cells()
    nets = {c: damaged(run, c, kind) if c in damage else whole(c) for c in every}
    first = next(c for c in every if c in damage)
    cmd = [PY, os.path.join(CHAR, "characterize.py"), corner, os.path.join(run, "out.lib")]
    cmd += [f"{c}={p}" for c, p in nets.items()] + ["--run", os.path.join(run, "char"), "--jobs", "1"]
    expect_named_first(cmd, 2, "stderr", first, nets[first], kind, os.path.join(run, "out.lib"),
                       os.path.join(run, "char"), [c for c in every if c not in damage])


def characterize_names_rc_netlist_without_capacitors_first(run, corner):
    characterize(run, corner, cells()[0], "no_capacitors")


def characterize_names_rc_netlist_without_resistors_first(run, corner):
    characterize(run, corner, cells()[1], "no_resistors")


def characterize_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors(run, corner):
    logic = cells()[1]
    need(len(cells()[0]) >= 2, "one cell only: no other cell to stay whole")
    characterize(run, corner, logic[-1:], "no_capacitors")


def fo4_names_rc_netlist_without_capacitors_first(run, _corner):
    logic = cells()[1]
    bad = logic[-1]
    nets = {c: damaged(run, c, "no_capacitors") if c == bad else whole(c) for c in logic}
    out = os.path.join(run, "fo4.tsv")
    cmd = [PY, os.path.join(CHAR, "fo4.py"), out] + [f"{c}={p}" for c, p in nets.items()]
    cmd += ["--run", os.path.join(run, "fo4")]
    expect_named_first(cmd, 2, "stderr", bad, nets[bad], "no_capacitors", out, os.path.join(run, "fo4"),
                       [c for c in logic if c != bad])


def cycle_rows():
    rows = table(os.path.join(CHAR, "cycle.tsv"))
    ours = list(dict.fromkeys(r[0] for r in rows))
    refs = list(dict.fromkeys(r[2] for r in rows))
    need(ours and refs, "flow/char/cycle.tsv has no row")
    return ours, refs


def cycle(run, bad):
    ours, refs = cycle_rows()
    kit_lef = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lef",
                           "sky130_fd_sc_hd.lef")
    nets = {c: damaged(run, c, "no_capacitors") if c == bad else whole(c) for c in ours + refs}
    out = os.path.join(run, "cycle.tsv")
    cmd = [PY, os.path.join(CHAR, "cycle.py"), out] + [f"{c}={p}" for c, p in nets.items()]
    cmd += [x for r in refs for x in ("--area", f"{r}={kit_lef}")] + ["--run", os.path.join(run, "cycle")]
    expect_named_first(cmd, 2, "stderr", bad, nets[bad], "no_capacitors", out, os.path.join(run, "cycle"),
                       [c for c in ours + refs if c != bad])


def cycle_names_rc_netlist_without_capacitors_first(run, _corner):
    cycle(run, cycle_rows()[0][0])


def cycle_names_kit_rc_netlist_without_capacitors_first(run, _corner):
    cycle(run, cycle_rows()[1][-1])


def independent_bench_names_rc_netlist_without_capacitors_first(run, corner):
    every, logic = cells()
    bad = logic[-1]
    nets = {c: damaged(run, c, "no_capacitors") if c == bad else whole(c) for c in every}
    out = os.path.join(run, "figures.json")
    cmd = [PY, os.path.join(HERE, "independent.py"), "measure", products.liberty(corner, products.COMMITTED), out,
           "--corner", corner] + [f"{c}={p}" for c, p in nets.items()] + ["--run", os.path.join(run, "indep")]
    expect_named_first(cmd, 1, "stdout", bad, nets[bad], "no_capacitors", out, os.path.join(run, "indep"),
                       [c for c in every if c != bad])


def fo4_independent_names_rc_netlist_without_capacitors_first(run, _corner):
    logic = cells()[1]
    bad = logic[-1]
    path = damaged(run, bad, "no_capacitors")
    out = os.path.join(run, "fo4_figures.json")
    cmd = [PY, os.path.join(HERE, "fo4_independent.py"), "measure", out, "--net", f"{bad}={path}",
           "--run", os.path.join(run, "fo4_indep")]
    expect_named_first(cmd, 2, "stderr", bad, path, "no_capacitors", out, os.path.join(run, "fo4_indep"),
                       [c for c in logic if c != bad])


def cycle_independent_names_rc_netlist_without_capacitors_first(run, _corner):
    ours, _ = cycle_rows()
    bad = ours[0]
    path = damaged(run, bad, "no_capacitors")
    out = os.path.join(run, "cycle_figures.json")
    cmd = [PY, os.path.join(HERE, "cycle_independent.py"), "measure", out, "--nets", os.path.dirname(path),
           "--run", os.path.join(run, "cycle_indep")]
    expect_named_first(cmd, 2, "stderr", bad, path, "no_capacitors", out, os.path.join(run, "cycle_indep"))


CORNERED = {f.__name__: f for f in (characterize_names_rc_netlist_without_capacitors_first,
                                    characterize_names_rc_netlist_without_resistors_first,
                                    characterize_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors,
                                    independent_bench_names_rc_netlist_without_capacitors_first)}
PLAIN = {f.__name__: f for f in (fo4_names_rc_netlist_without_capacitors_first,
                                 cycle_names_rc_netlist_without_capacitors_first,
                                 cycle_names_kit_rc_netlist_without_capacitors_first,
                                 fo4_independent_names_rc_netlist_without_capacitors_first,
                                 cycle_independent_names_rc_netlist_without_capacitors_first)}


def main(argv):
    if len(argv) < 3 or argv[1] not in {**CORNERED, **PLAIN} or len(argv) != (4 if argv[1] in CORNERED else 3):
        sys.stderr.write(__doc__)
        return 2
    case, run = argv[1], os.path.abspath(argv[2])
    corner = argv[3] if case in CORNERED else None
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        {**CORNERED, **PLAIN}[case](run, corner)
    except (Fail, ValueError, OSError) as e:
        print(f"FAIL {case}{' ' + corner if corner else ''}: {e}")
        return 1
    print(f"PASS {case}{' ' + corner if corner else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
