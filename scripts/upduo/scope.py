"""The one reader of spec/scope.tsv, what the library promises, and its check.

The guide: spec/unmet.tsv is the one list of what is not met: every figure short of its limit and
every cell, view, figure and damaged copy the library promises and has not built.  The promise is
written once, here: one row per deliverable, with the tests or files that show it built.

File format (tab separated, UTF-8): an optional block of comment lines starting with '#' before
the header (and only there), the header line, then one row per item; no blank lines, no comments
between rows:

    item<TAB>evidence<TAB>promised_by

  item         unique; words of [A-Za-z0-9_.+-] separated by single spaces, the first word the kind:
                 cell <cell> <view>             view one of gds mag cdl lef verilog liberty
                                                datasheet (verilog: the model with specify delays)
                 check <what> [<target>]        an acceptance check (check function upd_inv_1,
                                                check abutment array)
                 figure <name> [<word> ...]     a figure the library reports
                 block <topology>               the routed block of one topology (wddl ddom sabl)
                 damaged <gate> <what> [<cell>] a damaged copy the named gate must catch
                 phase2 <what> [<topology>]     an item of phase 2
  evidence     "-" when not built, else tokens separated by single spaces, each
                 test:<name>    a test ctest lists (ctest --test-dir build/cmake -N)
                 file:<path>    a repository-relative file (a product under build/ is allowed:
                                the tests run after `make`)
  promised_by  where the promise is written: "<document title>, <section>" (e.g. "Upduo developers'
               guide, The mission", "issue 18, 3. The margins"); never a file name

A malformed file is a ValueError naming file:line.

The check (check() below, `scope.py check`) returns every problem as a line: a test ctest does not
list (if ctest or the build folder is missing the check fails: it never passes unverified), a file
that does not exist, a built cell view whose view file does not hold the cell (VIEW_FILES: the one
place that says where each view is), a cell of spec/cells.tsv without its 7 view rows, and any
difference between the items not built and the `scope <item>` rows of spec/unmet.tsv (both ways).

    python3 scripts/upduo/scope.py check [--scope F] [--unmet F] [--cells F] [--ctest-dir D]
                                         [--root D] [--views D] [--build D]
        exit 0: no problem; 1: the problems, one a line; 2: bad input (a malformed file, argument,
        an unknown kit: like every entry point it stops first on a kit it cannot use)
    python3 scripts/upduo/scope.py unbuilt [--scope F] [--unmet-rows]
        the items not built, one a line (--unmet-rows: as spec/unmet.tsv rows)
"""
import os
import re
import shutil
import subprocess
import sys

if __package__ in (None, ""):       # run as a script: scripts/ on the path, the package by name
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from upduo import cells as cellsmod, kit, unmet  # noqa: E402
    from upduo.kit import REPO  # noqa: E402
else:
    from . import cells as cellsmod, kit, unmet
    from .kit import REPO

PATH = os.path.join(REPO, "spec", "scope.tsv")
CORNERS = os.path.join(REPO, "flow", "char", "corners.tsv")
CTEST_DIR = os.path.join(REPO, "build", "cmake")
HEADER = ("item", "evidence", "promised_by")
KINDS = ("cell", "check", "figure", "block", "damaged", "phase2")
VIEWS = ("gds", "mag", "cdl", "lef", "verilog", "liberty", "datasheet")
TOPOLOGIES = ("wddl", "ddom", "sabl")
NOT_BUILT = "-"

# Where each view of a cell is held: (folder, file, the cell's line in it or None when the file is
# the cell's own).  folder "build" is the products folder (--build), "views" the views folder
# (--views; the committed views/, what a library user takes: the tests hold them to the views
# `make` regenerates under build/views/);
# {corner}: every corner of flow/char/corners.tsv.  A datasheet is the file its row names.
VIEW_FILES = {
    "gds": ("build", "gds/{cell}.gds", None),
    "mag": ("build", "mag/{cell}.mag", None),
    "cdl": ("views", "cdl/upduo.cdl", r"^\.SUBCKT[ \t]+{cell}([ \t]|$)"),
    "lef": ("views", "lef/upduo.lef", r"^MACRO[ \t]+{cell}[ \t]*$"),
    "liberty": ("views", "lib/upduo__{corner}.lib", r'^[ \t]*cell[ \t]*\([ \t]*"{cell}"[ \t]*\)'),
    "verilog": ("views", "verilog/upduo.v", r"^[ \t]*module[ \t]+{cell}\b"),
}

