"""The template spec (spec/template.spec) for scripts, in micrometres, plus the SITE name."""
import os

from .kit import REPO
from .tables import read_template

SPEC = os.path.join(REPO, "spec", "template.spec")
SITE = "upduo_site"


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
