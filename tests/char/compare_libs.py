#!/usr/bin/env python3
"""Committed Liberty vs a fresh characterization: same structure, same text for every
non-measured item, every measured figure within limits.FRESH (1 % or the unit's floor).

usage: compare_libs.py COMMITTED.lib FRESH.lib
Prints one line per difference (at most 20) and 'N figures compared'; exit 0 = match.
"""
import sys

import libparse as lp
import limits
import os

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SIMPLE_UNIT = {"max_transition": "time", "default_max_transition": "time",
               "capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap",
               "max_capacitance": "cap", "cell_leakage_power": "leakage", "area": "area"}


def unit_of(group, name):
    """Unit of a measured item, or None for settings that must match exactly."""
    if name in SIMPLE_UNIT:
        return SIMPLE_UNIT[name]
    if group.kind == "leakage_power" and name == "value":
        return "leakage"
    if group.kind in TIME_TABLES + POWER_TABLES:
        if name == "index_1":
            return "time"
        if name == "index_2":
            return "cap"
        if name == "values":
            return "time" if group.kind in TIME_TABLES else "energy"
    return None


def _num(s):
    try:
        return float(s)
    except ValueError:
        return None


def compare(ref, new):
    """List of difference messages; counts[0] = number of figures compared."""
    diffs, count = [], [0]

    def figure(where, unit, r, n):
        count[0] += 1
        # the fresh run is the reference; the committed figure is the one under test
        if not limits.ok("fresh", unit, r, n, where):
            diffs.append(f"{where}: committed {r:.7g} vs fresh {n:.7g} "
                         f"(limit {limits.bound('fresh', unit, n):.3g} {unit})")

    def walk(rg, ng, where):
        if set(rg.attrs) != set(ng.attrs):
            diffs.append(f"{where}: attributes differ: {sorted(set(rg.attrs) ^ set(ng.attrs))}")
        for k in sorted(set(rg.attrs) & set(ng.attrs)):
            u = unit_of(rg, k)
            rv, nv = _num(rg.attrs[k]), _num(ng.attrs[k])
            if u and rv is not None and nv is not None:
                figure(f"{where}.{k}", u, rv, nv)
            elif rg.attrs[k] != ng.attrs[k]:
                diffs.append(f"{where}.{k}: '{ng.attrs[k]}' vs committed '{rg.attrs[k]}'")
        if set(rg.complex) != set(ng.complex):
            diffs.append(f"{where}: complex attributes differ: "
                         f"{sorted(set(rg.complex) ^ set(ng.complex))}")
        for k in sorted(set(rg.complex) & set(ng.complex)):
            u = unit_of(rg, k)
            ra, na = rg.complex[k], ng.complex[k]
            if u:
                rn = [x for a in ra for s in a for x in lp.numbers(s)]
                nn = [x for a in na for s in a for x in lp.numbers(s)]
                if len(rn) != len(nn):
                    diffs.append(f"{where}.{k}: {len(nn)} numbers vs committed {len(rn)}")
                    continue
                for m, (r, n) in enumerate(zip(rn, nn)):
                    figure(f"{where}.{k}[{m}]", u, r, n)
            elif ra != na:
                diffs.append(f"{where}.{k}: {na} vs committed {ra}")
        rk = [(g.kind, tuple(g.args)) for g in rg.groups]
        nk = [(g.kind, tuple(g.args)) for g in ng.groups]
        if rk != nk:
            diffs.append(f"{where}: groups differ: fresh {nk} vs committed {rk}")
            return
        for r, n in zip(rg.groups, ng.groups):
            walk(r, n, f"{where}/{r.kind}({','.join(r.args)})")

    walk(ref, new, f"library({ref.name()})")
    return diffs, count[0]


def main():
    if len(sys.argv) != 3:
        sys.stderr.write("usage: compare_libs.py COMMITTED.lib FRESH.lib\n")
        return 2
    try:
        ref, new = lp.parse(sys.argv[1]), lp.parse(sys.argv[2])
    except (OSError, ValueError) as e:
        print(f"FAIL: cannot read Liberty: {e}")
        return 1
    diffs, n = compare(ref, new)
    for d in diffs[:20]:
        print("DIFF", d)
    if len(diffs) > 20:
        print(f"... {len(diffs) - 20} more")
    print(f"{n} figures compared, {len(diffs)} difference(s)")
    if n == 0:
        print("FAIL: no figures compared")
        return 1
    return 1 if diffs else 0


if __name__ == "__main__":
    kit.guard("compare_libs.py")
    sys.exit(main())
