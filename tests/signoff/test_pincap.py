"""The pin-capacitance gate (flow/signoff/pincap.py, spec/pincap.spec): cells, damaged copies,
the gate's limits, bad input.

Usage: test_pincap.py check CELL RUN_DIR          pincap.py CELL at tt on build/gds/CELL.gds passes
       test_pincap.py CASE CELL RUN_DIR [--base GDS] [--pin PIN]
                                                  a damaged-copy case on CELL (STUB_CASES)
       test_pincap.py CASE - RUN_DIR              a case that needs no layout (UNIT_CASES)
RUN_DIR is emptied first.  Prints PASS/FAIL and the reports.

Damaged copies: gate_contact_removed_fails_pincap (the floor: a gate the pin no longer reaches);
pin_stub_*: in a copy of build/gds/row_CELL.gds (--base: another row GDS), the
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
import subprocess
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
from scripts.upduo import gate  # noqa: E402

CORNER = "tt_025C_1v80"
WINDOW = 0.05       # width of the "just" windows in ratio (issue 6: (1.25, 1.30] and [1.20, 1.25))
J = 1e-3            # "just" for the gate's unit cases: a thousandth of the limit
ISSUE = {"ratio_max": 1.25, "ratio_min": 0.99}   # issue 6 and the brief, held against the spec


def sh(cmd, env=None):
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(cmd, cwd=REPO, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout


def need(cond, msg):
    if not cond:
        raise AssertionError(msg)


def read(path):
    need(os.path.isfile(path), f"no report {path}")
    with open(path) as f:
        return f.read()


def run_pincap(cell, run, tag, gds):
    rpt = os.path.join(run, f"pincap_{tag}.rpt")
    rc, out = sh([PY, os.path.join(SO, "pincap.py"), cell, CORNER, "--gds", gds, "--report", rpt,
                  "--run", os.path.join(run, f"pincap_{tag}")])
    return rc, out, rpt


def pin_ratio(text, pin):
    m = re.search(rf"^pin {re.escape(pin)}: .* ratio ([0-9.]+): (ok|FAIL)", text, re.M)
    need(m, f"the report has no ratio for pin {pin}:\n{text}")
    return float(m.group(1)), m.group(2) == "ok"


# ----------------------------------------------------------------------------- a cell passes
def check(cell, run, _opts):
    gds = os.path.join(GDS, f"{cell}.gds")
    need(os.path.isfile(gds), f"no {os.path.relpath(gds, REPO)} (run make cells)")
    rc, out, rpt = run_pincap(cell, run, "check", gds)
    text = read(rpt)
    print(text)
    need(rc == 0 and text.rstrip().splitlines()[-1] == "result: PASS", f"pincap.py {cell}: rc {rc}: {out}")


# ----------------------------------------------------------------------------- damaged copies
def stub_copy(cell, base, run, pin, length):
    out = os.path.join(run, f"row_{cell}_stub_{length:.3f}.gds")
    rc, o = sh([PY, os.path.join(HERE, "damage.py"), "pin_stub", base, f"row_{cell}", out, cell, pin, f"{length:.3f}"])
    need(rc == 0, f"damage.py pin_stub: {o}")
    print(o.strip())
    return out


def stub_case(cell, run, opts, past):
    import damage
    limits = pincap.read_limits()
    hi = limits["ratio_max"]
    lo_w, hi_w = (hi, hi + WINDOW) if past else (hi - WINDOW, hi)
    target = (lo_w + hi_w) / 2
    base = opts.get("base") or os.path.join(GDS, f"row_{cell}.gds")
    need(os.path.isfile(base), f"no {base} (run make cells)")
    _, inputs, _, _ = pincap.schematic_of(cell, os.path.join(REPO, "views", "cdl", "upduo.cdl"))
    pin = opts.get("pin") or inputs[0]
    need(pin in inputs, f"{pin} is not an input of {cell}")
    d = damage.Damage(base, f"row_{cell}", cell)
    way, room = d.pin_stub_best(pin)
    grid = d.rules["grid"]
    snap = lambda v: round(round(v / grid) * grid, 6)    # noqa: E731
    lens = [snap(room / 3), snap(2 * room / 3)]
    need(room >= 4 * grid and lens[0] > 0 and lens[1] > lens[0],
         f"pin {pin} of {cell}: {room:.3f} um of room along its track ({way}): too little for a stub")
    pts = []
    for n, L in enumerate(lens):
        rc, out, rpt = run_pincap(cell, run, f"fit{n}", stub_copy(cell, base, run, pin, L))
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
    rc, out, rpt = run_pincap(cell, run, "final", gds)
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
    """The floor: the only licon of a gate poly removed (damage.py contact, in the cell's own
    definition): the pin no longer reaches that gate, its extracted capacitance falls below the
    schematic's devices, and the gate must fail that pin below ratio_min."""
    base = opts.get("base") or os.path.join(GDS, f"row_{cell}.gds")
    need(os.path.isfile(base), f"no {base} (run make cells)")
    out = os.path.join(run, f"row_{cell}_contact.gds")
    rc, o = sh([PY, os.path.join(HERE, "damage.py"), "contact", base, f"row_{cell}", out, cell])
    need(rc == 0, f"damage.py contact: {o}")
    print(o.strip())
    rc, o, rpt = run_pincap(cell, run, "contact", out)
    text = read(rpt)
    print(text)
    need(rc == 1 and text.rstrip().splitlines()[-1] == "result: FAIL", f"the gate passed a lost gate contact (rc {rc}): {o}")
    need(re.search(r"^pin \S+: .*: FAIL \(below ratio_min", text, re.M), "no pin failed below ratio_min")


def pin_stub_just_past_limit_fails_pincap(cell, run, opts):
    stub_case(cell, run, opts, past=True)


def pin_stub_just_inside_limit_passes_pincap(cell, run, opts):
    stub_case(cell, run, opts, past=False)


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


STUB_CASES = {f.__name__: f for f in (pin_stub_just_past_limit_fails_pincap, pin_stub_just_inside_limit_passes_pincap,
                                       gate_contact_removed_fails_pincap)}
UNIT_CASES = {f.__name__: f for f in (
    pincap_ratio_just_past_max_fails, pincap_ratio_just_inside_max_passes, pincap_ratio_just_below_min_fails,
    pincap_ratio_just_above_min_passes, pincap_ratio_at_limits_passes, pincap_no_schematic_capacitance_fails,
    pincap_spec_holds_issue_limits, pincap_bad_input_is_named)}


def main(argv):
    args, opts = [], {}
    it = iter(argv[1:])
    for a in it:
        if a in ("--base", "--pin"):
            opts[a[2:]] = next(it, None)
        else:
            args.append(a)
    cases = dict(STUB_CASES, **UNIT_CASES, check=check)
    if len(args) != 3 or args[0] not in cases or None in opts.values():
        sys.stderr.write(__doc__)
        return 2
    case, cell, run = args
    if "base" in opts:
        opts["base"] = os.path.abspath(opts["base"])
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
