"""The pin-capacitance gate (flow/signoff/pincap.py, spec/pincap.spec): cells, damaged copies,
the gate's limits, bad input.

Usage: test_pincap.py check CELL RUN_DIR          the report `make` wrote of pincap.py CELL at tt
                                                  (build/signoff/CELL/pincap_tt_025C_1v80.rpt),
                                                  held to spec/pincap.spec and spec/unmet.tsv
       test_pincap.py CASE CELL RUN_DIR [--base GDS] [--cdl CDL] [--pin PIN]
                                                  a damaged-copy case on CELL (STUB_CASES)
       test_pincap.py case_cell CELL RUN_DIR --bin CASE_CELLS
                                                  the case cell CELL generated into RUN_DIR
       test_pincap.py CASE - RUN_DIR [--bin CASE_CELLS]
                                                  a case that needs no layout (UNIT_CASES), or one
                                                  over every logic cell's R+C netlist (LOST_CASES)
RUN_DIR is emptied first.  Prints PASS/FAIL and the reports.

check: every input pin of the cell within [ratio_min, ratio_max] passes; a pin above ratio_max
passes only while spec/unmet.tsv (scripts/upduo/unmet.py) lists it -- figure
"pincap_ratio CELL PIN tt_025C_1v80", limit "<= ratio_max", where the make report
build/signoff/CELL/pincap_tt_025C_1v80.rpt -- and the measured ratio equals the recorded one
within UNMET_TOL (worse: FAIL "worse than recorded"; better: FAIL "improved: update
spec/unmet.tsv"); such pins print "unmet (spec/unmet.tsv): ..." lines.  A pin that meets the
limits while the list still has its row fails (stale row); a pin below ratio_min never passes.
pincap.py's own report still says FAIL for a listed pin (the gate is not loosened; asserted).

Case cells (tests/cases/signoff/pincap_cells.cdl, drawn by tests/signoff/case_cells.cpp):
case_cell writes CELL and row_CELL into RUN_DIR and asserts the row Magic-DRC clean and the
cell's pin ratios below both stub windows (the base the stub cases need; no library cell is).

A lost element class (LOST_CASES, over every logic cell of spec/cells.tsv): `make`'s R+C netlist of
each cell copied into RUN_DIR with every C card removed, every R card removed, or every C card
zero-valued (tests/rc_damage.py); pincap.py must fail (exit 1) with the class lost as its first
finding (report, stderr, and the check above: no stale row or lost gate said of such a report);
and with only the last logic cell's capacitors removed, only that cell fails.

Damaged copies: gate_contact_removed_fails_pincap (the floor: the first input pin, or --pin, no
longer reaches its gates: damage.py pin_contact);
pin_stub_*: in a copy of build/gds/row_CELL.gds (--base: another row GDS, e.g. a case cell's; --cdl:
the schematic holding CELL), the
li1 of one input pin (the first of the schematic's *.PININFO, or --pin) gets a stub straight out
of the pin along its own track (tests/signoff/damage.py pin_stub; found from the layers).  Its
length comes from a linear fit: the ratio C_extracted / C_schematic is measured (pincap.py) with
two stubs, a third and two thirds of the room the track leaves, and the length that puts the
ratio at the middle of the window is solved for:
  just past   (ratio_max, ratio_max + WINDOW]   the gate must FAIL on that pin
  just inside [ratio_max - WINDOW, ratio_max)   the gate must PASS
The case also asserts that the ratio measured on the final copy lies in its window, and that the
copy is legal (Magic drc(full) of the row: total 0).  pincap.py reads the lone cell from the row
copy (the row only serves the DRC check).
"""
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
PY = sys.executable
SO = os.path.join(REPO, "flow", "signoff")
GDS = os.path.join(REPO, "build", "gds")
sys.path.insert(0, SO)
sys.path.insert(0, HERE)
sys.path.insert(0, REPO)

import pincap  # noqa: E402
from scripts.upduo import cdl as cdlmod, cells as cellsmod, gate, products, unmet  # noqa: E402
sys.path.insert(0, os.path.join(REPO, "tests"))
import rc_damage  # noqa: E402  (damaged copies of an extracted netlist)

CORNER = "tt_025C_1v80"
WINDOW = 0.05       # width of the "just" windows in ratio (issue 6: (1.25, 1.30] and [1.20, 1.25))
J = 1e-3            # "just" for the gate's unit cases: a thousandth of the limit
ISSUE = {"ratio_max": 1.25, "ratio_min": 0.99}   # issue 6 and the brief, held against the spec
UNMET_TOL = 0.002   # a listed pin's ratio must equal spec/unmet.tsv's within this (absolute;
                    # below the smallest recorded ratio, 1.3985: tests/floors.py unmet)
STEP = 1e-4         # the report's resolution (ratios with 4 decimals): "just" for the tolerance cases
LIB_CDL = os.path.join(REPO, "views", "cdl", "upduo.cdl")
CASE_CDL = os.path.join(REPO, "tests", "cases", "signoff", "pincap_cells.cdl")


from test_signoff import need, read, sh  # noqa: E402  (the sign-off harness's helpers)


def run_pincap(cell, run, tag, gds, cdl=LIB_CDL, rc_netlist=None):
    rpt = os.path.join(run, f"pincap_{tag}.rpt")
    rc, out = sh([PY, os.path.join(SO, "pincap.py"), cell, CORNER, "--gds", gds, "--cdl", cdl, "--report", rpt,
                  "--run", os.path.join(run, f"pincap_{tag}")] + (["--rc", rc_netlist] if rc_netlist else []))
    return rc, out, rpt


