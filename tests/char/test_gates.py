#!/usr/bin/env python3
"""Every tolerance gate of the Liberty checks, just past its limit (must fail) and just inside
(must pass), on each side, of each kind (relative-dominated and absolute-floor-dominated):

  A. limits.ok for both gates ('fresh' 1 % / floors, 'indep' 5 % / floors) and every unit;
     limits.equal (relative 1e-9, no floor) and limits.level (5 % of VDD about 0 and 1);
  B. the same cases through the checkers themselves, on the hand-made tests/cases/char/mini.lib:
     compare_libs.compare (fresh: 1 % or 0.5 ps) and independent.check (5 % or 2 ps), moving
     cell_rise at the independent bench's point; and independent.check at an output pin's limits
     (the bench's slowest output transition at max_capacitance against max_transition: each
     side of 5 %, at and past the largest index_2, the issue's 1.82 / 1.5, half, twice).

usage: test_gates.py RUN_DIR          prints one line per case; exit 0 when all behave
"""
import copy
import os
import sys

import compare_libs
import damage
import independent
import libparse as lp
import limits
import maxcap

HERE = os.path.dirname(os.path.abspath(__file__))
MINI = os.path.join(HERE, "..", "cases", "char", "mini.lib")
EPS = 1e-3          # cases sit 0.1 % of the limit past / inside it


def cases(ref, lim):
    """(label, value, must_pass) around ref for a limit lim."""
    return [("just past +", ref + lim * (1 + EPS), False), ("just past -", ref - lim * (1 + EPS), False),
            ("just inside +", ref + lim * (1 - EPS), True), ("just inside -", ref - lim * (1 - EPS), True)]


def refs(gate, unit):
    """A reference where the relative part rules and one where the absolute floor rules."""
    rel, abs_ = limits.GATES[gate][unit]
    return [("relative", 100 * abs_ / rel), ("absolute", 0.1 * abs_ / rel)]


def set_point(text, tname, row, col, value):
    t = damage.first(text, r"\btiming \(\) \{")
    t0, t1 = damage.group_span(text, t.start())
    body = text[t0:t1]
    g = damage.first(body, rf"\b{tname} \(")
    g0, g1 = damage.group_span(body, g.start())
    grp = body[g0:g1]
    v = damage.first(grp, r"values \(")
    rows = list(damage.re.finditer(r'"([^"]*)"', grp[v.end():]))
    nums = [x.strip() for x in rows[row].group(1).split(",")]
    nums[col] = f"{value:.12g}"
    a, b = v.end() + rows[row].start(1), v.end() + rows[row].end(1)
    grp = grp[:a] + ", ".join(nums) + grp[b:]
    return text[:t0] + body[:g0] + grp + body[g1:] + text[t1:]


def mini_figures(lib):
    """Figures equal to the mini library's own entries (the control case passes)."""
    c = lib.one("cell", "mini_inv")
    tg = c.one("pin", "Y").one("timing")
    ip = c.one("pin", "Y").one("internal_power")
    # the bench's figures at each of its grid points (independent.grid_points)
    i1, i2, _ = lp.table(tg.one("cell_rise"))
    grid = {}
    for pi, pj in independent.grid_points(len(i1), len(i2)):
        arc = {"timing_sense": "negative_unate", "in_rise_out": "fall", "in_fall_out": "rise",
               "slew": i1[pi], "load": i2[pj]}
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[t] = lp.table(tg.one(t))[2][pi][pj]
        for t in ("rise_power", "fall_power"):
            arc[t] = lp.table(ip.one(t))[2][pi][pj]
        grid[independent.at_key((pi, pj))] = arc
    a = c.one("pin", "A")
    # at the pin's limits (input transition max_transition, load max_capacitance): the slowest
    # edge (rise) at max_transition, as the mini library states
    y = c.one("pin", "Y")
    lim = {"slew": a.num("max_transition"), "load": y.num("max_capacitance"),
           "rise_transition": y.num("max_transition"), "fall_transition": 0.186}
    return {"corner": "tt_025C_1v80", "section": "tt", "temp": 25, "V": 1.8, "cells": {
        "mini_inv": {"area": 2.3, "leak": {"!A": 0.008, "A": 0.02},
                     "out": {"!A": {"Y": 1.0}, "A": {"Y": 0.0}},
                     "cap": {"A": {"rise": a.num("rise_capacitance"),
                                   "fall": a.num("fall_capacitance"), "slew": 0.1, "load": 0.01}},
                     "grid": {"A>Y": grid}, "lim": {"A>Y": lim}},
        "mini_tap": {"area": 0.46, "leak": {"": 0.0}, "out": {}, "cap": {}, "grid": {},
                     "lim": {}}}}


