"""upd_inv_1's FO4 does not get worse than before the redraw (spec/fo4_baseline.spec).

Usage: fo4_baseline.py check [FO4_TSV]   every row of the spec holds on the report (default
                                         build/report/fo4.tsv, made by `make char-report`)
       fo4_baseline.py gate              the gate itself: a figure 0.01 ps past its limit fails,
                                         0.01 ps inside and at it pass, a missing figure fails
Prints one line per figure and PASS/FAIL; exit 0 / 1, 2 on bad input.
"""
import os
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, REPO)
from scripts.upduo import kit  # noqa: E402

SPEC = os.path.join(REPO, "spec", "fo4_baseline.spec")
FO4 = os.path.join(REPO, "build", "report", "fo4.tsv")
JUST = 0.01   # ps


def read_spec(path=SPEC):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            t = line.split("#", 1)[0].split()
            if not t:
                continue
            if len(t) != 4:
                raise ValueError(f"{path}:{n}: want 'cell corner figure max', got '{line.strip()}'")
            rows.append((t[0], t[1], t[2], float(t[3])))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_fo4(path):
    """{(cell, metric): value} of an fo4.tsv (metric rows, one column per cell)."""
    head, out = None, {}
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            f_ = line.rstrip("\n").split("\t")
            if head is None:
                head = f_
                continue
            for cell, v in zip(head[1:], f_[1:]):
                out[(cell, f_[0])] = float(v)
    return out


def verdicts(spec, figures):
    """[(text, ok)] for every spec row against figures {(cell, 'corner_figure'): value}."""
    res = []
    for cell, corner, fig, lim in spec:
        v = figures.get((cell, f"{corner}_{fig}"))
        if v is None:
            res.append((f"{cell} {corner} {fig}: missing from the report", False))
        else:
            res.append((f"{cell} {corner} {fig}: {v:.2f} ps, limit {lim:.2f} ps (before the redraw)", v <= lim))
    return res


def check(path):
    res = verdicts(read_spec(), read_fo4(path))
    for t, ok in res:
        print(f"{'ok  ' if ok else 'FAIL'} {t}")
    return all(ok for _, ok in res)


def gate():
    spec = read_spec()
    cell, corner, fig, lim = spec[0]
    key = (cell, f"{corner}_{fig}")
    cases = [("just past", {key: lim + JUST}, False), ("just inside", {key: lim - JUST}, True),
             ("at the limit", {key: lim}, True), ("missing", {}, False)]
    good = True
    for name, figs, want in cases:
        got = verdicts([spec[0]], figs)[0][1]
        print(f"{'ok  ' if got == want else 'FAIL'} {name}: gate says {'pass' if got else 'fail'}, want {'pass' if want else 'fail'}")
        good = good and got == want
    return good


def main(argv):
    if len(argv) >= 2 and argv[1] == "check" and len(argv) <= 3:
        path = argv[2] if len(argv) == 3 else FO4
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no FO4 report {path} (make char-report)")
        ok = check(path)
    elif argv[1:] == ["gate"]:
        ok = gate()
    else:
        sys.stderr.write(__doc__)
        return 2
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    kit.guard("fo4_baseline.py")
    try:
        sys.exit(main(sys.argv))
    except (ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"fo4_baseline.py: {e}\n")
        sys.exit(2)