def pin_ratio(text, pin):
    m = re.search(rf"^pin {re.escape(pin)}: .* ratio ([0-9.]+): (ok|FAIL)", text, re.M)
    need(m, f"the report has no ratio for pin {pin}:\n{text}")
    return float(m.group(1)), m.group(2) == "ok"


def pin_results(text):
    """{pin: (ratio, verdict)} of a pincap.py report; verdict ok | above | below | fail."""
    out = {}
    for m in re.finditer(r"^pin (\S+): .* ratio (\S+): (ok|FAIL) \((.*)\)$", text, re.M):
        why = m.group(4)
        v = "ok" if m.group(3) == "ok" else "above" if why.startswith("above ratio_max") else \
            "below" if why.startswith("below ratio_min") else "fail"
        out[m.group(1)] = (float(m.group(2)), v)
    return out


# ----------------------------------------------------------------------------- a cell passes
def judge(cell, pin, ratio, verdict, limits, rows, corner=CORNER):
    """(passes, line) of one pin of a pincap.py report held to spec/unmet.tsv (rows: unmet.read)."""
    fig = unmet.pincap_figure(cell, pin, corner)
    row = rows.get(fig)
    at = f"spec/unmet.tsv line {row.line}" if row else ""
    if verdict == "ok":
        if row:
            return False, (f"FAIL {fig}: ratio {ratio:.4f} meets the limits, but {at} still lists it "
                           f"(measured {row.measured_text}): stale row, remove it")
        return True, f"ok {fig}: ratio {ratio:.4f} within [{limits['ratio_min']:g}, {limits['ratio_max']:g}]"
    if verdict != "above":
        return False, (f"FAIL {fig}: ratio {ratio:.4f} {'below ratio_min' if verdict == 'below' else 'failed'}: "
                       f"never passes{f' ({at} lists it: a lost gate is not an unmet figure)' if row else ''}")
    if row is None:
        return False, (f"FAIL {fig}: ratio {ratio:.4f} above ratio_max {limits['ratio_max']:g} and not in "
                       f"spec/unmet.tsv (add: {unmet.pincap_row(cell, pin, corner, ratio, limits['ratio_max'])!r})")
    want_limit, want_where = unmet.pincap_limit(limits["ratio_max"]), unmet.pincap_where(cell, corner)
    if row.limit != want_limit:
        return False, f"FAIL {fig}: {at} has limit '{row.limit}', spec/pincap.spec says '{want_limit}'"
    if row.where != want_where:
        return False, f"FAIL {fig}: {at} has where '{row.where}', the gate's report is '{want_where}'"
    c = unmet.compare(row, ratio, UNMET_TOL)
    if c == "worse":
        return False, (f"FAIL {fig}: ratio {ratio:.4f} worse than recorded {row.measured_text} "
                       f"(by more than {UNMET_TOL:g}; {at})")
    if c == "better":
        return False, (f"FAIL {fig}: ratio {ratio:.4f} improved: update spec/unmet.tsv ({at} records "
                       f"{row.measured_text}; by more than {UNMET_TOL:g})")
    return True, (f"unmet (spec/unmet.tsv): {fig}: ratio {ratio:.4f}, recorded {row.measured_text} "
                  f"(within {UNMET_TOL:g}), limit {row.limit}; the gate's report says FAIL ({row.where})")


def judge_report(cell, text, limits, rows, cdl=LIB_CDL, corner=CORNER):
    """The findings of a pincap.py report of CELL held to its limits and to spec/unmet.tsv (rows:
    unmet.read()), printed in order; returns the failing ones.  The gate's own problem lines come
    first (e.g. an extraction that lost its capacitors: scripts/upduo/spice.py), and a report
    with a problem has no pin to judge: no pin is held to spec/unmet.tsv then (a figure of a
    broken run is neither a stale row nor a lost gate)."""
    _, inputs, _, _ = pincap.schematic_of(cell, cdl)
    lines = text.rstrip().splitlines()
    last = lines[-1] if lines else ""
    bad = []

    def fail(line):
        print(line)
        bad.append(line)

    problems = [l[len("problem: "):] for l in lines if l.startswith("problem: ")]
    if problems:
        for p in problems:
            fail(f"FAIL {cell}: {p}")
        if last != "result: FAIL":
            fail(f"FAIL {cell}: the report names a problem, yet '{last}'")
        return bad
    got = pin_results(text)
    if sorted(got) != sorted(inputs):
        fail(f"FAIL {cell}: report pins {sorted(got)}, inputs {sorted(inputs)}")
        return bad
    # the gate itself is not loosened: any pin outside the limits fails its report
    if all(v == "ok" for _, v in got.values()):
        if last != "result: PASS":
            fail(f"FAIL {cell}: every pin ok, yet '{last}'")
    elif last != "result: FAIL":
        fail(f"FAIL {cell}: a pin outside the limits, yet '{last}'")
    for pin in inputs:
        ok, line = judge(cell, pin, *got[pin], limits, rows, corner)
        if ok:
            print(line)
        else:
            fail(line)
    # rows of this cell at this corner for pins it does not have
    prefix = unmet.pincap_figure(cell, "", corner).split(" ")[:2]
    for fig, row in rows.items():
        f = fig.split(" ")
        if f[:2] == prefix and f[3:] == [corner] and f[2] not in inputs:
            fail(f"FAIL {fig}: spec/unmet.tsv line {row.line} names pin {f[2]}, not an input of {cell}")
    return bad


