#!/usr/bin/env python3
"""spec/scope.tsv and spec/unmet.tsv tests, one case per call: test_scope.py CASE RUN_DIR CTEST_DIR.

CTEST_DIR is the ctest build folder whose test list the evidence is checked against (the project's
build/cmake).  Each case works in RUN_DIR (emptied first); damaged copies are made from the
committed files by one edit each, so every other line of them is the committed one.  Case names
say what they prove.
"""
import os
import shutil
import subprocess
import sys

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(REPO, "scripts"))
from upduo import scope, unmet  # noqa: E402

PY = sys.executable
SCOPE_PY = os.path.join(REPO, "scripts", "upduo", "scope.py")
BUILT_CELL = "upd_wddl_and2_1"           # a cell built in every view but the datasheet


def sh(args, env=None, cwd=REPO):
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(args, cwd=cwd, env=e, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def need(ok, what):
    if not ok:
        raise AssertionError(what)


def lines_of(path):
    with open(path, encoding="utf-8") as f:
        return f.read().split("\n")[:-1]


def write(run, name, lines):
    p = os.path.join(run, name)
    with open(p, "w", encoding="utf-8", newline="") as f:
        f.write("".join(l + "\n" for l in lines))
    return p


def line_of(lines, item):
    """(index, 1-based line number) of the row of item in lines of a scope or unmet file."""
    for i, l in enumerate(lines):
        if l.split("\t")[0] == item:
            return i, i + 1
    raise AssertionError(f"no row '{item}'")


def run_check(ctest, *args, env=None):
    rc, out = sh([PY, SCOPE_PY, "check", "--ctest-dir", ctest] + list(args), env=env)
    print(out.rstrip())
    return rc, out


def expect_fail(rc, out, *needles):
    need(rc == 1, f"check exit {rc}, want 1 (a finding):\n{out}")
    for n in needles:
        need(n in out, f"check output lacks '{n}':\n{out}")


# ---- the committed scope --------------------------------------------------------------------------
def committed_scope_passes_the_check(run, ctest):
    rc, out = run_check(ctest)
    need(rc == 0 and "0 problem(s)" in out, f"the committed scope: exit {rc}:\n{out}")


def unbuilt_prints_the_items_with_evidence_dash(run, ctest):
    rows = scope.read()
    want = [r.item for r in rows.values() if not r.evidence]
    rc, out = sh([PY, SCOPE_PY, "unbuilt"])
    need(rc == 0 and out.splitlines() == want, f"unbuilt: exit {rc}, {len(out.splitlines())} lines, want {len(want)}")
    rc, out = sh([PY, SCOPE_PY, "unbuilt", "--unmet-rows"])
    need(rc == 0 and out.splitlines() == [unmet.scope_row(i) for i in want], "unbuilt --unmet-rows: not one row per item")
    need(sorted(unmet.scope_items(unmet.read())) == sorted(want), "spec/unmet.tsv's scope rows are not these items")
    print(f"{len(want)} items not built, each a scope row of spec/unmet.tsv")


# ---- the reader: one edit of the committed file each, named by file:line ----------------------------
def _one_edit(run, name, edit):
    lines = lines_of(scope.PATH)
    head = lines.index("\t".join(scope.HEADER))
    n = edit(lines, head)
    return write(run, f"{name}.tsv", lines), n


def _row_index(lines, item):
    return line_of(lines, item)[0]


def _set_field(lines, item, k, value):
    i = _row_index(lines, item)
    f = lines[i].split("\t")
    f[k] = value
    lines[i] = "\t".join(f)
    return i + 1


def _replace_line(L, i, text):
    L[i] = text
    return i + 1


def _append_to_row(L, item, text):
    i = _row_index(L, item)
    return _replace_line(L, i, L[i] + text)


def _repeat_row(L, item):
    L.append(L[_row_index(L, item)])
    return len(L)


def _insert_line(L, i, text):
    L.insert(i, text)
    return i + 1


# kind: (edit(lines, header index) -> the line number it damaged, what the reader must say)
READER_CASES = {
    "malformed_header": (lambda L, h: _replace_line(L, h, "item evidence promised_by"), "header is"),
    "wrong_field_count": (lambda L, h: _append_to_row(L, "check lvs upd_inv_1", "\textra"), "4 tab-separated fields, want 3"),
    "duplicate_item": (lambda L, h: _repeat_row(L, "cell upd_inv_1 mag"), "item 'cell upd_inv_1 mag' listed twice (first on line"),
    "unknown_kind": (lambda L, h: _set_field(L, "figure answer", 0, "result answer"), "unknown kind 'result'"),
    "unknown_view": (lambda L, h: _set_field(L, "cell upd_inv_2 gds", 0, "cell upd_inv_2 oas"), "unknown view 'oas'"),
    "bad_evidence_token": (lambda L, h: _set_field(L, "check lvs upd_inv_1", 1, "tst:signoff.row_upd_inv_1.lvs"),
                           "evidence token 'tst:signoff.row_upd_inv_1.lvs' is not"),
    "empty_promised_by": (lambda L, h: _set_field(L, "check lvs upd_inv_1", 2, ""), "promised_by is empty"),
    "promised_by_naming_a_file": (lambda L, h: _set_field(L, "figure answer", 2, "spec/scope.tsv, the rows"), "names a file"),
    "dash_beside_evidence": (lambda L, h: _set_field(L, "check lvs upd_inv_1", 1, "- test:signoff.row_upd_inv_1.lvs"),
                             "stands alone"),
    "absolute_file_path": (lambda L, h: _set_field(L, "check lvs upd_inv_1", 1, "file:/etc/passwd"),
                           "evidence token 'file:/etc/passwd' is not"),
    "item_words_not_single_spaced": (lambda L, h: _set_field(L, "figure answer", 0, "figure  answer"),
                                     "not words separated by single spaces"),
    "item_of_too_many_words": (lambda L, h: _set_field(L, "cell upd_inv_2 gds", 0, "cell upd_inv_2 gds top"),
                               "want 'cell <cell> <view>'"),
    "comment_between_rows": (lambda L, h: _insert_line(L, h + 3, "# a note"), "comment between rows"),
}


def _malformed_is_named(ctest, name, reader, option, p, line, msg):
    """The reader stops on the malformed file P with a ValueError naming P:LINE and MSG, and
    `scope.py check OPTION P` exits 2 naming P:LINE."""
    try:
        reader(p)
    except ValueError as e:
        need(f"{p}:{line}:" in str(e) and msg in str(e), f"{name}: '{e}', want '{p}:{line}:' and '{msg}'")
        print(f"{name}: {e}")
    else:
        raise AssertionError(f"{name}: the malformed file was read")
    rc, out = run_check(ctest, option, p)
    need(rc == 2 and f"{p}:{line}:" in out, f"{name}: scope.py check exit {rc}, want 2 naming {p}:{line}:\n{out}")


def reader_names_file_line(run, ctest, kind):
    """One edit of the committed scope.tsv of the given kind: the reader stops with ValueError naming
    file:line, and `scope.py check` exits 2 with the same line."""
    edit, msg = READER_CASES[kind]
    p, n = _one_edit(run, kind, edit)
    _malformed_is_named(ctest, kind, scope.read, "--scope", p, n, msg)


def reader_reads_the_committed_file_with_its_comment_block(run, ctest):
    rows = scope.read()
    first = lines_of(scope.PATH).index("\t".join(scope.HEADER)) + 2
    r = next(iter(rows.values()))
    need(r.line == first, f"first row on line {r.line}, want {first} (after the comment block and the header)")
    c = scope.counts(rows)
    print(f"{len(rows)} items read; built/not built by kind: {c}")


# ---- the check --------------------------------------------------------------------------------------
def _copy_with_row(run, item, field, value, name="scope.tsv"):
    lines = lines_of(scope.PATH)
    n = _set_field(lines, item, field, value)
    return write(run, name, lines), n


def row_naming_test_ctest_does_not_list_fails_naming_it(run, ctest):
    p, n = _copy_with_row(run, "check lvs upd_inv_1", 1, "test:signoff.row_upd_inv_1.lvs test:signoff.row_upd_inv_1.lvs_x")
    rc, out = run_check(ctest, "--scope", p)
    expect_fail(rc, out, f"{scope.shown(p)}:{n}: check lvs upd_inv_1: test:signoff.row_upd_inv_1.lvs_x: ctest does not list")
    need(out.count("FAIL ") == 1, f"one problem expected:\n{out}")


def row_naming_missing_file_fails_naming_it(run, ctest):
    p, n = _copy_with_row(run, "check corner tt_025C_1v80", 1,
                          "file:views/lib/upduo__tt_025C_1v80.lib file:views/lib/upduo__ff_n40C_1v95.lib")
    rc, out = run_check(ctest, "--scope", p)
    expect_fail(rc, out, f"{scope.shown(p)}:{n}: check corner tt_025C_1v80: file:views/lib/upduo__ff_n40C_1v95.lib: no such file")
    need(out.count("FAIL ") == 1, f"one problem expected:\n{out}")


def built_cell_view_without_its_cell_fails(run, ctest):
    """For each view, a copy of the views (or of the products) where that view lacks the built cell:
    the check names the cell's row and the view's file; the untouched copies pass."""
    views, build = os.path.join(run, "views"), os.path.join(run, "build")
    corners = scope.corners()

    def fresh():
        for d in (views, build):
            shutil.rmtree(d, ignore_errors=True)
        shutil.copytree(os.path.join(REPO, "views"), views)
        for v in ("gds", "mag"):
            os.makedirs(os.path.join(build, v))
            for f in os.listdir(os.path.join(REPO, "build", v)):
                if f.startswith("upd_") and f.endswith("." + v):
                    shutil.copy(os.path.join(REPO, "build", v, f), os.path.join(build, v))

    def rename(path, old, new):
        text = open(path).read()
        need(old in text, f"{path} has no '{old}'")
        open(path, "w").write(text.replace(old, new))

    c = BUILT_CELL
    damage = {
        "gds": lambda: os.remove(os.path.join(build, "gds", f"{c}.gds")),
        "mag": lambda: os.remove(os.path.join(build, "mag", f"{c}.mag")),
        "cdl": lambda: rename(os.path.join(views, "cdl", "upduo.cdl"), f".SUBCKT {c} ", f".SUBCKT {c}_x "),
        "lef": lambda: rename(os.path.join(views, "lef", "upduo.lef"), f"MACRO {c}\n", f"MACRO {c}_x\n"),
        # one corner only: the cell must be in every corner's file
        "liberty": lambda: rename(os.path.join(views, "lib", f"upduo__{corners[-1]}.lib"), f'cell ("{c}")', f'cell ("{c}_x")'),
        "verilog": lambda: rename(os.path.join(views, "verilog", "upduo.v"), f"module {c} ", f"module {c}_x "),
    }
    fresh()
    rc, out = run_check(ctest, "--views", views, "--build", build)
    need(rc == 0, f"the untouched copies: exit {rc}:\n{out}")
    rows = scope.read()
    for view, fn in damage.items():
        fresh()
        fn()
        n = rows[f"cell {c} {view}"].line
        rc, out = run_check(ctest, "--views", views, "--build", build)
        expect_fail(rc, out, f"spec/scope.tsv:{n}: cell {c} {view}: built, but {view} view")
        need(out.count("FAIL ") == 1, f"{view}: one problem expected:\n{out}")
    # a built datasheet row names its file
    p, n = _copy_with_row(run, f"cell {c} datasheet", 1, "test:views.lef_matches_layout")
    u = write(run, "unmet.tsv", [l for l in lines_of(unmet.PATH) if l.split("\t")[0] != f"scope cell {c} datasheet"])
    rc, out = run_check(ctest, "--scope", p, "--unmet", u)
    expect_fail(rc, out, f"{scope.shown(p)}:{n}: cell {c} datasheet: built, but a built datasheet row names its file")


def cell_of_cells_tsv_without_its_view_rows_fails(run, ctest):
    cells = write(run, "cells.tsv", lines_of(os.path.join(REPO, "spec", "cells.tsv")) + ["upd_nand9_1 logic 3"])
    rc, out = run_check(ctest, "--cells", cells)
    expect_fail(rc, out, f"upd_nand9_1: spec/scope.tsv has no row for view(s) {' '.join(scope.VIEWS)}")
    # one view row of a listed cell removed (with its unmet row)
    item = "cell upd_inv_1 datasheet"
    p = write(run, "scope.tsv", [l for l in lines_of(scope.PATH) if l.split("\t")[0] != item])
    u = write(run, "unmet.tsv", [l for l in lines_of(unmet.PATH) if l.split("\t")[0] != unmet.scope_figure(item)])
    rc, out = run_check(ctest, "--scope", p, "--unmet", u)
    expect_fail(rc, out, "upd_inv_1: ", "has no row for view(s) datasheet")
    need(out.count("FAIL ") == 1, f"one problem expected:\n{out}")


def unbuilt_item_absent_from_unmet_fails(run, ctest):
    item = "figure answer"
    u = write(run, "unmet.tsv", [l for l in lines_of(unmet.PATH) if l.split("\t")[0] != unmet.scope_figure(item)])
    n = scope.read()[item].line
    rc, out = run_check(ctest, "--unmet", u)
    expect_fail(rc, out, f"spec/scope.tsv:{n}: {item}: not built, but", unmet.scope_row(item).replace("\t", "\\t"))
    need(out.count("FAIL ") == 1, f"one problem expected:\n{out}")


def built_item_still_in_unmet_fails(run, ctest):
    item = "check lvs upd_inv_1"
    lines = lines_of(unmet.PATH) + [unmet.scope_row(item)]
    u = write(run, "unmet.tsv", lines)
    n = scope.read()[item].line
    rc, out = run_check(ctest, "--unmet", u)
    expect_fail(rc, out, f"{scope.shown(u)}:{len(lines)}: scope {item}: stale: spec/scope.tsv:{n} gives its evidence")
    need(out.count("FAIL ") == 1, f"one problem expected:\n{out}")
    # a row for an item the scope does not have
    lines = lines_of(unmet.PATH) + [unmet.scope_row("cell upd_nand9_1 gds")]
    u = write(run, "unmet2.tsv", lines)
    rc, out = run_check(ctest, "--unmet", u)
    expect_fail(rc, out, f"{scope.shown(u)}:{len(lines)}: scope cell upd_nand9_1 gds: spec/scope.tsv has no item 'cell upd_nand9_1 gds'")


def malformed_scope_row_of_unmet_is_named(run, ctest):
    """Each malformed scope row of a copy of spec/unmet.tsv: unmet.read stops naming file:line, and
    `scope.py check` exits 2 with it; the pincap rows before it are read as before."""
    base = lines_of(unmet.PATH)
    i, n = line_of(base, unmet.scope_figure("figure answer"))
    cases = [("limit", "scope figure answer\t<= 1\tnot built\tspec/scope.tsv", "is not a scope row"),
             ("measured", "scope figure answer\tbuilt\t0\tspec/scope.tsv", "is not a scope row"),
             ("where", "scope figure answer\tbuilt\tnot built\tspec/unmet.tsv", "is not a scope row"),
             ("no_item", "scope\tbuilt\tnot built\tspec/scope.tsv", "is not a scope row"),
             ("double_space", "scope  figure answer\tbuilt\tnot built\tspec/scope.tsv", "single-space"),
             ("no_prefix", "figure answer\tbuilt\tnot built\tspec/scope.tsv", "its figure is 'scope <item>'"),
             ("fields", "scope figure answer\tbuilt\tnot built", "3 tab-separated fields"),
             ("twice", None, "listed twice (first on line")]
    for name, text, msg in cases:
        lines = list(base)
        if text is None:
            lines.append(base[i])
            at = len(lines)
        else:
            lines[i] = text
            at = n
        p = write(run, f"unmet_{name}.tsv", lines)
        _malformed_is_named(ctest, name, unmet.read, "--unmet", p, at, msg)
    rows = unmet.read()
    pin = [r for r in rows.values() if r.scope is None]
    need(pin and all(r.measured is not None for r in pin), "the committed pincap rows lost their measured figure")
    print(f"committed list: {len(pin)} figure row(s), {len(rows) - len(pin)} scope row(s)")


def release_refuses_with_only_a_scope_row(run, ctest):
    tree = os.path.join(run, "tree")
    os.makedirs(os.path.join(tree, "spec"))
    shutil.copy(os.path.join(REPO, "Makefile"), tree)
    shutil.copy(os.path.join(REPO, "spec", "cells.tsv"), os.path.join(tree, "spec"))
    write(tree, "spec/unmet.tsv", ["\t".join(unmet.HEADER), unmet.scope_row("cell upd_inv_1 datasheet")])
    rc, out = sh(["make", "release"], cwd=tree)
    print(out.rstrip())
    need(rc != 0 and "release refused" in out and "scope cell upd_inv_1 datasheet" in out, f"make release: exit {rc}:\n{out}")


def report_prints_every_unbuilt_item(run, ctest):
    """scripts/report.py's list of the items not built (grouped by kind and name) holds each item of
    the committed spec/unmet.tsv, and each line stays readable (at most 110 characters)."""
    sys.path.insert(0, os.path.join(REPO, "scripts"))
    import report
    items = list(unmet.scope_items(unmet.read()))
    out = report.scope_lines(items)
    print("\n".join(out))
    text = " ".join(l.strip() for l in out)
    for item in items:
        w = item.split(" ")
        need(" ".join(w[:2]) in text and " ".join(w[2:]) in text, f"'{item}' is not in the report's list")
    need(str(len(items)) in out[0], f"the count {len(items)} is not in '{out[0]}'")
    long = [l for l in out if len(l) > 110]
    need(not long, f"lines over 110 characters: {long}")


def check_fails_without_build_folder(run, ctest):
    rc, out = run_check(os.path.join(run, "no_build"))
    expect_fail(rc, out, "is not a ctest build folder", "not verified")
    empty = os.path.join(run, "empty_build")
    os.makedirs(empty)
    open(os.path.join(empty, "CTestTestfile.cmake"), "w").close()
    rc, out = run_check(empty)
    expect_fail(rc, out, "0 tests listed", "not verified")


def check_fails_without_ctest(run, ctest):
    bindir = os.path.join(run, "bin")              # a PATH with python and without ctest
    os.makedirs(bindir)
    os.symlink(PY, os.path.join(bindir, "python3"))
    rc, out = run_check(ctest, env={"PATH": bindir})
    expect_fail(rc, out, "ctest is not on PATH", "not verified")


CASES = {f.__name__: f for f in (
    committed_scope_passes_the_check, unbuilt_prints_the_items_with_evidence_dash,
    reader_reads_the_committed_file_with_its_comment_block,
    row_naming_test_ctest_does_not_list_fails_naming_it, row_naming_missing_file_fails_naming_it,
    built_cell_view_without_its_cell_fails, cell_of_cells_tsv_without_its_view_rows_fails,
    unbuilt_item_absent_from_unmet_fails, built_item_still_in_unmet_fails, malformed_scope_row_of_unmet_is_named,
    release_refuses_with_only_a_scope_row, report_prints_every_unbuilt_item, check_fails_without_build_folder, check_fails_without_ctest)}
for _k in READER_CASES:
    CASES[f"reader_names_file_line_of_{_k}"] = (lambda k: lambda run, ctest: reader_names_file_line(run, ctest, k))(_k)

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in CASES:
        sys.stderr.write(__doc__ + "cases: " + " ".join(CASES) + "\n")
        sys.exit(2)
    case, run, ctest = sys.argv[1], os.path.abspath(sys.argv[2]), os.path.abspath(sys.argv[3])
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    try:
        CASES[case](run, ctest)
    except AssertionError as e:
        print(f"FAIL {case}: {e}\n0 passed, 1 failed")
        sys.exit(1)
    print(f"PASS {case}\n1 passed, 0 failed")
