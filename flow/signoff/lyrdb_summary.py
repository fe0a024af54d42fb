"""Summarise a KLayout DRC report database (.lyrdb) as text and decide pass/fail from it.

Usage: lyrdb_summary.py LYRDB TOP DECK REPORT
Writes REPORT: a header comment, one "<category>: <count>" line per category with items (in
the database's order), "categories: <n checked>", then "total: <items>".  Exit 0 only when the
database exists, names TOP as its top cell and holds no item; 1 otherwise (2 for bad input).
Counting uses klayout.rdb (in $PYTHON_EXE); the raw <item> elements are counted too and must
agree, so neither reader can hide a violation.
"""
import os
import re
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402


def summarise(lyrdb, top, deck):
    import klayout.rdb as rdb
    if not os.path.isfile(lyrdb) or os.path.getsize(lyrdb) == 0:
        raise FileNotFoundError(f"no KLayout report database '{lyrdb}'")
    db = rdb.ReportDatabase("")
    db.load(lyrdb)
    counts, names = {}, []

    def walk(cats, prefix):
        for c in cats:
            name = prefix + c.name()
            names.append(name)
            items = sum(1 for _ in db.each_item_per_category(c.rdb_id()))
            if items:
                counts[name] = items
            walk(c.each_sub_category(), name + ".")

    walk(db.each_category(), "")
    total = sum(1 for _ in db.each_item())
    with open(lyrdb, encoding="utf-8") as f:
        raw = len(re.findall(r"<item>", f.read()))
    if raw != total:
        raise ValueError(f"{lyrdb}: klayout.rdb counts {total} items, the XML holds {raw}")
    lines = [f"# KLayout DRC deck {deck}; top {db.top_cell_name}; database {os.path.basename(lyrdb)}"]
    lines += [f"{n}: {counts[n]}" for n in names if n in counts]
    lines += [f"categories: {len(names)}", f"total: {total}"]
    problems = []
    if db.top_cell_name != top:
        problems.append(f"database top cell '{db.top_cell_name}' is not '{top}'")
    if not names:
        problems.append("database has no rule categories (deck did not run)")
    return lines, total, problems


def main():
    if len(sys.argv) != 5:
        sys.stderr.write("usage: lyrdb_summary.py LYRDB TOP DECK REPORT\n")
        return 2
    lyrdb, top, deck, report = sys.argv[1:]
    try:
        lines, total, problems = summarise(lyrdb, top, deck)
    except (FileNotFoundError, ValueError) as e:
        sys.stderr.write(f"lyrdb_summary.py: {e}\n")
        return 1
    tmp = report + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines + [f"# problem: {p}" for p in problems]) + "\n")
    os.replace(tmp, report)
    for p in problems:
        sys.stderr.write(f"lyrdb_summary.py: {p}\n")
    return 0 if total == 0 and not problems else 1


if __name__ == "__main__":
    kit.guard("lyrdb_summary.py")
    sys.exit(main())