def check(cell, run, _opts):
    """The pin-capacitance report `make` wrote for CELL (build/signoff/CELL/pincap_<corner>.rpt),
    each pin held to its limits or to its spec/unmet.tsv row (judge_report)."""
    rpt = os.path.join(REPO, "build", "signoff", cell, f"pincap_{CORNER}.rpt")
    need(os.path.isfile(rpt), f"no {os.path.relpath(rpt, REPO)} (`make` writes it)")
    text = read(rpt)
    print(text)
    bad = judge_report(cell, text, pincap.read_limits(), unmet.read())
    need(not bad, f"{len(bad)} finding(s) of {cell} fail: " + "; ".join(bad))


# ----------------------------------------------------------------------------- damaged copies
def stub_copy(cell, base, run, pin, length):
    out = os.path.join(run, f"row_{cell}_stub_{length:.3f}.gds")
    rc, o = sh([PY, os.path.join(HERE, "damage.py"), "pin_stub", base, f"row_{cell}", out, cell, pin, f"{length:.3f}"])
    need(rc == 0, f"damage.py pin_stub: {o}")
    print(o.strip())
    return out


def base_and_pin(cell, opts):
    """The row GDS a damaged copy starts from (--base, else build/gds/row_CELL.gds) and the input
    pin it damages (--pin, else the schematic's first input)."""
    base = opts.get("base") or os.path.join(GDS, f"row_{cell}.gds")
    need(os.path.isfile(base), f"no {base} (run make cells)")
    cdl = opts.get("cdl") or LIB_CDL
    _, inputs, _, _ = pincap.schematic_of(cell, cdl)
    pin = opts.get("pin") or inputs[0]
    need(pin in inputs, f"{pin} is not an input of {cell}")
    return base, pin


def stub_case(cell, run, opts, past):
    import damage
    limits = pincap.read_limits()
    hi = limits["ratio_max"]
    lo_w, hi_w = (hi, hi + WINDOW) if past else (hi - WINDOW, hi)
    target = (lo_w + hi_w) / 2
    base, pin = base_and_pin(cell, opts)
    cdl = opts.get("cdl") or LIB_CDL
    d = damage.Damage(base, f"row_{cell}", cell)
    way, room = d.pin_stub_best(pin)
    grid = d.rules["grid"]
    snap = lambda v: round(round(v / grid) * grid, 6)    # noqa: E731
    lens = [snap(room / 3), snap(2 * room / 3)]
    need(room >= 4 * grid and lens[0] > 0 and lens[1] > lens[0],
         f"pin {pin} of {cell}: {room:.3f} um of room along its track ({way}): too little for a stub")
    pts = []
    for n, L in enumerate(lens):
        rc, out, rpt = run_pincap(cell, run, f"fit{n}", stub_copy(cell, base, run, pin, L), cdl)
        r, _ = pin_ratio(read(rpt), pin)
        pts.append((L, r))
        print(f"fit point {n}: stub {L:.3f} um {way}: ratio {r:.4f}")
    (l1, r1), (l2, r2) = pts
    need(r2 > r1, f"the ratio does not grow with the stub ({pts}): the stub is not on the pin")
    slope = (r2 - r1) / (l2 - l1)
    want = snap(l1 + (target - r1) / slope)
    print(f"fit: ratio = {r1:.4f} + {slope:.4f} / um x (L - {l1:.3f}); ratio {target:.3f} at L = {want:.3f} um")
    need(want > 0, f"pin {pin} of {cell}: no stub reaches ratio {target:.3f} (the fit puts it at "
                   f"{want:.3f} um: the pin's ratio without a stub, about {r1 - slope * l1:.3f}, is past it)")
    need(want <= room, f"pin {pin} of {cell}: ratio {target:.3f} needs a {want:.3f} um stub, the track "
                       f"leaves {room:.3f} um ({way})")
    gds = stub_copy(cell, base, run, pin, want)
    drc = os.path.join(run, "drc_magic.rpt")
    rc, out = sh([os.path.join(SO, "drc_magic.sh"), gds, f"row_{cell}", drc, os.path.join(run, "drc_magic")])
    need(rc == 0 and read(drc).rstrip().endswith("total: 0"), f"the stub copy is not DRC clean:\n{out}\n{read(drc)}")
    rc, out, rpt = run_pincap(cell, run, "final", gds, cdl)
    text = read(rpt)
    print(text)
    r, ok = pin_ratio(text, pin)
    inside = (lo_w < r <= hi_w) if past else (lo_w <= r < hi_w)
    need(inside, f"the measured ratio {r:.4f} is not in its window "
                 f"{'(' if past else '['}{lo_w:.2f}, {hi_w:.2f}{']' if past else ')'}: the case is not 'just'")
    last = text.rstrip().splitlines()[-1]
    if past:
        need(rc == 1 and last == "result: FAIL" and not ok and "above ratio_max" in text,
             f"the gate did not fail pin {pin} at ratio {r:.4f} (rc {rc}): {out}")
    else:
        need(rc == 0 and last == "result: PASS" and ok, f"the gate did not pass ratio {r:.4f} (rc {rc}): {out}")
    print(f"stub {want:.3f} um: ratio {r:.4f} in its window; gate {'FAIL' if past else 'PASS'} as wanted")


