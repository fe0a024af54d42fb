#!/usr/bin/env python3
"""A damaged copy of the committed Liberty must fail both checks, naming what is wrong.

usage: test_damaged.py KIND COMMITTED.lib FRESH.lib FIGURES.json RUN_DIR [CELL]
  the copy (RUN_DIR/damaged_KIND[_CELL].lib, CELL's entries damaged; default the first logic
  cell) is compared with the fresh characterization
  (compare_libs) and with the independent bench's figures (independent check); each must fail
  with a message naming the damaged entry.  The undamaged file must pass both (control).
"""
import json
import os
import sys

import compare_libs
import damage
import independent
import libparse as lp

NAMES = damage.NAMES


def verdicts(lib_path, fresh, fig):
    diffs, n = compare_libs.compare(lp.parse(lib_path), lp.parse(fresh))
    res = independent.check(lib_path, fig)
    return diffs, [m for ok, m in res if not ok]


def main():
    if len(sys.argv) not in (6, 7):
        sys.stderr.write(__doc__)
        return 2
    kind, committed, fresh, figs, run = sys.argv[1:6]
    cell = sys.argv[6] if len(sys.argv) == 7 else None
    os.makedirs(run, exist_ok=True)
    fig = json.load(open(figs))
    bad = os.path.join(run, f"damaged_{kind}{'_' + cell if cell else ''}.lib")
    text = open(committed).read()
    damaged = damage.damage(kind, text, cell)
    if damaged == text:
        print(f"FAIL: damage '{kind}' changed nothing")
        return 1
    with open(bad, "w") as f:
        f.write(damaged)
    fails = []
    d0, i0 = verdicts(committed, fresh, fig)
    if d0 or i0:
        fails.append(f"control: the undamaged file does not pass ({(d0 + i0)[:2]})")
    d1, i1 = verdicts(bad, fresh, fig)
    name = NAMES[kind]
    for label, msgs in (("fresh comparison", d1), ("independent bench", i1)):
        hit = [m for m in msgs if name in m]
        print(f"{label}: {len(msgs)} failure(s); naming {name}: {len(hit)}")
        for m in msgs[:4]:
            print("   ", m)
        if not hit:
            fails.append(f"{label} did not reject damage '{kind}' by {name}")
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED", f"damaged copy '{kind}'" + (f" of {cell}" if cell else ""))
    return 1 if fails else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as e:
        print(f"FAIL: {type(e).__name__}: {e}")
        sys.exit(1)