# kind: (least, most words of the item, the kind included; None: no most)
_WORDS = {"cell": (3, 3), "check": (2, 3), "figure": (2, None), "block": (2, 2), "damaged": (3, 4),
          "phase2": (2, 3)}
_WORD = re.compile(r"^[A-Za-z0-9_.+-]+$")
_CELL = re.compile(r"^upd_[a-z0-9_]+$")
_TEST = re.compile(r"^test:([A-Za-z0-9_.+-]+)$")
_FILE = re.compile(r"^file:([A-Za-z0-9_.+-]+(?:/[A-Za-z0-9_.+-]+)*)$")
_FILE_NAME = re.compile(r"/|\b[\w.-]+\.(tsv|md|py|cmake|txt|spec|lib|lef|tlef|tracks|v|cdl|gds|mag|cpp|hpp|sh|"
                        r"json|tcl|sdc|rules|spice|mk|rpt|place)\b")


class Row:
    """One item: item (text), kind, words, evidence (tokens; [] when not built), promised_by,
    line; built: evidence given."""

    def __init__(self, item, evidence, promised_by, line):
        self.item, self.evidence, self.promised_by, self.line = item, evidence, promised_by, line
        self.words = item.split(" ")
        self.kind = self.words[0]
        self.built = bool(evidence)

    def __repr__(self):
        return f"Row({self.item!r}, {' '.join(self.evidence) or NOT_BUILT!r})"

    def tests(self):
        return [t[len("test:"):] for t in self.evidence if t.startswith("test:")]

    def files(self):
        return [t[len("file:"):] for t in self.evidence if t.startswith("file:")]


def _item_problem(item):
    """Why item is not an item (text), or None."""
    words = item.split(" ")
    if not item or "" in words:
        return f"item '{item}' is not words separated by single spaces"
    bad = [w for w in words if not _WORD.match(w)]
    if bad:
        return f"item '{item}': word '{bad[0]}' has a character outside [A-Za-z0-9_.+-]"
    kind = words[0]
    if kind not in _WORDS:
        return f"item '{item}': unknown kind '{kind}' (kinds: {' '.join(KINDS)})"
    least, most = _WORDS[kind]
    if len(words) < least or (most is not None and len(words) > most):
        form = {"cell": "cell <cell> <view>", "check": "check <what> [<target>]",
                "figure": "figure <name> [<word> ...]", "block": "block <topology>",
                "damaged": "damaged <gate> <what> [<cell>]", "phase2": "phase2 <what> [<topology>]"}[kind]
        return f"item '{item}': {len(words)} words, want '{form}'"
    if kind == "cell":
        if not _CELL.match(words[1]):
            return f"item '{item}': cell '{words[1]}' is not an upd_ name"
        if words[2] not in VIEWS:
            return f"item '{item}': unknown view '{words[2]}' (views: {' '.join(VIEWS)})"
    if kind == "block" and words[1] not in TOPOLOGIES:
        return f"item '{item}': unknown topology '{words[1]}' (topologies: {' '.join(TOPOLOGIES)})"
    if kind == "phase2" and len(words) == 3 and words[2] not in TOPOLOGIES:
        return f"item '{item}': unknown topology '{words[2]}' (topologies: {' '.join(TOPOLOGIES)})"
    return None


def _evidence(text):
    """(tokens, None) or (None, why text is not evidence)."""
    if text == NOT_BUILT:
        return [], None
    tokens = text.split(" ")
    if not text or "" in tokens:
        return None, f"evidence '{text}' is not '{NOT_BUILT}' or tokens separated by single spaces"
    for t in tokens:
        if t == NOT_BUILT:
            return None, f"evidence '{text}': '{NOT_BUILT}' (not built) stands alone"
        m = _TEST.match(t) or _FILE.match(t)
        if not m:
            return None, (f"evidence token '{t}' is not test:<ctest test name> or "
                          f"file:<repository-relative path>")
        if t.startswith("file:") and any(p in (".", "..") for p in m.group(1).split("/")):
            return None, f"evidence token '{t}': a repository-relative path has no '.' or '..' part"
    dup = sorted({t for t in tokens if tokens.count(t) > 1})
    if dup:
        return None, f"evidence token '{dup[0]}' given twice"
    return tokens, None