def gate_contact_removed_fails_pincap(cell, run, opts):
    """The floor: the poly contacts of one input pin's gates removed (damage.py pin_contact, in the
    cell's own definition; the first input of the schematic, or --pin): the pin no longer reaches
    its gates, its extracted capacitance falls below the schematic's devices, and the gate must fail
    that pin below ratio_min."""
    base, pin = base_and_pin(cell, opts)
    cdl = opts.get("cdl") or LIB_CDL
    out = os.path.join(run, f"row_{cell}_contact.gds")
    rc, o = sh([PY, os.path.join(HERE, "damage.py"), "pin_contact", base, f"row_{cell}", out, cell, pin])
    need(rc == 0, f"damage.py pin_contact: {o}")
    print(o.strip())
    rc, o, rpt = run_pincap(cell, run, "contact", out, cdl)
    text = read(rpt)
    print(text)
    need(rc == 1 and text.rstrip().splitlines()[-1] == "result: FAIL", f"the gate passed a lost gate contact (rc {rc}): {o}")
    got = pin_results(text)
    need(got.get(pin, (0, ""))[1] == "below", f"pin {pin} did not fail below ratio_min: {got.get(pin)}")


def pin_stub_just_past_limit_fails_pincap(cell, run, opts):
    stub_case(cell, run, opts, past=True)


def pin_stub_just_inside_limit_passes_pincap(cell, run, opts):
    stub_case(cell, run, opts, past=False)


# ----------------------------------------------------------------------------- a lost element class
# The issue's case: an extraction that produced no parasitic capacitance gave pin ratios at the
# devices' own capacitance, and the check said "stale row, remove it" for four pins and "lost
# gate" for the fifth.  The gate now judges the netlist first (scripts/upduo/spice.py).
LOST = {"no_capacitors": "without any capacitor (no C card): the extraction lost its parasitic capacitance; "
                         "re-extract (flow/signoff/extract.sh)",
        "no_resistors": "without any resistor (no R card): the extraction lost its parasitic resistance; "
                        "re-extract (flow/signoff/extract.sh)",
        "zero_capacitors": re.compile(r"without any capacitor \(its \d+ C card\(s\) all zero-valued\): "
                                      r"the extraction lost its parasitic capacitance; re-extract")}


def logic_cells():
    cells = [c["name"] for c in cellsmod.read() if c["kind"] == "logic"]
    need(cells, "spec/cells.tsv lists no logic cell")
    return cells


def names(want, line):
    return bool(want.search(line)) if hasattr(want, "search") else want in line


def pincap_on_damaged_copy(cell, run, kind):
    """pincap.py CELL on a copy of `make`'s R+C netlist of CELL with one class of elements lost
    (tests/rc_damage.py KIND, written in RUN): (exit, output, report text)."""
    src = products.rc_netlist(cell)
    need(os.path.isfile(src), f"no {os.path.relpath(src, REPO)} (`make` extracts it)")
    dmg = os.path.join(run, f"{cell}.{kind}.rc.spice")
    n = rc_damage.copy(src, dmg, kind)
    print(f"{os.path.relpath(dmg, REPO) if dmg.startswith(REPO) else dmg}: {kind} ({n} card(s))")
    rc, out, rpt = run_pincap(cell, run, f"{cell}_{kind}", os.path.join(GDS, f"{cell}.gds"), rc_netlist=dmg)
    text = read(rpt)
    print(text)
    return rc, out, text


def expect_lost_class_first(cell, kind, rc, out, text):
    """The gate fails (exit 1, report "result: FAIL") and its first finding -- the report's first
    line after the header, the first line on stderr, the check's first failing line -- names the
    class lost and the extraction; no stale-row or lost-gate finding at all."""
    want = LOST[kind]
    body = [l for l in text.rstrip().splitlines() if not l.startswith("#")]
    need(rc == 1 and body[-1:] == ["result: FAIL"], f"{cell} {kind}: pincap.py exit {rc}, '{body[-1:]}': {out}")
    need(body and body[0].startswith("problem: ") and names(want, body[0]) and f" of {cell} " in body[0],
         f"{cell} {kind}: the report's first finding does not name the class lost: '{body[:1]}'")
    first = out.strip().splitlines()[:1]
    need(first and names(want, first[0]), f"{cell} {kind}: the gate's first output line is '{first}'")
    print(f"check of the report (spec/unmet.tsv rows of {cell} as committed):")
    bad = judge_report(cell, text, pincap.read_limits(), unmet.read())
    need(bad and names(want, bad[0]), f"{cell} {kind}: the check's first finding is {bad[:1]}")
    mislead = [b for b in bad if "stale row" in b or "lost gate" in b or "never passes" in b]
    need(not mislead, f"{cell} {kind}: the check still says {mislead}")
    print(f"{cell} {kind}: FAIL, first finding: {bad[0]}")


def lost_class_case(kind):
    def case(_cell, run, _opts):
        for cell in logic_cells():
            expect_lost_class_first(cell, kind, *pincap_on_damaged_copy(cell, run, kind))
    case.__name__ = {"no_capacitors": "pincap_names_rc_netlist_without_capacitors_first",
                     "no_resistors": "pincap_names_rc_netlist_without_resistors_first",
                     "zero_capacitors": "pincap_names_rc_netlist_with_zero_valued_capacitors_first"}[kind]
    case.__doc__ = (f"Every logic cell's R+C netlist copied with {kind.replace('_', ' ')} (tests/rc_damage.py): "
                    f"pincap.py fails naming the class lost first, and the check says nothing of stale rows or "
                    f"lost gates.")
    return case


