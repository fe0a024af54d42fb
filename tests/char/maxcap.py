#!/usr/bin/env python3
"""Each output pin's max_capacitance against the pin's own transition tables: an STA run within
the stated limits (input transition <= max_transition, load <= max_capacitance) must not see an
output transition past the stated max_transition, and the limit must not be stated lower than
where the tables reach it.

For every output pin of every cell of each Liberty file given: T = the largest output transition
the pin's tables give at load = max_capacitance, over every arc of the pin, both edges
(rise_transition, fall_transition) and every input transition from the smallest index_1 up to
the related input pin's max_transition (bilinear interpolation as STA tools read an NLDM table,
sta_check.interp; the largest value lies on an index_1 row or at max_transition itself).
  - max_capacitance below the largest index_2: max_transition - TOL <= T <= max_transition
    (limits.reaches, TOL = limits.MAXCAP_TIME; a limit stated lower than the crossing misstates
    it too);
  - max_capacitance = the largest index_2 (max_transition not reached in the characterized
    range): T <= max_transition;
  - a max_capacitance past the largest index_2 (outside the characterized range), below the
    smallest, missing, or not a number, fails.

usage:
  maxcap.py check LIB [LIB ...]       every output pin of every cell of every file
  maxcap.py damaged KIND LIB RUN_DIR  a damaged copy of LIB (RUN_DIR/maxcap_KIND.lib, one pin
                                      edited, the rest as LIB) must fail on that pin alone, and
                                      LIB itself must pass (control).  KIND:
      contradicts_max_transition  the first pin whose max_capacitance lies below the largest
                                  index_2 put back to the largest index_2 (at ss_100C_1v60:
                                  0.14 pF, where the tables give 1.82 to 1.84 ns against
                                  max_transition 1.5 ns)
      half_the_limit              the first output pin's max_capacitance halved (too
                                  conservative: it misstates the limit)
      missing                     the first output pin's max_capacitance line removed
      past_table_range            the first output pin's max_capacitance at twice the largest
                                  index_2
      garbled                     the first output pin's max_capacitance not a number
  maxcap.py gate LIB RUN_DIR          every output pin in turn (the rest as LIB): just past and
                                      just inside each side of its band
Prints one line per pin or case; exit 0 when all pass (check) or behave (damaged, gate).
"""
import os
import re
import sys

import damage
import libparse as lp
import limits
from sta_check import interp

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

KINDS = ("contradicts_max_transition", "half_the_limit", "missing", "past_table_range", "garbled")
REL = 1e-9            # float noise of numbers read from decimal text (far below any case)
EPS = 1e-3            # gate cases sit this fraction of TOL past / inside a limit


def output_pins(lib):
    for cell in lib.find("cell"):
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") == "output":
                yield cell, pin


def slowest(cell, pin, load):
    """(T, where): the largest output transition the pin's tables give at LOAD, over every arc,
    both edges and every input transition up to the related input pin's max_transition."""
    best = None
    for tg in pin.find("timing"):
        rel = tg.attrs["related_pin"]
        top_in = cell.one("pin", rel).num("max_transition")
        for kind in ("rise_transition", "fall_transition"):
            tab = lp.table(tg.one(kind))
            slews = [s for s in tab[0] if s <= top_in * (1 + REL)] + [top_in]
            for s in slews:
                t = interp(tab, s, load)
                if best is None or t > best[0]:
                    best = (t, f"{rel}>{pin.name()} {kind} at input transition {s:.7g} ns")
    return best


def load_range(pin):
    lo, hi = None, None
    for tg in pin.find("timing"):
        for kind in ("rise_transition", "fall_transition"):
            i2 = lp.table(tg.one(kind))[1]
            lo = i2[0] if lo is None else min(lo, i2[0])
            hi = i2[-1] if hi is None else max(hi, i2[-1])
    return lo, hi


