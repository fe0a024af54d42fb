"""The template spec (spec/template.spec) for scripts, in micrometres, plus the SITE name.

Also the two views written from the template alone (scripts/lef_views.py write-tech):
  views/lef/upduo.tlef    a technology LEF holding only our SITE (no layers: those stay the kit's)
  views/lef/upduo.tracks  routing tracks of li1/met1/met2 in the format of the kit's OpenLane
                          tracks.info: one `<layer> <X|Y> <offset> <pitch>` row per direction (um);
                          X rows give the vertical tracks (x offset, x pitch), Y rows the horizontal
and their readers (site_block, read_tracks) for the checks and the OpenROAD platform.
"""
import os
import re

from .kit import REPO
from .tables import read_template

SPEC = os.path.join(REPO, "spec", "template.spec")
SITE = "upduo_site"
TLEF = os.path.join(REPO, "views", "lef", "upduo.tlef")
TRACKS = os.path.join(REPO, "views", "lef", "upduo.tracks")
TRACK_LAYERS = ("li1", "met1", "met2")
_SITE_RE = re.compile(r"^SITE\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", re.M | re.S)


def load(path=SPEC):
    return read_template(path)


def track_points(t, width):
    """Track crossings (x, y) inside a cell of `width`, excluding the rail rows."""
    xs, x = [], t["track_offset_x"]
    while x < width:
        xs.append(round(x, 4))
        x += t["track_pitch_x"]
    ys = [round(t["track_offset_y"] + j * t["track_pitch_y"], 4) for j in range(int(t["tracks"]))]
    return [(x, y) for x in xs for y in ys]


def _need(t, keys, what):
    miss = [k for k in keys if k not in t]
    if miss:
        raise ValueError(f"template: {what} needs key(s) {', '.join(miss)}")


def tech_lef(t):
    """Text of views/lef/upduo.tlef: our SITE, site_width BY height of template t."""
    _need(t, ("site_width", "height"), "the SITE")
    return "\n".join([
        "# Upduo placement site, written from spec/template.spec by scripts/lef_views.py write-tech -- do not edit.",
        "# Only the SITE: layers and vias are the kit's (its technology LEF, read at build time; the",
        "# OpenROAD platform puts this SITE in place of the kit's, flow/platform/upduo/assemble.py).",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {t['site_width']:.3f} BY {t['height']:.3f} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        ""])


def track_rows(t):
    """[(layer, 'X'|'Y', offset, pitch)] of li1, met1, met2 from template t.

    li1: vertical tracks on the site columns, horizontal on the pin rows; met1 (horizontal) on the
    row grid both ways; met2 (vertical) on the site columns both ways."""
    _need(t, ("track_offset_x", "track_pitch_x", "track_offset_y", "track_pitch_y"), "the tracks")
    col = (t["track_offset_x"], t["track_pitch_x"])
    row = (t["track_offset_y"], t["track_pitch_y"])
    return [("li1", "X", *col), ("li1", "Y", *row),
            ("met1", "X", *row), ("met1", "Y", *row),
            ("met2", "X", *col), ("met2", "Y", *col)]


def tracks(t):
    """Text of views/lef/upduo.tracks."""
    head = ["# Upduo routing tracks, written from spec/template.spec by scripts/lef_views.py write-tech -- do not edit.",
            "# Format of the kit's OpenLane tracks.info: <layer> <X|Y> <offset> <pitch> in um; X = vertical",
            "# tracks (x offset, x pitch), Y = horizontal tracks.  Only li1, met1 and met2: the template",
            "# defines those.  met3..met5 are not listed; they keep the PITCH/OFFSET of the kit's technology LEF."]
    return "\n".join(head + [f"{l} {d} {o:g} {p:g}" for l, d, o, p in track_rows(t)]) + "\n"


def site_block(text, where="tech LEF"):
    """(name, block text 'SITE ..END name\\n', {"class", "symmetry", "size": (w, h)}) of the one SITE in text."""
    found = list(_SITE_RE.finditer(text))
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} SITE blocks (expected one)")
    m = found[0]
    props = {"class": None, "symmetry": None, "size": None}
    for stmt in m.group(2).split(";"):
        f = stmt.split()
        if not f:
            continue
        if f[0] == "CLASS":
            props["class"] = " ".join(f[1:])
        elif f[0] == "SYMMETRY":
            props["symmetry"] = " ".join(f[1:])
        elif f[0] == "SIZE" and len(f) == 4 and f[2] == "BY":
            try:
                props["size"] = (float(f[1]), float(f[3]))
            except ValueError:
                raise ValueError(f"{where}: SITE {m.group(1)}: malformed SIZE '{stmt.strip()}'")
    return m.group(1), m.group(0) + "\n", props


def read_tracks(path=TRACKS):
    """{(layer, 'X'|'Y'): (offset, pitch)} of a tracks file; ValueError naming file:line on a bad row."""
    out = {}
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            f_ = line.split()
            try:
                if len(f_) != 4 or f_[1] not in ("X", "Y"):
                    raise ValueError
                val = (float(f_[2]), float(f_[3]))
            except ValueError:
                raise ValueError(f"{path}:{n}: malformed tracks row: {line}")
            if (f_[0], f_[1]) in out:
                raise ValueError(f"{path}:{n}: {f_[0]} {f_[1]} given twice")
            out[(f_[0], f_[1])] = val
    return out