def pincap_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors(_cell, run, _opts):
    """The last logic cell's R+C netlist without its capacitors, the others' as `make` extracted
    them: only that cell fails (naming the class lost first); every other cell's report passes
    the check as the committed spec/unmet.tsv has it."""
    cells = logic_cells()
    need(len(cells) >= 2, f"one logic cell only ({cells}): no other cell to stay whole")
    damaged = cells[-1]
    for cell in cells:
        if cell == damaged:
            expect_lost_class_first(cell, "no_capacitors", *pincap_on_damaged_copy(cell, run, "no_capacitors"))
            continue
        rc, out, rpt = run_pincap(cell, run, f"{cell}_whole", os.path.join(GDS, f"{cell}.gds"),
                                  rc_netlist=products.rc_netlist(cell))
        text = read(rpt)
        print(text)
        need(rc in (0, 1) and "problem: " not in text, f"{cell} (whole netlist): pincap.py exit {rc}: {out}")
        bad = judge_report(cell, text, pincap.read_limits(), unmet.read())
        need(not bad, f"{cell} (whole netlist) fails the check: {bad}")
        print(f"{cell} (whole netlist): passes the check")


# ----------------------------------------------------------------------------- the gate itself
def expect_gate(ratio, want):
    limits = pincap.read_limits()
    c_s = 1.9478     # fF, any positive reference
    c_e = c_s * ratio
    _, ok, why = pincap.verdict(c_s, c_e, limits)
    same = gate.ratio_within(c_e, c_s, limits["ratio_min"], limits["ratio_max"])
    need(ok == want and same == want, f"ratio {ratio!r}: gate says {ok} ({why}), want {want}")
    print(f"ratio {ratio:.6f}: {'pass' if ok else 'fail'} ({why})")


def pincap_ratio_just_past_max_fails(_cell, _run, _opts):
    expect_gate(pincap.read_limits()["ratio_max"] * (1 + J), False)


def pincap_ratio_just_inside_max_passes(_cell, _run, _opts):
    expect_gate(pincap.read_limits()["ratio_max"] * (1 - J), True)


def pincap_ratio_just_below_min_fails(_cell, _run, _opts):
    expect_gate(pincap.read_limits()["ratio_min"] * (1 - J), False)


def pincap_ratio_just_above_min_passes(_cell, _run, _opts):
    expect_gate(pincap.read_limits()["ratio_min"] * (1 + J), True)


def pincap_ratio_at_limits_passes(_cell, _run, _opts):
    lim = pincap.read_limits()
    expect_gate(lim["ratio_max"], True)
    expect_gate(lim["ratio_min"], True)


def pincap_no_schematic_capacitance_fails(_cell, _run, _opts):
    lim = pincap.read_limits()
    for c_s in (0.0, -1.0):
        _, ok, why = pincap.verdict(c_s, 1.0, lim)
        need(not ok and not gate.ratio_within(1.0, c_s, lim["ratio_min"], lim["ratio_max"]),
             f"C_schematic {c_s}: passed ({why})")
    print("a schematic capacitance of 0 or below never passes")


def pincap_spec_holds_issue_limits(_cell, run, _opts):
    """spec/pincap.spec states issue 6's limits; a spec without either key, with another key or
    with ratio_min above ratio_max is refused."""
    lim = pincap.read_limits()
    need(lim == ISSUE, f"spec/pincap.spec says {lim}, issue 6 asks {ISSUE}")
    for name, body, msg in (("missing", "ratio_max 1.25\n", "want exactly the keys"),
                            ("extra", "ratio_max 1.25\nratio_min 0.99\nslack 2\n", "want exactly the keys"),
                            ("crossed", "ratio_max 0.9\nratio_min 0.99\n", "ratio_min <= ratio_max")):
        p = os.path.join(run, f"{name}.spec")
        with open(p, "w") as f:
            f.write(body)
        try:
            pincap.read_limits(p)
        except ValueError as e:
            need(msg in str(e), f"{name}: {e}")
            continue
        raise AssertionError(f"{name} spec was accepted")
    print(f"spec/pincap.spec: {lim}; malformed specs refused")


def pincap_bad_input_is_named(_cell, run, _opts):
    """Bad input: exit 2, one line naming it, no report and no run folder."""
    inv = os.path.join(GDS, "upd_inv_1.gds")
    tap = os.path.join(GDS, "upd_tap_1.gds")
    need(os.path.isfile(inv) and os.path.isfile(tap), "no build/gds/upd_inv_1.gds / upd_tap_1.gds (run make cells)")
    cases = [(["upd_nosuch", CORNER, "--gds", inv], {}, "unknown cell 'upd_nosuch'"),
             (["upd_tap_1", CORNER, "--gds", tap], {}, "has no input pin"),
             (["upd_inv_1", CORNER, "--gds", os.path.join(run, "none.gds")], {}, "no GDS"),
             (["upd_inv_1", CORNER, "--gds", tap], {}, "no cell 'upd_inv_1'"),
             (["upd_inv_1", "tt_25C_1v8", "--gds", inv], {}, "malformed corner name 'tt_25C_1v8'"),
             (["upd_inv_1", CORNER, "--gds", inv], {"PDK": "nokit"}, "nokit")]
    for n, (args, env, msg) in enumerate(cases):
        rpt, rd = os.path.join(run, f"r{n}.rpt"), os.path.join(run, f"run{n}")
        rc, out = sh([PY, os.path.join(SO, "pincap.py")] + args + ["--report", rpt, "--run", rd], env=env)
        need(rc == 2 and msg in out and not os.path.exists(rpt) and not os.path.exists(rd),
             f"pincap.py {' '.join(args)} {env}: rc {rc}, wrote {os.path.exists(rpt) or os.path.exists(rd)}: {out}")
        print(f"{' '.join(args[:2])} {env or ''}: exit 2: {out.strip()}")


