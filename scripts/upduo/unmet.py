"""The one reader of spec/unmet.tsv: everything the library has not yet met or built.

The guide: one list holds every figure not yet met and every deliverable the library promises
(spec/scope.tsv) and has not built; CI prints it, nothing else may be skipped, and `make release`
refuses while the list has a row.  A limit not met is a row here, never a skipped or loosened
test: the gate's own report still says FAIL, and the test that runs the gate passes only while the
measured figure equals the recorded one (a test's own tolerance).

File format (tab separated, UTF-8): the header line, then one row per figure; no comments, no
blank lines between rows (`make release` and .ci/run count every line after the header):

    figure<TAB>limit<TAB>measured<TAB>where

  figure    name of the figure, words separated by single spaces, unique in the file; per gate:
              pincap_ratio <cell> <pin> <corner>     (flow/signoff/pincap.py, spec/pincap.spec)
              scope <item>                           (an item of spec/scope.tsv not yet built)
  limit     "<op> <number>[ <unit>]", op one of <= < >= >: the limit the figure must meet
            (pincap_ratio: "<= 1.25", ratio_max of spec/pincap.spec); scope rows: "built"
  measured  the figure as last measured, "<number>[ <unit>]", a plain decimal number in the
            limit's unit (pincap_ratio: the ratio with 4 decimals, no unit); scope rows: "not built"
  where     the repository path of the report that gives the figure (no spaces); scope rows:
            "spec/scope.tsv"

A scope row has exactly that form (scope_row below), one per item of spec/scope.tsv whose evidence
is "-" (scripts/upduo/scope.py checks both lists against each other); a figure whose first word is
"scope" in any other form is refused.  Any other line is a ValueError naming file:line.
"""
import os
import re

from .kit import REPO

PATH = os.path.join(REPO, "spec", "unmet.tsv")
HEADER = ("figure", "limit", "measured", "where")
OPS = ("<=", "<", ">=", ">")

_FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*( [^ \t]+)*$")
_UNIT = r"( [A-Za-z%][A-Za-z0-9%/]*)?"
_MEASURED = re.compile(r"^(-?\d+(?:\.\d+)?)" + _UNIT + "$")
_LIMIT = re.compile(r"^(<=|<|>=|>) (-?\d+(?:\.\d+)?)" + _UNIT + "$")

# rows of spec/scope.tsv's items not yet built: "scope <item>", built, not built, spec/scope.tsv
SCOPE = "scope"
SCOPE_LIMIT = "built"
SCOPE_MEASURED = "not built"
SCOPE_WHERE = "spec/scope.tsv"


class Row:
    """One figure not yet met: figure, limit (text), measured (float, the limit's unit),
    measured_text, where, line; scope: the spec/scope.tsv item of a scope row (measured None),
    else None."""

    def __init__(self, figure, limit, measured_text, where, line):
        self.figure, self.limit, self.where, self.line = figure, limit, where, line
        self.measured_text = measured_text
        self.scope = scope_item(figure)
        self.measured = None if self.scope is not None else float(_MEASURED.match(measured_text).group(1))

    def __repr__(self):
        return f"Row({self.figure!r}, {self.limit!r}, {self.measured_text!r}, {self.where!r})"

    def text(self):
        if self.scope is not None:
            return f"{self.figure}: {self.measured_text} ({self.where})"
        return f"{self.figure}: limit {self.limit}, measured {self.measured_text} ({self.where})"


def parse_limit(text):
    """(op, value, unit) of a limit "<op> <number>[ <unit>]" (unit "" when none); ValueError
    otherwise."""
    m = _LIMIT.match(text)
    if not m:
        raise ValueError(f"limit '{text}' is not '<op> <number>[ <unit>]' with op one of {' '.join(OPS)}")
    return m.group(1), float(m.group(2)), (m.group(3) or "").strip()


def meets(limit, value):
    """True when value (in the limit's unit) meets the limit text ("<= 1.25": value <= 1.25)."""
    op, v, _ = parse_limit(limit)
    return {"<=": value <= v, "<": value < v, ">=": value >= v, ">": value > v}[op]


def compare(row, measured, tol):
    """'same' when |measured - recorded| <= tol (absolute; compared to 1e-6 so that figures read
    from a report at its printed precision compare exactly), else 'worse' (further on the failing
    side of the row's limit) or 'better'."""
    d = round(measured - row.measured, 6)
    if abs(d) <= tol:
        return "same"
    op = parse_limit(row.limit)[0]
    higher_is_worse = op in ("<=", "<")
    return "worse" if (d > 0) == higher_is_worse else "better"