def main():
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    run = sys.argv[1]
    os.makedirs(run, exist_ok=True)
    bad, n = [], 0

    def expect(label, passed, must):
        nonlocal n
        n += 1
        ok = passed == must
        print(f"{'ok  ' if ok else 'BAD '} {label}: {'passes' if passed else 'fails'}"
              f" (must {'pass' if must else 'fail'})")
        if not ok:
            bad.append(label)

    # A. the gates themselves
    for gate in ("fresh", "indep"):
        for unit in limits.UNITS:
            for kind, ref in refs(gate, unit):
                lim = limits.bound(gate, unit, ref)
                for label, val, must in cases(ref, lim):
                    expect(f"{gate} {unit} {kind} (ref {ref:.4g}, limit {lim:.3g}) {label}",
                           limits.ok(gate, unit, val, ref), must)
    # A2. limits.equal (relative only: no floor, a zero equals only zero) and limits.level
    for ref in (0.0025, 1.5):
        for label, val, must in cases(ref, limits.EQUAL_REL * ref):
            expect(f"equal (ref {ref:g}, limit {limits.EQUAL_REL:g} relative) {label}",
                   limits.equal(val, ref), must)
    expect("equal zero against zero", limits.equal(0.0, 0.0), True)
    expect("equal 1e-12 against zero (no floor)", limits.equal(1e-12, 0.0), False)
    for ref in (0.0, 1.0):
        for label, val, must in cases(ref, limits.LEVEL):
            expect(f"level (function value {ref:g}, limit {limits.LEVEL:g} of VDD) {label}",
                   limits.level(val, ref), must)

    text = open(MINI).read()
    pi, pj = independent.POINT
    # B1. compare_libs: cell_rise[pi][pj] in the committed copy vs a fresh value
    for kind, ref in (("relative 1 %", 0.28), ("absolute 0.5 ps", 0.02)):
        fresh_text = set_point(text, "cell_rise", pi, pj, ref)
        fresh = lp.parse_text(fresh_text)
        lim = limits.bound("fresh", "time", ref)
        assert (kind.startswith("relative")) == (lim > limits.FRESH["time"][1])
        for label, val, must in cases(ref, lim):
            committed = lp.parse_text(set_point(text, "cell_rise", pi, pj, val))
            diffs, _ = compare_libs.compare(committed, fresh)
            expect(f"compare_libs cell_rise {kind} (fresh {ref}, limit {lim:.3g}) {label}",
                   not diffs, must)
    # B2. independent.check: cell_rise[pi][pj] in the Liberty vs the bench's figure
    lib = lp.parse(MINI)
    base = mini_figures(lib)
    ctrl = os.path.join(run, "mini_control.lib")
    with open(ctrl, "w") as f:
        f.write(text)
    res = independent.check(ctrl, base)
    expect("independent control (mini.lib vs its own figures)", all(ok for ok, _ in res), True)
    for kind, ref in (("relative 5 %", 0.28), ("absolute 2 ps", 0.02)):
        fig = copy.deepcopy(base)
        fig["cells"]["mini_inv"]["grid"]["A>Y"][independent.at_key((pi, pj))]["cell_rise"] = ref
        lim = limits.bound("indep", "time", ref)
        assert (kind.startswith("relative")) == (lim > limits.INDEP["time"][1])
        for m, (label, val, must) in enumerate(cases(ref, lim)):
            p = os.path.join(run, f"mini_{kind.split()[0]}_{m}.lib")
            with open(p, "w") as f:
                f.write(set_point(text, "cell_rise", pi, pj, val))
            res = independent.check(p, fig)
            failed = [msg for ok, msg in res if not ok]
            expect(f"independent cell_rise {kind} (bench {ref}, limit {lim:.3g}) {label}",
                   not failed, must)
            if failed and must:
                print("     ", failed[:2])
    # B3. independent.check at the output pin's limits: the bench's slowest output transition
    # at max_capacitance (input transition max_transition) against max_transition (5 % or 2 ps
    # of the bench figure; at 0.3 ns the relative part rules)
    y = lib.one("cell", "mini_inv").one("pin", "Y")
    mt, mc = y.num("max_transition"), y.num("max_capacitance")
    rel = limits.INDEP["time"][0]
    assert limits.bound("indep", "time", mt) > limits.INDEP["time"][1]
    top = max(lp.table(y.one("timing").one("rise_transition"))[1])
    over, under = mt / (1 - rel * (1 + EPS)), mt / (1 + rel * (1 + EPS))
    in_over, in_under = mt / (1 - rel * (1 - EPS)), mt / (1 + rel * (1 - EPS))
    B3 = [  # (label, the Liberty's max_capacitance (None: removed), bench load, rise, must)
        ("at the crossing, bench = max_transition", mc, mc, mt, True),
        ("bench just past + (5 %)", mc, mc, over, False),
        ("bench just inside +", mc, mc, in_over, True),
        ("bench just past -", mc, mc, under, False),
        ("bench just inside -", mc, mc, in_under, True),
        ("bench 1.82 / 1.5 of max_transition (the issue's ss case)", mc, mc, mt * 1.82 / 1.5, False),
        ("bench at half max_transition (max_capacitance too low)", mc, mc, mt / 2, False),
        ("bench at twice max_transition", mc, mc, 2 * mt, False),
        ("bench simulated at another load than the stated one", mc, mc * 1.001, mt, False),
        ("max_capacitance missing", None, mc, mt, False),
        # at the largest index_2 (the tables never reach max_transition): at most it
        ("largest index_2, bench below max_transition", top, top, 0.8 * mt, True),
        ("largest index_2, bench just inside +", top, top, in_over, True),
        ("largest index_2, bench just past +", top, top, over, False),
        ("largest index_2 from the faster edge (rise 0.41 ns there)", top, top, 0.41, False),
        ("past the largest index_2", top * (1 + 1e-6), top * (1 + 1e-6), 0.8 * mt, False)]
    for k, (label, stated, load, rise, must) in enumerate(B3):
        fig = copy.deepcopy(base)
        fig["cells"]["mini_inv"]["lim"]["A>Y"].update(load=load, rise_transition=rise)
        p = os.path.join(run, f"mini_limit_{k}.lib")
        with open(p, "w") as f:
            f.write(maxcap.set_max_cap(text, "mini_inv", "Y",
                                       None if stated is None else f"{stated:.12g}"))
        failed = [msg for ok, msg in independent.check(p, fig) if not ok]
        expect(f"independent max_capacitance {stated} pF, {label} ({rise:.6g} ns)",
               not failed, must)
        if failed and must or not failed and not must or any("max_capacitance" not in m
                                                               for m in failed):
            print("     ", failed[:2])
            if any("max_capacitance" not in m for m in failed):
                bad.append(f"{label}: failed on another entry than max_capacitance")
    print(f"{n} cases, {len(bad)} misbehaved")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
