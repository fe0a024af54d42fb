#!/usr/bin/env python3
"""The library report printed by `make`: report.py OUT [REPORT ...]

Cells and their sizes (the regenerated LEF, build/views/lef/upduo.lef), upd_inv_1 beside the kit's inv_1 on the same FO4
bench (build/report/fo4.tsv: area, FO4 rise/fall at tt and ss, energy per transition), each
dual-rail cell beside the kit cells computing its rails on the cycle bench (build/report/cycle.tsv:
area, evaluate and return delays at FO4, energy per evaluate-precharge cycle), one
line per sign-off report given (PASS / FAIL / MISSING with its last line), and at its end every
figure not yet met and every promised item not yet built (spec/unmet.tsv, read by
scripts/upduo/unmet.py; the items of spec/scope.tsv grouped by kind and name); before that list,
how the regenerated views differ from the committed ones (build/report/views.txt).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow", "signoff"))

from lef_views import parse_lef  # noqa: E402
from upduo import cells, kit, products, unmet  # noqa: E402
from verdict import verdict  # noqa: E402

FO4 = os.path.join(products.REPORT, "fo4.tsv")
CYCLE = os.path.join(products.REPORT, "cycle.tsv")
VIEWS = os.path.join(products.REPORT, "views.txt")
LEF = products.lef()


def fo4_table(path=FO4):
    rows = {}
    head = None
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            f_ = line.rstrip("\n").split("\t")
            if head is None:
                head = f_
            else:
                rows[f_[0]] = dict(zip(head[1:], f_[1:]))
    return head[1:], rows


def scope_lines(items, width=110):
    """The items of spec/scope.tsv not yet built, grouped by kind and name (their first two words),
    the kinds in spec/scope.tsv's order: "cell upd_inv_2 (7): gds, mag, ...", "check drc (18):
    upd_inv_2, ...", lines wrapped between entries."""
    groups = {}
    for item in items:
        w = item.split(" ")
        groups.setdefault(" ".join(w[:2]), []).append(" ".join(w[2:]))
    kinds = {k: n for n, k in enumerate(("cell", "check", "block", "figure", "damaged", "phase2"))}
    out = [f"  promised and not yet built (spec/scope.tsv, one row each): {len(items)}"]
    for key in sorted(groups, key=lambda k: kinds.get(k.split(" ")[0], len(kinds))):
        rest = [r for r in groups[key] if r]
        line = f"    {key}" + (f" ({len(rest)}): " if len(rest) > 1 else ": " if rest else "")
        for n, r in enumerate(rest):
            entry = r + ("," if n < len(rest) - 1 else "")
            if len(line) + len(entry) > width and not line.endswith(": "):
                out.append(line.rstrip())
                line = " " * 8
            line += entry + " "
        out.append(line.rstrip())
    return out


def main():
    out, reports = sys.argv[1], sys.argv[2:]
    lines = ["Upduo library report", "====================", ""]
    lef = parse_lef(open(LEF).read())
    cw = max([12] + [len(c["name"]) for c in cells.read()])
    lines.append(f"{'cell':{cw}s} {'kind':6s} {'stage':5s} {'size (um)':14s} {'area (um2)':>10s}")
    for c in cells.read():
        w, h = lef[c["name"]]["size"]
        lines.append(f"{c['name']:{cw}s} {c['kind']:6s} {c['stage']:<5d} {w:.2f} x {h:.2f}    {w * h:10.4f}")
    lines.append("")
    names, rows = fo4_table()
    lines.append("FO4 bench (flow/char/fo4.py; same bench for every cell, R+C extracted):")
    lines.append(f"{'figure':34s}" + "".join(f"{n:>26s}" for n in names))
    for metric, vals in rows.items():
        lines.append(f"{metric:34s}" + "".join(f"{vals[n]:>26s}" for n in names))
    lines.append("")
    names, rows = fo4_table(CYCLE)
    lines.append("Cycle bench (flow/char/cycle.py; each dual-rail cell beside the kit cells that compute "
                 "its rails, same bench, R+C extracted):")
    lines.append("  spacer -> code -> spacer for every code and arrival order; FO4 loads on both output "
                 "rails; delays 50-50 %, the worst over codes, orders and arcs (_worst: which);")
    lines.append("  energy per cycle from the cell's own supply (VPWR+VPB), whole cycle, static current "
                 "included (static_fJ: its spacer part, the spacer leakage times the cycle length)")
    width = [max(len(n), *(len(rows[m][n]) for m in rows)) + 2 for n in names]
    lines.append(f"{'figure':34s}" + "".join(f"{n:>{w}s}" for n, w in zip(names, width)))
    for metric, vals in rows.items():
        lines.append(f"{metric:34s}" + "".join(f"{vals[n]:>{w}s}" for n, w in zip(names, width)))
    lines.append("")
    if reports:
        bad = 0
        lines.append("Sign-off reports:")
        for p in reports:
            v = verdict(p)
            bad += v != "PASS"
            last = ""
            if os.path.isfile(p):
                tail = [l.strip() for l in open(p, errors="replace") if l.strip()]
                last = tail[-1] if tail else ""
            lines.append(f"  {v:7s} {os.path.relpath(p, kit.REPO):55s} {last}")
        lines.append(f"  {len(reports) - bad} of {len(reports)} reports pass")
        lines.append("")
    with open(VIEWS) as f:
        diff = [l.rstrip("\n") for l in f if l.strip()]
    lines.append("Regenerated views (build/views/) against the committed ones (views/):")
    lines += [f"  {l}" for l in diff]
    lines.append("")
    rows = unmet.read()
    figures = [r for r in rows.values() if r.scope is None]
    lines.append(f"Not yet met or built (spec/unmet.tsv; `make release` refuses while it has a row): {len(rows)} rows")
    lines.append(f"  figures not yet met: {len(figures)}")
    for r in figures:
        lines.append(f"    {r.figure}: limit {r.limit}, measured {r.measured_text} ({r.where})")
    lines += scope_lines(list(unmet.scope_items(rows)))
    text = "\n".join(lines) + "\n"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