def read(path=PATH):
    """{item: Row} in file order.  ValueError naming file:line for a malformed file."""
    with open(path, encoding="utf-8", newline="") as f:
        lines = f.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    rows, header = {}, None
    for n, raw in enumerate(lines, 1):
        where = f"{path}:{n}"
        if raw.endswith("\r"):
            raise ValueError(f"{where}: carriage return at the end of the line")
        if header is None:
            if raw.startswith("#"):
                continue
            if tuple(raw.split("\t")) != HEADER:
                raise ValueError(f"{where}: header is '{raw}', want '{chr(9).join(HEADER)}' (tab separated; "
                                 f"comment lines only before it)")
            header = n
            continue
        if raw.startswith("#"):
            raise ValueError(f"{where}: a comment between rows (comments go before the header)")
        fields = raw.split("\t")
        if len(fields) != len(HEADER):
            raise ValueError(f"{where}: {len(fields)} tab-separated fields, want {len(HEADER)} "
                             f"({' '.join(HEADER)}): '{raw}'")
        item, evidence, promised_by = fields
        why = _item_problem(item)
        if why:
            raise ValueError(f"{where}: {why}")
        if item in rows:
            raise ValueError(f"{where}: item '{item}' listed twice (first on line {rows[item].line})")
        tokens, why = _evidence(evidence)
        if why:
            raise ValueError(f"{where}: {item}: {why}")
        if not promised_by.strip():
            raise ValueError(f"{where}: {item}: promised_by is empty: want '<document title>, <section>'")
        if promised_by != promised_by.strip() or ", " not in promised_by:
            raise ValueError(f"{where}: {item}: promised_by '{promised_by}' is not '<document title>, <section>'")
        m = _FILE_NAME.search(promised_by)
        if m:
            raise ValueError(f"{where}: {item}: promised_by '{promised_by}' names a file ('{m.group(0)}'): "
                             f"name the document by its title and section")
        rows[item] = Row(item, tokens, promised_by, n)
    if header is None:
        raise ValueError(f"{path}:{len(lines) + 1}: no header: want '{chr(9).join(HEADER)}' (tab separated)")
    return rows


def unbuilt(rows):
    return [r for r in rows.values() if not r.built]


def counts(rows):
    """{kind: (built, not built)} in KINDS order."""
    return {k: (sum(1 for r in rows.values() if r.kind == k and r.built),
                sum(1 for r in rows.values() if r.kind == k and not r.built)) for k in KINDS}


def corners(path=CORNERS):
    """The corner names of flow/char/corners.tsv (first word of each row that is not a comment)."""
    out = []
    with open(path) as f:
        for raw in f:
            w = raw.split("#", 1)[0].split()
            if w:
                out.append(w[0])
    if not out:
        raise ValueError(f"{path}: no corner")
    return out


def ctest_names(ctest_dir=CTEST_DIR):
    """(names, None) of the tests ctest lists in ctest_dir, or (None, why they cannot be listed)."""
    exe = shutil.which("ctest")
    if not exe:
        return None, "ctest is not on PATH: the tests the evidence names cannot be listed"
    if not os.path.isfile(os.path.join(ctest_dir, "CTestTestfile.cmake")):
        return None, (f"{shown(ctest_dir)} is not a ctest build folder (no CTestTestfile.cmake; "
                      f"cmake -S . -B build/cmake first): the tests the evidence names cannot be listed")
    p = subprocess.run([exe, "--test-dir", ctest_dir, "-N"], capture_output=True, text=True)
    names = re.findall(r"^\s*Test\s+#\d+:\s+(\S+)\s*$", p.stdout, re.M)
    if p.returncode != 0 or not names:
        out = (p.stdout + p.stderr).strip().splitlines()
        return None, (f"ctest --test-dir {shown(ctest_dir)} -N: exit {p.returncode}, {len(names)} tests listed"
                      f"{': ' + out[-1] if out else ''}")
    return set(names), None


def shown(p):
    """A path as the messages show it: repository-relative inside the repository, else as given."""
    p = os.path.abspath(p)
    return os.path.relpath(p, REPO) if p == REPO or p.startswith(REPO + os.sep) else p


def view_problem(row, root=REPO, views=None, build=None, corner_names=None):
    """Why the built row 'cell <cell> <view>' is not held by its view (text), or None."""
    cell, view = row.words[1], row.words[2]
    if view == "datasheet":
        return None if row.files() else "a built datasheet row names its file (file:<path>)"
    base, name, pattern = VIEW_FILES[view]
    folder = {"views": views or os.path.join(root, "views"), "build": build or os.path.join(root, "build")}[base]
    names = [name.format(cell=cell, corner=c) for c in (corner_names or corners())] if "{corner}" in name \
        else [name.format(cell=cell)]
    for n in names:
        p = os.path.join(folder, n)
        if not os.path.isfile(p):
            return f"{view} view {shown(p)} does not exist"
        if pattern is None:
            continue
        with open(p, errors="replace") as f:
            text = f.read()
        flags = re.M | (re.I if view == "cdl" else 0)
        if not re.search(pattern.format(cell=re.escape(cell)), text, flags):
            return f"{view} view {shown(p)} does not hold {cell}"
    return None