# ----------------------------------------------------------------------------- the case cell
def case_cell(cell, run, opts):
    """The case cell CELL of tests/cases/signoff/pincap_cells.cdl written into RUN_DIR by
    case_cells (--bin); its row Magic-DRC clean and LVS clean (its fingers come from nf=); every input pin within the limits and below both
    stub windows (ratio_max - WINDOW), so a stub has a window to reach on either side."""
    binp = opts.get("bin")
    need(binp and os.access(binp, os.X_OK), f"no case_cells program '{binp}' (cmake --build build/cmake)")
    rc, out = sh([binp, "--case-cdl", CASE_CDL, "--lib-cdl", LIB_CDL, "--cell", cell, "--out", run])
    need(rc == 0, f"case_cells {cell}: rc {rc}: {out}")
    row = os.path.join(run, f"row_{cell}.gds")
    for f in (f"{cell}.gds", f"{cell}.mag", f"row_{cell}.gds", f"row_{cell}.place", "cells.cdl"):
        need(os.path.isfile(os.path.join(run, f)), f"case_cells wrote no {f}")
    drc = os.path.join(run, "check", "drc_magic.rpt")
    os.makedirs(os.path.dirname(drc))
    rc, out = sh([os.path.join(SO, "drc_magic.sh"), row, f"row_{cell}", drc, os.path.join(run, "check", "drc_magic")])
    print(read(drc))
    need(read(drc).rstrip().endswith("total: 0"), f"row_{cell} is not Magic-DRC clean: {out}")
    # LVS: the fingers (nf= in the case schematic) extract as nf devices of W / nf and match
    sch = os.path.join(run, "check", "schematic.spice")
    rc, out = sh([PY, os.path.join(SO, "place.py"), "spice", os.path.join(run, f"row_{cell}.place"),
                  os.path.join(run, "cells.cdl"), sch])
    need(rc == 0, f"place.py spice: {out}")
    lvs = os.path.join(run, "check", "lvs.rpt")
    rc, out = sh([os.path.join(SO, "lvs.sh"), row, f"row_{cell}", sch, lvs, os.path.join(run, "check", "lvs")])
    print(read(lvs))
    need(rc == 0 and read(lvs).rstrip().endswith("result: PASS"), f"row_{cell} fails LVS: {out}")
    lim = pincap.read_limits()
    rc, out, rpt = run_pincap(cell, os.path.join(run, "check"), "base", os.path.join(run, f"{cell}.gds"), CASE_CDL)
    text = read(rpt)
    print(text)
    got = pin_results(text)
    need(got and rc == 0 and text.rstrip().endswith("result: PASS"), f"pincap.py {cell}: rc {rc}: {out}")
    for pin, (r, _) in got.items():
        need(r < lim["ratio_max"] - WINDOW, f"pin {pin}: ratio {r:.4f} is not below the inside window "
                                             f"[{lim['ratio_max'] - WINDOW:.2f}, {lim['ratio_max']:.2f})")
        print(f"pin {pin}: ratio {r:.4f} below both windows")


def case_cells_bad_input_is_named(_cell, run, opts):
    """case_cells: bad input stops with exit 2 and one line naming it, writing nothing."""
    binp = opts.get("bin")
    need(binp and os.access(binp, os.X_OK), f"no case_cells program '{binp}'")
    with open(LIB_CDL) as f:
        lib = f.read()
    with open(CASE_CDL) as f:
        case = f.read()
    files = {"lib_with_case.cdl": lib + case,
             "no_cell.cdl": "* nothing\n",
             "too_wide.cdl": case.replace("w=1.80 l=0.40 nf=2\nXMP0", "w=2.40 l=0.40 nf=2\nXMP0", 1)}
    need(files["too_wide.cdl"] != case, "the case file changed: too_wide.cdl is not made")
    for name, text in files.items():
        with open(os.path.join(run, name), "w") as f:
            f.write(text)
    r = lambda n: os.path.join(run, n)   # noqa: E731
    cases = [(["--case-cdl", CASE_CDL, "--cell", "tst_pincap_inv"], {"PDK": "nokit"}, "unknown kit 'nokit'"),
             (["--case-cdl", CASE_CDL, "--cell", "tst_nosuch"], {}, "unknown case cell 'tst_nosuch'"),
             (["--case-cdl", CASE_CDL, "--cell", "upd_inv_1"], {}, "unknown case cell 'upd_inv_1'"),
             (["--case-cdl", r("none.cdl"), "--cell", "tst_pincap_inv"], {}, "cannot read"),
             (["--case-cdl", r("no_cell.cdl"), "--cell", "tst_pincap_inv"], {}, "no .SUBCKT tst_pincap_inv"),
             (["--case-cdl", CASE_CDL, "--lib-cdl", r("lib_with_case.cdl"), "--cell", "tst_pincap_inv"], {},
              "case cell 'tst_pincap_inv' is defined in the library's schematic"),
             (["--case-cdl", r("too_wide.cdl"), "--cell", "tst_pincap_inv"], {}, "does not fit the n row"),
             (["--case-cdl", CASE_CDL, "--cell", "tst_pincap_inv", "--bogus", "1"], {}, "bad argument '--bogus'")]
    for n, (args, env, msg) in enumerate(cases):
        out_dir = r(f"out{n}")
        rc, out = sh([binp] + args + ["--out", out_dir], env=env)
        left = [p for p in (out_dir, out_dir + ".tmp") if os.path.exists(p)]
        need(rc == 2 and msg in out and len(out.strip().splitlines()) == 1 and not left,
             f"case_cells {' '.join(args)} {env}: rc {rc}, left {left}: {out}")
        print(f"{' '.join(args)} {env or ''}: exit 2: {out.strip()}")


