"""Reading a placed design's DEF (the block flow's 6_final.def): units, rows and components.

The one DEF reader of the project (flow/block/check_flow.py, flow/block/check_taps.py).  It reads
what the block's checks need and stops with ValueError naming the file and the statement on
anything else it meets there:

  - ``UNITS DISTANCE MICRONS n ;`` (n a positive integer; required: a DEF without it gives
    positions in no known unit);
  - ``ROW name site x y orient ... ;`` (name, site, origin, orientation);
  - the ``COMPONENTS n ; ... END COMPONENTS`` section: ``- name master [+ ...] ;`` with at most
    one placement ``+ PLACED|FIXED|COVER ( x y ) orient`` or ``+ UNPLACED``; other ``+``
    attributes (SOURCE, WEIGHT, ...) are passed over; the count must equal the components listed;
  - the file ends with ``END DESIGN`` (a truncated file stops here).

Coordinates stay in DEF database units (integers); ``units`` converts them (x / units = um).
Orientations are returned as written; ORIENTS lists the eight DEF names, and an orientation
outside them stops the reader.
"""
import re

ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")
PLACEMENTS = ("PLACED", "FIXED", "COVER")
_INT = re.compile(r"^-?\d+$")


class Component:
    """One component: name (escapes as written, backslashes dropped), master, status (PLACED,
    FIXED, COVER, UNPLACED or None when the DEF gives no placement), x, y (DEF units, None when
    not placed) and orient (None when not placed)."""

    __slots__ = ("name", "master", "status", "x", "y", "orient")

    def __init__(self, name, master, status=None, x=None, y=None, orient=None):
        self.name, self.master, self.status = name, master, status
        self.x, self.y, self.orient = x, y, orient

    @property
    def placed(self):
        return self.status in PLACEMENTS

    def __repr__(self):
        return f"Component({self.name!r}, {self.master!r}, {self.status}, {self.x}, {self.y}, {self.orient})"


class Def:
    """design (name or None), units (DEF units per micron), rows [(name, site, x, y, orient)],
    components [Component] in the order of the file."""

    def __init__(self, design, units, rows, components):
        self.design, self.units, self.rows, self.components = design, units, rows, components


def _strip_comments(text):
    return "\n".join(line.split("#", 1)[0] for line in text.splitlines())


def _int(path, tok, what):
    if not _INT.match(tok):
        raise ValueError(f"{path}: {what}: '{tok}' is not an integer")
    return int(tok)


def _component(path, stmt):
    tok = stmt.split()
    if tok[0] != "-" or len(tok) < 3 or tok[2] == "+":
        raise ValueError(f"{path}: unreadable component: {' '.join(tok)[:60]}")
    name = tok[1].replace("\\", "")
    comp = Component(name, tok[2])
    i = 3
    while i < len(tok):
        if tok[i] != "+" or i + 1 >= len(tok):
            raise ValueError(f"{path}: component {name}: unreadable '{' '.join(tok[i:i + 3])}'")
        key = tok[i + 1]
        if key in PLACEMENTS or key == "UNPLACED":
            if comp.status is not None:
                raise ValueError(f"{path}: component {name}: placed twice")
            comp.status = key
            if key == "UNPLACED":
                i += 2
                continue
            pl = tok[i + 2:i + 7]
            if len(pl) < 5 or pl[0] != "(" or pl[3] != ")":
                raise ValueError(f"{path}: component {name}: unreadable placement "
                                 f"'{' '.join(tok[i + 1:i + 7])}' (want {key} ( x y ) orient)")
            comp.x = _int(path, pl[1], f"component {name} x")
            comp.y = _int(path, pl[2], f"component {name} y")
            if pl[4] not in ORIENTS:
                raise ValueError(f"{path}: component {name}: unknown orientation '{pl[4]}' "
                                 f"(DEF orientations: {' '.join(ORIENTS)})")
            comp.orient = pl[4]
            i += 7
        else:  # another attribute: skip to the next '+'
            i += 2
            while i < len(tok) and tok[i] != "+":
                i += 1
    return comp


def read(path):
    """The Def of PATH; ValueError on a statement it cannot read, OSError when unreadable."""
    with open(path, errors="replace") as f:
        text = _strip_comments(f.read())
    if not re.search(r"^\s*END\s+DESIGN\s*\Z", text, flags=re.M):
        raise ValueError(f"{path}: does not end with END DESIGN (truncated?)")
    m = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, flags=re.M)
    design = m.group(1) if m else None

    units = re.findall(r"^\s*UNITS\b([^;]*);", text, flags=re.M)
    if len(units) != 1:
        raise ValueError(f"{path}: {'no' if not units else len(units)} UNITS statement"
                         f"{'s' if units else ''} (want one: UNITS DISTANCE MICRONS n ;)")
    u = units[0].split()
    if len(u) != 3 or u[0] != "DISTANCE" or u[1] != "MICRONS" or not u[2].isdigit() or int(u[2]) <= 0:
        raise ValueError(f"{path}: unreadable units 'UNITS {' '.join(u)}' (want UNITS DISTANCE MICRONS n ;)")
    units = int(u[2])

    rows = []
    for m in re.finditer(r"^\s*ROW\s([^;]*);", text, flags=re.M):
        t = m.group(1).split()
        if len(t) < 5:
            raise ValueError(f"{path}: unreadable row: ROW {' '.join(t)[:60]}")
        if t[4] not in ORIENTS:
            raise ValueError(f"{path}: row {t[0]}: unknown orientation '{t[4]}'")
        rows.append((t[0], t[1], _int(path, t[2], f"row {t[0]} x"), _int(path, t[3], f"row {t[0]} y"), t[4]))

    m = re.search(r"^\s*COMPONENTS\s+(\S+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, flags=re.S | re.M)
    if not m:
        raise ValueError(f"{path}: no COMPONENTS section (COMPONENTS n ; ... END COMPONENTS)")
    count = _int(path, m.group(1), "COMPONENTS count")
    comps = [_component(path, stmt) for stmt in m.group(2).split(";") if stmt.split()]
    if len(comps) != count:
        raise ValueError(f"{path}: COMPONENTS {count} but {len(comps)} listed")
    return Def(design, units, rows, comps)