def pin_check(cell, pin):
    """(ok, message) for one output pin."""
    where = f"{cell.name()} {pin.name()}"
    if not pin.find("timing"):
        return False, f"{where}: output pin without a timing arc (max_capacitance unchecked)"
    for name in ("max_capacitance", "max_transition"):
        try:
            pin.num(name)
        except ValueError as e:
            return False, f"{where} {name}: {e}"
    mt, mc = pin.num("max_transition"), pin.num("max_capacitance")
    lo, hi = load_range(pin)
    if mc > hi * (1 + REL):
        return False, (f"{where} max_capacitance {mc:.7g} pF lies past the largest index_2 "
                       f"{hi:.7g} pF (outside the characterized range)")
    if mc < lo * (1 - REL):
        return False, (f"{where} max_capacitance {mc:.7g} pF lies below the smallest index_2 "
                       f"{lo:.7g} pF")
    t, what = slowest(cell, pin, mc)
    tol = limits.MAXCAP_TIME
    if mc >= hi * (1 - REL):
        ok = t <= mt * (1 + REL)
        return ok, (f"{where} max_capacitance {mc:.7g} pF (largest index_2): slowest output "
                    f"transition {t:.7g} ns ({what}) {'<=' if ok else '>'} max_transition "
                    f"{mt:.7g} ns")
    ok = limits.reaches(t, mt, f"{where} max_capacitance {mc:.7g} pF ({what})")
    return ok, (f"{where} max_capacitance {mc:.7g} pF: slowest output transition {t:.7g} ns "
                f"({what}), {(t - mt) * 1e3:+.4f} ps from max_transition {mt:.7g} ns "
                f"(want -{tol * 1e3:g} .. 0 ps)")


def check_file(path):
    """[(ok, message)] for every output pin of the file; a file without one fails."""
    try:
        lib = lp.parse(path)
    except (OSError, ValueError) as e:
        return [(False, f"{path}: cannot read: {e}")]
    res = []
    for c, p in output_pins(lib):
        try:
            res.append(pin_check(c, p))
        except (ValueError, KeyError, IndexError) as e:
            res.append((False, f"{c.name()} {p.name()} max_capacitance: cannot be checked "
                               f"({type(e).__name__}: {e})"))
    if not res:
        res.append((False, f"{path}: no output pin to check"))
    return [(ok, f"{os.path.basename(path)}: {m}") for ok, m in res]


# ------------------------------------------------------------------ damaged copies

def pin_span(text, cell, pin):
    """(start, end) of pin PIN's group inside cell CELL's group in the Liberty text."""
    m = damage.first(text, rf'\bcell \("{re.escape(cell)}"\) \{{')
    c0, c1 = damage.group_span(text, m.start())
    p = damage.first(text[c0:c1], rf'\bpin \("{re.escape(pin)}"\) \{{')
    p0, p1 = damage.group_span(text[c0:c1], p.start())
    return c0 + p0, c0 + p1


def set_max_cap(text, cell, pin, value):
    """The pin's max_capacitance line set to VALUE (text), or removed when VALUE is None."""
    a, b = pin_span(text, cell, pin)
    grp = text[a:b]
    m = damage.first(grp, r"\n[ \t]*max_capacitance : ([^;]*);")
    grp = (grp[:m.start()] + grp[m.end():] if value is None
           else grp[:m.start(1)] + value + grp[m.end(1):])
    return text[:a] + grp + text[b:]


def damaged_copy(kind, text):
    """(text, cell, pin) of the damaged copy."""
    lib = lp.parse_text(text)
    pins = list(output_pins(lib))
    if not pins:
        raise ValueError("no output pin to damage")
    if kind == "contradicts_max_transition":
        below = [(c, p) for c, p in pins if p.num("max_capacitance") < load_range(p)[1] * (1 - REL)]
        if not below:
            raise ValueError("no pin whose max_capacitance lies below the largest index_2 "
                             "(the corner's tables never reach max_transition)")
        c, p = below[0]
        return set_max_cap(text, c.name(), p.name(), f"{load_range(p)[1]:.7g}"), c, p
    c, p = pins[0]
    if kind == "half_the_limit":
        value = f"{p.num('max_capacitance') / 2:.7g}"
    elif kind == "missing":
        value = None
    elif kind == "past_table_range":
        value = f"{2 * load_range(p)[1]:.7g}"
    elif kind == "garbled":
        value = "0.1x4"
    else:
        raise ValueError(f"unknown damage '{kind}' (one of {', '.join(KINDS)})")
    return set_max_cap(text, c.name(), p.name(), value), c, p