def read(path=PATH):
    """{figure: Row} in file order.  ValueError naming file:line for a malformed file."""
    rows = {}
    with open(path, encoding="utf-8", newline="") as f:
        lines = f.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise ValueError(f"{path}:1: empty file: want the header {' '.join(HEADER)} (tab separated)")
    for n, raw in enumerate(lines, 1):
        where = f"{path}:{n}"
        if raw.endswith("\r"):
            raise ValueError(f"{where}: carriage return at the end of the line")
        fields = raw.split("\t")
        if n == 1:
            if tuple(fields) != HEADER:
                raise ValueError(f"{where}: header is '{raw}', want '{chr(9).join(HEADER)}' (tab separated)")
            continue
        if len(fields) != len(HEADER):
            raise ValueError(f"{where}: {len(fields)} tab-separated fields, want {len(HEADER)} "
                             f"({' '.join(HEADER)}): '{raw}'")
        figure, limit, measured, rpt = fields
        if not _FIGURE.match(figure):
            raise ValueError(f"{where}: figure '{figure}' is not a name followed by single-space separated words")
        if figure.split(" ")[0] == SCOPE:
            if (scope_item(figure) is None or (limit, measured, rpt) != (SCOPE_LIMIT, SCOPE_MEASURED, SCOPE_WHERE)):
                raise ValueError(f"{where}: '{figure}' (limit '{limit}', measured '{measured}', where '{rpt}') "
                                 f"is not a scope row: want 'scope <item>', limit '{SCOPE_LIMIT}', "
                                 f"measured '{SCOPE_MEASURED}', where '{SCOPE_WHERE}'")
            if figure in rows:
                raise ValueError(f"{where}: figure '{figure}' listed twice (first on line {rows[figure].line})")
            rows[figure] = Row(figure, limit, measured, rpt, n)
            continue
        if (limit, measured, rpt) == (SCOPE_LIMIT, SCOPE_MEASURED, SCOPE_WHERE):
            raise ValueError(f"{where}: '{figure}' has a scope row's limit, measured and where: its figure is "
                             f"'{scope_figure('<item>')}'")
        try:
            unit = parse_limit(limit)[2]
        except ValueError as e:
            raise ValueError(f"{where}: {figure}: {e}") from None
        m = _MEASURED.match(measured)
        if not m:
            raise ValueError(f"{where}: {figure}: measured '{measured}' is not a plain decimal number [unit]")
        if (m.group(2) or "").strip() != unit:
            raise ValueError(f"{where}: {figure}: measured '{measured}' is not in the limit's unit "
                             f"'{unit or '(none)'}'")
        if not rpt or any(c.isspace() for c in rpt) or os.path.isabs(rpt):
            raise ValueError(f"{where}: {figure}: where '{rpt}' is not a repository path without spaces")
        if figure in rows:
            raise ValueError(f"{where}: figure '{figure}' listed twice (first on line {rows[figure].line})")
        row = Row(figure, limit, measured, rpt, n)
        if meets(limit, row.measured):
            raise ValueError(f"{where}: {figure}: measured {measured} meets its limit {limit}: not an unmet figure")
        rows[figure] = row
    return rows


# ---- the pin-capacitance gate's figures (flow/signoff/pincap.py) -------------------------------
def pincap_figure(cell, pin, corner):
    return f"pincap_ratio {cell} {pin} {corner}"


def pincap_limit(ratio_max):
    return f"<= {ratio_max:g}"


def pincap_where(cell, corner):
    return f"build/signoff/{cell}/pincap_{corner}.rpt"


def pincap_row(cell, pin, corner, ratio, ratio_max):
    """The file line of a pin above ratio_max, measured with 4 decimals."""
    return "\t".join((pincap_figure(cell, pin, corner), pincap_limit(ratio_max), f"{ratio:.4f}",
                      pincap_where(cell, corner)))


# ---- the items of spec/scope.tsv not yet built (scripts/upduo/scope.py) -------------------------
def scope_figure(item):
    return f"{SCOPE} {item}"


def scope_item(figure):
    """The item of a scope row's figure ("scope <item>", item one or more words), else None."""
    words = figure.split(" ")
    if words[0] != SCOPE or len(words) < 2 or "" in words:
        return None
    return figure[len(SCOPE) + 1:]


def scope_row(item):
    """The file line of an item of spec/scope.tsv not yet built."""
    return "\t".join((scope_figure(item), SCOPE_LIMIT, SCOPE_MEASURED, SCOPE_WHERE))


def scope_items(rows):
    """{item: Row} of the scope rows of read()'s rows, in file order."""
    return {r.scope: r for r in rows.values() if r.scope is not None}