def check(scope_path=PATH, unmet_path=unmet.PATH, cells_path=cellsmod.TSV, ctest_dir=CTEST_DIR, root=REPO,
          views=None, build=None):
    """Every problem of spec/scope.tsv, as lines (empty: none).  ValueError for a malformed input."""
    rows = read(scope_path)
    sp, up, cp = shown(scope_path), shown(unmet_path), shown(cells_path)
    problems = []
    names, why = ctest_names(ctest_dir)
    if why:
        n = sum(len(r.tests()) for r in rows.values())
        problems.append(f"{sp}: {n} test(s) named as evidence not verified: {why}")
    for r in rows.values():
        at = f"{sp}:{r.line}: {r.item}"
        if names is not None:
            for t in r.tests():
                if t not in names:
                    problems.append(f"{at}: test:{t}: ctest does not list a test '{t}' ({shown(ctest_dir)})")
        for p in r.files():
            if not os.path.isfile(os.path.join(root, p)):
                problems.append(f"{at}: file:{p}: no such file")
        if r.kind == "cell" and r.built:
            why = view_problem(r, root, views, build)
            if why:
                problems.append(f"{at}: built, but {why}")
    for c in cellsmod.names(cells_path):
        missing = [v for v in VIEWS if f"cell {c} {v}" not in rows]
        if missing:
            problems.append(f"{cp}: {c}: {sp} has no row for view(s) {' '.join(missing)} "
                            f"(want one row 'cell {c} <view>' per view: {' '.join(VIEWS)})")
    listed = unmet.scope_items(unmet.read(unmet_path))
    for r in unbuilt(rows):
        if r.item not in listed:
            problems.append(f"{sp}:{r.line}: {r.item}: not built, but {up} has no row for it "
                            f"(add: {unmet.scope_row(r.item)!r})")
    for item, u in listed.items():
        if item not in rows:
            problems.append(f"{up}:{u.line}: {u.figure}: {sp} has no item '{item}'")
        elif rows[item].built:
            problems.append(f"{up}:{u.line}: {u.figure}: stale: {sp}:{rows[item].line} gives its evidence "
                            f"(built): delete the row")
    return problems


def _args(argv, known, flags=()):
    opts, it = {}, iter(argv)
    for a in it:
        if a in flags:
            opts[a] = True
        elif a in known:
            v = next(it, None)
            if v is None:
                raise ValueError(f"argument {a} needs a value")
            opts[a] = v
        else:
            raise ValueError(f"bad argument '{a}'")
    return opts


def main(argv):
    kit.guard("scope.py")          # every entry point stops first on a kit it cannot use
    if not argv or argv[0] not in ("check", "unbuilt"):
        sys.stderr.write("usage: scope.py check [--scope F] [--unmet F] [--cells F] [--ctest-dir D] [--root D] "
                         "[--views D] [--build D] | unbuilt [--scope F] [--unmet-rows]\n")
        return 2
    try:
        if argv[0] == "unbuilt":
            o = _args(argv[1:], ("--scope",), ("--unmet-rows",))
            for r in unbuilt(read(o.get("--scope", PATH))):
                print(unmet.scope_row(r.item) if o.get("--unmet-rows") else r.item)
            return 0
        o = _args(argv[1:], ("--scope", "--unmet", "--cells", "--ctest-dir", "--root", "--views", "--build"))
        scope_path = o.get("--scope", PATH)
        rows = read(scope_path)
        problems = check(scope_path, o.get("--unmet", unmet.PATH), o.get("--cells", cellsmod.TSV),
                         o.get("--ctest-dir", CTEST_DIR), o.get("--root", REPO), o.get("--views"), o.get("--build"))
    except (ValueError, OSError) as e:
        sys.stderr.write(f"scope.py: error: {e}\n")
        return 2
    for p in problems:
        print(f"FAIL {p}")
    c = counts(rows)
    print(f"scope: {len(rows)} items, {sum(b for b, _ in c.values())} built, {sum(u for _, u in c.values())} not built "
          f"({', '.join(f'{k} {b}/{b + u}' for k, (b, u) in c.items())} built); {len(problems)} problem(s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