def damaged(kind, src, run):
    os.makedirs(run, exist_ok=True)
    fails = []
    base = check_file(src)
    if not all(ok for ok, _ in base):
        fails.append(f"control: {src} does not pass ({[m for ok, m in base if not ok][:2]})")
    text, c, p = damaged_copy(kind, open(src).read())
    path = os.path.join(run, f"maxcap_{kind}.lib")
    with open(path, "w") as f:
        f.write(text)
    res = check_file(path)
    bad = [m for ok, m in res if not ok]
    target = f"{c.name()} {p.name()}"
    print(f"damage {kind} on {target}: {path}")
    for m in bad:
        print("   FAIL", m)
    print(f"   {len(res) - len(bad)} pin(s) pass, {len(bad)} fail")
    if not bad:
        fails.append(f"the check did not reject '{kind}' on {target}")
    elif len(bad) != 1 or f": {target} max_capacitance" not in bad[0]:
        fails.append(f"the check failed other pins than {target} (or more than once)")
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED", f"damaged copy '{kind}' of {os.path.basename(src)}")
    return 1 if fails else 0


# ------------------------------------------------------------------ gate cases

def load_for(cell, pin, target, lo, hi):
    """The load in [lo, hi] where the pin's slowest tabled transition equals TARGET (bisection;
    the tables rise with load)."""
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if slowest(cell, pin, mid)[0] < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def gate(src, run):
    """Every output pin in turn, the rest as SRC: a pin whose max_capacitance lies below the
    largest index_2 at T = max_transition + d (past), - d (inside), - TOL - d (past),
    - TOL + d (inside), d = EPS x TOL; a pin at the largest index_2 there (inside) and just past
    it (past)."""
    os.makedirs(run, exist_ok=True)
    text = open(src).read()
    lib = lp.parse_text(text)
    base = check_file(src)
    n, bad = 0, []
    if not all(ok for ok, _ in base):
        bad.append("control")
        print("BAD  control: the source does not pass", [m for ok, m in base if not ok][:2])
    tol, d = limits.MAXCAP_TIME, EPS * limits.MAXCAP_TIME
    for c, p in output_pins(lib):
        mt, mc = p.num("max_transition"), p.num("max_capacitance")
        lo, hi = load_range(p)
        if mc < hi * (1 - REL):
            cases = [(f"T = max_transition + {d * 1e3:g} ps (just past)", mt + d, False),
                     (f"T = max_transition - {d * 1e3:g} ps (just inside)", mt - d, True),
                     (f"T = max_transition - {(tol + d) * 1e3:g} ps (just past)", mt - tol - d, False),
                     (f"T = max_transition - {(tol - d) * 1e3:g} ps (just inside)", mt - tol + d, True)]
            cases = [(label, f"{load_for(c, p, t, lo, hi):.15g}", must) for label, t, must in cases]
        else:
            cases = [("at the largest index_2 (just inside)", f"{hi:.15g}", True),
                     ("1e-6 past the largest index_2 (just past)", f"{hi * (1 + 1e-6):.15g}", False)]
        for k, (label, value, must) in enumerate(cases):
            path = os.path.join(run, f"gate_{c.name()}_{p.name()}_{k}.lib")
            with open(path, "w") as f:
                f.write(set_max_cap(text, c.name(), p.name(), value))
            res = check_file(path)
            failed = [m for ok, m in res if not ok]
            others = [m for m in failed if f": {c.name()} {p.name()} " not in m]
            good = (not failed) == must and not others
            n += 1
            print(f"{'ok  ' if good else 'BAD '} {c.name()} {p.name()} max_capacitance {value} pF, "
                  f"{label}: {'passes' if not failed else 'fails'} (must "
                  f"{'pass' if must else 'fail'})")
            for m in failed:
                print("       ", m)
            if not good:
                bad.append(f"{c.name()} {p.name()} {label}")
    print(f"{n} cases, {len(bad)} misbehaved")
    return 1 if bad or n == 0 else 0


def main(argv):
    if len(argv) >= 2 and argv[0] == "check":
        res = []
        for path in argv[1:]:
            res += check_file(path)
        for ok, m in res:
            print(("PASS " if ok else "FAIL ") + m)
        bad = [m for ok, m in res if not ok]
        print(f"{len(res)} pins checked, {len(bad)} failed")
        return 1 if bad or not res else 0
    if len(argv) == 4 and argv[0] == "damaged":
        return damaged(argv[1], argv[2], argv[3])
    if len(argv) == 3 and argv[0] == "gate":
        return gate(argv[1], argv[2])
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    kit.guard("maxcap.py")
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, KeyError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        sys.exit(1)