# ----------------------------------------------------------------------------- spec/unmet.tsv
REC = 1.3985        # a recorded ratio above ratio_max (upd_inv_1 A when this was written)


def unmet_file(run, lines, name="unmet.tsv"):
    p = os.path.join(run, name)
    with open(p, "w") as f:
        f.write("\t".join(unmet.HEADER) + "\n" + "".join(line + "\n" for line in lines))
    return p


def expect_judge(run, ratio, verdict, want, msg, lines=None):
    lim = pincap.read_limits()
    if lines is None:
        lines = [unmet.pincap_row("upd_x", "A", CORNER, REC, lim["ratio_max"])]
    ok, line = judge("upd_x", "A", round(ratio, 4), verdict, lim, unmet.read(unmet_file(run, lines)))
    print(line)
    need(ok == want and msg in line, f"ratio {ratio:.4f} ({verdict}): '{line}': want {'pass' if want else 'FAIL'} with '{msg}'")


def unmet_ratio_worse_just_past_tolerance_fails(_cell, run, _opts):
    expect_judge(run, REC + UNMET_TOL + STEP, "above", False, "worse than recorded")


def unmet_ratio_worse_just_inside_tolerance_passes(_cell, run, _opts):
    expect_judge(run, REC + UNMET_TOL - STEP, "above", True, "unmet (spec/unmet.tsv): pincap_ratio upd_x A")


def unmet_ratio_better_just_past_tolerance_fails(_cell, run, _opts):
    expect_judge(run, REC - UNMET_TOL - STEP, "above", False, "improved: update spec/unmet.tsv")


def unmet_ratio_better_just_inside_tolerance_passes(_cell, run, _opts):
    expect_judge(run, REC - UNMET_TOL + STEP, "above", True, "unmet (spec/unmet.tsv): pincap_ratio upd_x A")


def unmet_ratio_at_tolerance_passes(_cell, run, _opts):
    expect_judge(run, REC + UNMET_TOL, "above", True, "unmet (spec/unmet.tsv)")
    expect_judge(run, REC - UNMET_TOL, "above", True, "unmet (spec/unmet.tsv)")


def unmet_row_of_pin_within_limits_fails(_cell, run, _opts):
    """A pin just inside ratio_max whose row is still listed: stale row."""
    hi = pincap.read_limits()["ratio_max"]
    rows = [unmet.pincap_row("upd_x", "A", CORNER, hi * (1 + J), hi)]
    expect_judge(run, hi * (1 - J), "ok", False, "stale row", rows)
    expect_judge(run, hi * (1 - J), "ok", True, "ok pincap_ratio upd_x A", [])


def unmet_pin_just_past_limit_without_row_fails(_cell, run, _opts):
    hi = pincap.read_limits()["ratio_max"]
    expect_judge(run, hi * (1 + J), "above", False, "not in spec/unmet.tsv", [])


def unmet_pin_just_past_limit_with_row_passes(_cell, run, _opts):
    hi = pincap.read_limits()["ratio_max"]
    expect_judge(run, hi * (1 + J), "above", True, "unmet (spec/unmet.tsv)",
                 [unmet.pincap_row("upd_x", "A", CORNER, hi * (1 + J), hi)])


def unmet_row_never_passes_pin_below_min(_cell, run, _opts):
    """A pin below ratio_min fails whatever the list says (a lost gate is never an unmet figure)."""
    lo = pincap.read_limits()["ratio_min"]
    r = round(lo * (1 - J), 4)
    row = "\t".join((unmet.pincap_figure("upd_x", "A", CORNER), f">= {lo:g}", f"{r:.4f}",
                     unmet.pincap_where("upd_x", CORNER)))
    expect_judge(run, r, "below", False, "never passes", [row])
    expect_judge(run, r, "below", False, "never passes", [])


def unmet_row_of_other_limit_or_report_fails(_cell, run, _opts):
    hi = pincap.read_limits()["ratio_max"]
    good = unmet.pincap_row("upd_x", "A", CORNER, REC, hi).split("\t")
    expect_judge(run, REC, "above", False, "spec/pincap.spec says '<= 1.25'",
                 ["\t".join([good[0], f"<= {hi + 0.05:g}", good[2], good[3]])])
    expect_judge(run, REC, "above", False, "the gate's report is",
                 ["\t".join(good[:3] + ["build/signoff/upd_x/pincap_ss_100C_1v60.rpt"])])


