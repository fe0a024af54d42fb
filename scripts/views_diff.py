#!/usr/bin/env python3
"""How the views `make` regenerated differ from the committed ones.

usage: views_diff.py OUT FRESH_DIR COMMITTED_DIR VIEW [VIEW ...]

VIEW is a path under both folders (e.g. lef/upduo.lef).  OUT gets one line per view:
  "<view>: same"                         byte for byte
  "<view>: differs in N of M lines (first at line K)"
and a last line "views: N of M differ (`make views` takes the regenerated ones)" or
"views: all M the same".  This is what `make views` would change, for the report; the gates that
judge the committed views against the regenerated ones are tests (Liberty within 1 %, LEF, the
SITE and tracks exact; tests/char, tests/views).  Exit 0 when OUT is written, 2 on a missing file.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from upduo import kit  # noqa: E402


def compare(fresh, committed):
    """(differing lines, lines, first differing line number or None) of two files."""
    with open(fresh, encoding="utf-8") as f:
        a = f.read().split("\n")
    with open(committed, encoding="utf-8") as f:
        b = f.read().split("\n")
    n = max(len(a), len(b))
    diff = [i for i in range(n) if i >= len(a) or i >= len(b) or a[i] != b[i]]
    return len(diff), n, (diff[0] + 1 if diff else None)


def main():
    if len(sys.argv) < 5:
        raise ValueError("usage: views_diff.py OUT FRESH_DIR COMMITTED_DIR VIEW [VIEW ...]")
    out, fresh_dir, committed_dir, views = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    lines, differ = [], 0
    for v in views:
        fresh, committed = os.path.join(fresh_dir, v), os.path.join(committed_dir, v)
        for p in (fresh, committed):
            if not os.path.isfile(p):
                raise FileNotFoundError(f"no view '{p}'")
        d, n, first = compare(fresh, committed)
        if d:
            differ += 1
            lines.append(f"{v}: differs in {d} of {n} lines (first at line {first})")
        else:
            lines.append(f"{v}: same")
    lines.append(f"views: {differ} of {len(views)} differ (`make views` takes the regenerated ones)"
                 if differ else f"views: all {len(views)} the same")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(main))