def unmet_malformed_file_is_named(_cell, run, _opts):
    """The reader stops with ValueError naming file:line for each kind of malformed file."""
    head = "\t".join(unmet.HEADER)
    ok = unmet.pincap_row("upd_x", "A", CORNER, REC, 1.25)
    bad = [("header", "figure limit measured where\n" + ok + "\n", 1, "header"),
           ("empty", "", 1, "empty file"),
           ("fields", head + "\n" + ok + "\textra\n", 2, "5 tab-separated fields"),
           ("blank", head + "\n" + ok + "\n\n" + ok.replace(" A ", " B ") + "\n", 3, "1 tab-separated fields"),
           ("comment", head + "\n# a note\n", 2, "1 tab-separated fields"),
           ("limit", head + "\n" + ok.replace("<= 1.25", "=< 1.25") + "\n", 2, "is not '<op> <number>"),
           ("measured", head + "\n" + ok.replace("1.3985", "1.39x") + "\n", 2, "is not a plain decimal number"),
           ("unit", head + "\n" + ok.replace("1.3985", "1.3985 ps") + "\n", 2, "not in the limit's unit"),
           ("met", head + "\n" + ok.replace("1.3985", "1.2400") + "\n", 2, "meets its limit"),
           ("where", head + "\n" + ok.replace("build/signoff", "/abs/build/signoff") + "\n", 2, "repository path"),
           ("figure", head + "\n" + ok.replace("pincap_ratio upd_x", "pincap_ratio  upd_x") + "\n", 2, "single-space"),
           ("twice", head + "\n" + ok + "\n" + ok + "\n", 3, "listed twice (first on line 2)"),
           ("crlf", head + "\n" + ok + "\r\n", 2, "carriage return")]
    for name, text, line, msg in bad:
        p = os.path.join(run, f"{name}.tsv")
        with open(p, "w", newline="") as f:
            f.write(text)
        try:
            unmet.read(p)
        except ValueError as e:
            need(f"{p}:{line}:" in str(e) and msg in str(e), f"{name}: '{e}', want '{p}:{line}:' and '{msg}'")
            print(f"{name}: {e}")
            continue
        raise AssertionError(f"{name}: the malformed file was read")
    print(f"a well-formed file: {unmet.read(unmet_file(run, [ok]))}")


def unmet_pincap_rows_name_logic_cell_inputs(_cell, _run, _opts):
    """Every pincap_ratio row of spec/unmet.tsv names a logic cell of spec/cells.tsv, one of its
    input pins and the corner the gate runs at, with the gate's limit and report."""
    lim = pincap.read_limits()
    logic = [c["name"] for c in cellsmod.read() if c["kind"] == "logic"]
    n = 0
    for fig, row in unmet.read().items():
        f = fig.split(" ")
        if f[0] != "pincap_ratio":
            continue
        n += 1
        need(len(f) == 4, f"spec/unmet.tsv line {row.line}: '{fig}' is not 'pincap_ratio CELL PIN CORNER'")
        _, cell, pin, corner = f
        need(cell in logic, f"spec/unmet.tsv line {row.line}: {cell} is not a logic cell of spec/cells.tsv")
        inputs = [p for p, k in cdlmod.cell(cell, LIB_CDL)["info"].items() if k == "I"]
        need(pin in inputs, f"spec/unmet.tsv line {row.line}: {pin} is not an input of {cell} ({' '.join(inputs)})")
        need(corner == CORNER, f"spec/unmet.tsv line {row.line}: corner {corner}; the gate runs at {CORNER}")
        need(row.limit == unmet.pincap_limit(lim["ratio_max"]) and row.where == unmet.pincap_where(cell, corner),
             f"spec/unmet.tsv line {row.line}: limit '{row.limit}' / where '{row.where}' are not the gate's")
        print(f"line {row.line}: {row.text()}")
    print(f"{n} pincap_ratio row(s), each a logic cell's input")


STUB_CASES = {f.__name__: f for f in (pin_stub_just_past_limit_fails_pincap, pin_stub_just_inside_limit_passes_pincap,
                                       gate_contact_removed_fails_pincap)}
LOST_CASES = {f.__name__: f for f in [lost_class_case(k) for k in LOST]
              + [pincap_fails_only_the_cell_whose_rc_netlist_lost_its_capacitors]}
UNIT_CASES = {f.__name__: f for f in (
    pincap_ratio_just_past_max_fails, pincap_ratio_just_inside_max_passes, pincap_ratio_just_below_min_fails,
    pincap_ratio_just_above_min_passes, pincap_ratio_at_limits_passes, pincap_no_schematic_capacitance_fails,
    pincap_spec_holds_issue_limits, pincap_bad_input_is_named, case_cells_bad_input_is_named,
    unmet_ratio_worse_just_past_tolerance_fails, unmet_ratio_worse_just_inside_tolerance_passes,
    unmet_ratio_better_just_past_tolerance_fails, unmet_ratio_better_just_inside_tolerance_passes,
    unmet_ratio_at_tolerance_passes, unmet_row_of_pin_within_limits_fails, unmet_pin_just_past_limit_without_row_fails,
    unmet_pin_just_past_limit_with_row_passes, unmet_row_never_passes_pin_below_min,
    unmet_row_of_other_limit_or_report_fails, unmet_malformed_file_is_named, unmet_pincap_rows_name_logic_cell_inputs)}


def main(argv):
    args, opts = [], {}
    it = iter(argv[1:])
    for a in it:
        if a in ("--base", "--pin", "--cdl", "--bin"):
            opts[a[2:]] = next(it, None)
        else:
            args.append(a)
    cases = dict(STUB_CASES, **UNIT_CASES, **LOST_CASES, check=check, case_cell=case_cell)
    if len(args) != 3 or args[0] not in cases or None in opts.values():
        sys.stderr.write(__doc__)
        return 2
    case, cell, run = args
    for k in ("base", "cdl", "bin"):
        if k in opts:
            opts[k] = os.path.abspath(opts[k])
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        cases[case](cell, run, opts)
    except AssertionError as e:
        print(f"FAIL {case} {cell}: {e}")
        return 1
    print(f"PASS {case} {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
