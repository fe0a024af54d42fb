"""Damaged copies of a generated GDS, for tests that prove the sign-off checks catch them.

Usage: damage.py KIND IN_GDS TOP OUT_GDS [CELL]
  spacing   two facing li1 shapes (the closest pair above li.3 whose facing edges overlap
            by at least li.1) brought to li.3 - 0.005 um by extending one of them
  spacing_at_rule   the same pair brought to exactly li.3 (just inside the limit: must pass)
  contact   the only licon of a gate's poly removed (the poly then floats; the input is cut)
  pin_contact  (damage.py pin_contact IN_GDS TOP OUT_GDS CELL PIN) every licon joining the li1 of
            input PIN (through its label) to a gate's poly removed: the pin reaches none of its gates
  drain     the li1 joining an n-diffusion contact and a p-diffusion contact (an inverter's
            output node) cut across, away from any li1 label (li1.pin shapes cut alike, and with
            CELL the top's own copies of them over each instance of CELL)
  welltie   every licon on an n-tap removed (the n-well is tied to nothing)
  npc_edge  the npc shape nearest the cell's left edge extended to npc.2/2 - 0.005 um from it, so
            only a mirrored abutment (left edge to left edge) brings two npc closer than npc.2
  npc_edge_at_rule  the same to exactly npc.2/2 (just inside: must pass)
  tap_implants_reach_rails  the tap's implants as before the rail bands (docs/template.md): psdm
            from the VGND edge up to implant_y - tap_implant_gap, nsdm from implant_y +
            tap_implant_gap up to the VPWR edge; across a shared rail under the mirrored pair
            they meet another cell's implant of the same type corner to corner
  narrow    one transistor 0.005 um (one grid step) narrower: the diffusion under its gate
            shrunk along the gate width at the crossed edge farther from the contacts
  pin_stub  (damage.py pin_stub IN_GDS TOP OUT_GDS CELL PIN LENGTH_UM) the li1 of input PIN
            extended by a stub li.1 wide and LENGTH_UM long, straight out of the pin along its
            own track: up or down its column or left or right along its row through the pin's
            label, whichever leaves the most room (li.3 from every other li1 shape, li.3 / 2 from
            the cell's left and right edges); exit 2 when the stub does not fit
npc_edge*, tap_implants_reach_rails, pin_stub and pin_contact need CELL (the cell whose definition changes).
Without CELL, TOP is flattened in the copy first; with CELL, the damage goes into that cell's own
definition and the hierarchy stays (Magic's R+C extraction crashes on a flattened row whose body
pins the taps tie to the rails).  Shapes are found from the layers (tech/<kit>.rules), never
from coordinates.  Prints one line saying what was changed; exit 2 when no such shape exists.
"""
import os
import sys

import klayout.db as db

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, REPO)
from scripts.upduo import kit  # noqa: E402
from scripts.upduo.tables import read_rules, read_template  # noqa: E402


class Damage:
    def __init__(self, gds, top, cell=None):
        self.layers, self.rules = read_rules(kit.rules_path())
        self.ly = db.Layout()
        self.ly.read(gds)
        for name in (top, cell):
            if name and self.ly.cell(name) is None:
                raise ValueError(f"no cell '{name}' in {gds}")
        # the cell damaged and the arrangement holding it (None when TOP itself is damaged)
        self.parent = self.ly.cell(top) if cell and cell != top else None
        if cell:
            self.top = self.ly.cell(cell)   # damage the cell's own definition, keep the hierarchy
        else:
            self.top = self.ly.cell(top)
            self.top.flatten(-1, True)
        self.dbu = self.ly.dbu

    def idx(self, name):
        return self.ly.layer(*self.layers[name])

    def region(self, name):
        return db.Region(self.top.shapes(self.idx(name))).merged()

    def um(self, v):
        return round(v / self.dbu)

    def label_points(self, name):
        return [db.Point(s.text.x, s.text.y) for s in self.top.shapes(self.idx(name)).each() if s.is_text()]

    # -- a: spacing ---------------------------------------------------------------------------
    def spacing_at_rule(self):
        return self.spacing(margin=0.0)

    def spacing(self, layer="li1", rule="li.3", width_rule="li.1", margin=0.005):
        r = self.region(layer)
        rule_d, width = self.um(self.rules[rule]), self.um(self.rules[width_rule])
        target = rule_d - self.um(margin)
        best = None
        for ep in r.isolated_check(rule_d + self.um(1.0), False, db.Metrics.Projection).each():
            e1, e2 = ep.first, ep.second
            if e1.dx() == 0 and e2.dx() == 0:            # vertical edges, gap along x
                lo = max(min(e1.p1.y, e1.p2.y), min(e2.p1.y, e2.p2.y))
                hi = min(max(e1.p1.y, e1.p2.y), max(e2.p1.y, e2.p2.y))
                gap = abs(e2.p1.x - e1.p1.x)
            elif e1.dy() == 0 and e2.dy() == 0:          # horizontal edges, gap along y
                lo = max(min(e1.p1.x, e1.p2.x), min(e2.p1.x, e2.p2.x))
                hi = min(max(e1.p1.x, e1.p2.x), max(e2.p1.x, e2.p2.x))
                gap = abs(e2.p1.y - e1.p1.y)
            else:
                continue
            if gap <= target or gap < rule_d or hi - lo < width:
                continue
            key = (gap, -(hi - lo), e1.p1.x, e1.p1.y)
            if best is None or key < best[0]:
                best = (key, e1, e2, lo, hi, gap)
        if best is None:
            raise LookupError(f"no {layer} pair at or above {rule} with facing edges of {width_rule}")
        _, e1, e2, lo, hi, gap = best
        grow = gap - target
        if e1.dx() == 0:
            x1, x2 = e1.p1.x, e2.p1.x
            step = grow if x2 > x1 else -grow
            box = db.Box(min(x1, x1 + step), lo, max(x1, x1 + step), hi)
        else:
            y1, y2 = e1.p1.y, e2.p1.y
            step = grow if y2 > y1 else -grow
            box = db.Box(lo, min(y1, y1 + step), hi, max(y1, y1 + step))
        self.top.shapes(self.idx(layer)).insert(box)
        after = self.region(layer).isolated_check(rule_d + 1, False, db.Metrics.Projection)
        if not any(ep.distance() == target for ep in after.each()):
            raise LookupError(f"extension {box} did not leave a {target * self.dbu:.3f} um gap")
        return (f"{layer}: gap {gap * self.dbu:.3f} um at ({box.center().x * self.dbu:.3f}, "
                f"{box.center().y * self.dbu:.3f}) narrowed to {target * self.dbu:.3f} um "
                f"({rule} {self.rules[rule]} - {margin}) by {box}")

    # -- b: the only contact of a gate --------------------------------------------------------
    def contact(self):
        poly, diff, tap = self.region("poly"), self.region("diff"), self.region("tap")
        licon_shapes = self.top.shapes(self.idx("licon1"))
        licons = db.Region(licon_shapes)
        poly_licons = licons.interacting(poly).not_interacting(diff).not_interacting(tap)
        cands = []
        for p in poly.each():
            pr = db.Region(p)
            if (pr & diff).is_empty():
                continue                               # not a gate poly
            mine = poly_licons.interacting(pr)
            if mine.count() == 1:
                c = next(iter(mine.each()))
                cands.append((c.bbox().left, c.bbox().bottom, c))
        if not cands:
            raise LookupError("no gate poly with exactly one licon")
        cands.sort(key=lambda t: (t[0], t[1]))
        victim = cands[0][2]
        gone = 0
        for s in list(licon_shapes.each()):
            if db.Region(s.polygon).interacting(db.Region(victim)).count():
                licon_shapes.erase(s)
                gone += 1
        return (f"licon1: removed the only poly contact of a gate at "
                f"({victim.bbox().center().x * self.dbu:.3f}, {victim.bbox().center().y * self.dbu:.3f}) "
                f"({gone} shape)")

    def pin_contact(self, pin):
        """Every licon between the li1 of input PIN (the li1 piece under its one label) and gate
        poly (poly over diffusion somewhere) removed, so the pin reaches none of its gates."""
        pts = [db.Point(s.text.x, s.text.y) for s in self.top.shapes(self.idx("li1.label")).each()
               if s.is_text() and s.text.string == pin]
        if len(pts) != 1:
            raise LookupError(f"{len(pts)} li1 labels '{pin}' in {self.top.name} (want one)")
        p = pts[0]
        mine = self.region("li1").interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        if mine.count() != 1:
            raise LookupError(f"label {pin} is on {mine.count()} li1 shapes")
        poly, diff, tap = self.region("poly"), self.region("diff"), self.region("tap")
        gates = poly.interacting(diff)
        shapes = self.top.shapes(self.idx("licon1"))
        gone = []
        for s in list(shapes.each()):
            r = db.Region(s.polygon)
            if r.interacting(mine).is_empty() or r.interacting(gates).is_empty() \
                    or not r.interacting(diff).is_empty() or not r.interacting(tap).is_empty():
                continue
            gone.append(s.polygon.bbox().center())
            shapes.erase(s)
        if not gone:
            raise LookupError(f"pin {pin}: no licon between its li1 and a gate's poly")
        return (f"licon1: removed {len(gone)} poly contact(s) of pin {pin} at " +
                ", ".join(f"({c.x * self.dbu:.3f}, {c.y * self.dbu:.3f})" for c in gone))

    # -- c: the output node between n and p drains --------------------------------------------
    def drain(self):
        li, diff, nwell = self.region("li1"), self.region("diff"), self.region("nwell")
        licons = db.Region(self.top.shapes(self.idx("licon1")))
        ndiff, pdiff = diff - nwell, diff & nwell
        n_con, p_con = licons.interacting(ndiff), licons.interacting(pdiff)
        labels = self.label_points("li1.label")
        h = self.um(self.rules["li.3"])
        margin = self.um(0.01)
        for P in sorted(li.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            pr = db.Region(P)
            n_in, p_in = n_con.inside(pr), p_con.inside(pr)
            if n_in.is_empty() or p_in.is_empty():
                continue
            nb, pb = n_in.bbox(), p_in.bbox()
            if nb.top <= pb.bottom or pb.top <= nb.bottom:      # separated in y: cut across y
                lo, hi = (nb.top, pb.bottom) if nb.top <= pb.bottom else (pb.top, nb.bottom)
                axis = "y"
            elif nb.right <= pb.left or pb.right <= nb.left:
                lo, hi = (nb.right, pb.left) if nb.right <= pb.left else (pb.right, nb.left)
                axis = "x"
            else:
                continue
            if hi - lo < h + 2 * margin:
                continue
            bb = P.bbox()
            mid = (lo + hi - h) // 2
            starts = sorted(range(lo + margin, hi - h - margin + 1, self.um(0.005)), key=lambda s: abs(s - mid))
            for s in starts:
                band = db.Box(bb.left - 1, s, bb.right + 1, s + h) if axis == "y" else \
                    db.Box(s, bb.bottom - 1, s + h, bb.top + 1)
                grown = band.enlarged(margin, margin)
                if any(grown.contains(p) for p in labels):
                    continue
                cut = pr & db.Region(band)
                rest = pr - cut      # this connection's own li1, cut: its pieces must part the drains
                # Magic reads li1.pin (67/16) as li1 too: the pin annotation is cut with it; and
                # an arrangement's own copy of the cell's pin shapes (li1 and li1.pin in the top
                # cell over each instance) is cut alike, or it would bridge the cut in the flat
                # geometry (the R+C extraction is flat: flow/signoff/README.md trap 12).
                for name in ("li1", "li1.pin"):
                    shapes = self.top.shapes(self.idx(name))
                    kept = db.Region(shapes) - cut
                    shapes.clear()
                    shapes.insert(kept)
                    if self.parent is not None:
                        pcut = db.Region()
                        for inst in self.parent.each_inst():
                            if inst.cell_index == self.top.cell_index():
                                pcut += cut.transformed(inst.cplx_trans)
                        self.subtract(self.parent.shapes(self.idx(name)), pcut)
                joined = [q for q in rest.each()
                          if not n_con.inside(db.Region(q)).is_empty() and not p_con.inside(db.Region(q)).is_empty()]
                if joined:
                    raise LookupError(f"cut {band} left the drains joined")
                return (f"li1: cut {h * self.dbu:.3f} um across the n/p drain connection at "
                        f"{axis} = {s * self.dbu:.3f}..{(s + h) * self.dbu:.3f} um "
                        f"(li1 from {bb})")
        raise LookupError("no li1 shape joining n- and p-diffusion contacts with room for a cut")

    def subtract(self, shapes, cut):
        """Each shape of SHAPES that CUT touches replaced by what is left of it, as rectangles (a
        top cell's pin shapes keep their port in Magic only as rectangles: flow/signoff/README.md
        trap 11); the other shapes stay as they are."""
        for sh in list(shapes.each()):
            r = db.Region(sh.polygon)
            if (r & cut).is_empty():
                continue
            shapes.erase(sh)
            for q in (r - cut).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
                if not q.is_box():
                    raise LookupError(f"the rest of {sh.polygon} after the cut is not rectangles")
                shapes.insert(q.bbox())

    # -- d: the n-well ties ---------------------------------------------------------------------
    def welltie(self):
        """Every licon on a tap inside the n-well removed: the n-well is then tied to nothing."""
        tap, nwell = self.region("tap"), self.region("nwell")
        ntap = tap & nwell
        shapes = self.top.shapes(self.idx("licon1"))
        gone = 0
        for s in list(shapes.each()):
            if not (db.Region(s.polygon) & ntap).is_empty():
                shapes.erase(s)
                gone += 1
        if not gone:
            raise LookupError("no licon on an n-tap")
        return f"licon1: removed all {gone} n-tap contacts"

    # -- e: edges only a mirrored abutment brings together --------------------------------------
    def cell_box(self):
        b = db.Region(self.top.shapes(self.idx("prBoundary"))).bbox()
        if b.empty():
            raise LookupError(f"cell {self.top.name} has no prBoundary")
        return b

    def npc_edge_at_rule(self):
        return self.npc_edge(margin=0.0)

    def npc_edge(self, margin=0.005):
        npc = self.region("npc")
        if npc.is_empty():
            raise LookupError(f"cell {self.top.name} has no npc")
        left = self.cell_box().left
        target = left + self.um(self.rules["npc.2"] / 2 - margin)
        p = min(npc.each(), key=lambda q: (q.bbox().left, q.bbox().bottom))
        b = p.bbox()
        if b.left < target:
            raise LookupError(f"npc at {b.left * self.dbu:.3f} um is already past {target * self.dbu:.3f} um")
        box = db.Box(target, b.bottom, b.right, b.top)
        self.top.shapes(self.idx("npc")).insert(box)
        return (f"npc: left edge {(b.left - left) * self.dbu:.3f} um from the cell edge moved to "
                f"{(target - left) * self.dbu:.3f} um (npc.2 {self.rules['npc.2']} / 2 - {margin})")

    def tap_implants_reach_rails(self):
        t = read_template(os.path.join(REPO, "spec", "template.spec"))
        b = self.cell_box()
        ylo, yhi = self.um(t["implant_y"] - t["tap_implant_gap"]), self.um(t["implant_y"] + t["tap_implant_gap"])
        for name, box in (("psdm", db.Box(b.left, b.bottom, b.right, ylo)),
                          ("nsdm", db.Box(b.left, yhi, b.right, b.top))):
            shapes = self.top.shapes(self.idx(name))
            shapes.clear()
            shapes.insert(box)
        return (f"nsdm/psdm of {self.top.name}: psdm {b.bottom * self.dbu:.3f}..{ylo * self.dbu:.3f} um, "
                f"nsdm {yhi * self.dbu:.3f}..{b.top * self.dbu:.3f} um (no rail bands)")

    # -- f: one transistor one grid step narrower ---------------------------------------------
    def narrow(self, step=0.005):
        """The diffusion of one gate (the lowest, then leftmost) shrunk by one grid step along the
        gate width: the whole edge the poly crosses when the diffusion carries that gate only,
        else a strip under that gate alone.  Of the two crossed edges, the one farther from the
        diffusion's contacts is moved."""
        diff, poly, nwell = self.region("diff"), self.region("poly"), self.region("nwell")
        licons = db.Region(self.top.shapes(self.idx("licon1")))
        d = self.um(step)
        for P in sorted(diff.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
            bb = P.bbox()
            gates = sorted((g.bbox() for g in (db.Region(P) & poly).each()), key=lambda b: (b.left, b.bottom))
            cons = licons.inside(db.Region(P))
            for g in gates:
                if g.bottom == bb.bottom and g.top == bb.top:          # width along y
                    width = g.height()
                    span = (bb.left, bb.right) if len(gates) == 1 else (g.left, g.right)
                    room_top = bb.top - max((c.bbox().top for c in cons.each()), default=bb.bottom)
                    room_bot = min((c.bbox().bottom for c in cons.each()), default=bb.top) - bb.bottom
                    side, room = ("top", room_top) if room_top >= room_bot else ("bottom", room_bot)
                    strip = db.Box(span[0], bb.top - d, span[1], bb.top) if side == "top" else \
                        db.Box(span[0], bb.bottom, span[1], bb.bottom + d)
                elif g.left == bb.left and g.right == bb.right:        # width along x
                    width = g.width()
                    span = (bb.bottom, bb.top) if len(gates) == 1 else (g.bottom, g.top)
                    room_r = bb.right - max((c.bbox().right for c in cons.each()), default=bb.left)
                    room_l = min((c.bbox().left for c in cons.each()), default=bb.right) - bb.left
                    side, room = ("right", room_r) if room_r >= room_l else ("left", room_l)
                    strip = db.Box(bb.right - d, span[0], bb.right, span[1]) if side == "right" else \
                        db.Box(bb.left, span[0], bb.left + d, span[1])
                else:
                    continue
                shapes = self.top.shapes(self.idx("diff"))
                kept = db.Region(shapes) - db.Region(strip)
                shapes.clear()
                shapes.insert(kept)
                after = [h for h in (self.region("diff") & poly).each() if h.bbox().overlaps(g)]
                got = [h.bbox().height() if g.bottom == bb.bottom and g.top == bb.top else h.bbox().width()
                       for h in after]
                if got != [width - d]:
                    raise LookupError(f"narrowing the gate at {g} left widths {got}, not {width - d}")
                kind = "p" if not (db.Region(g) & nwell).is_empty() else "n"
                return (f"diff: the {kind}-diffusion gate at ({g.center().x * self.dbu:.3f}, "
                        f"{g.center().y * self.dbu:.3f}) narrowed from {width * self.dbu:.3f} to "
                        f"{(width - d) * self.dbu:.3f} um ({side} edge moved by {step} um over "
                        f"{(span[1] - span[0]) * self.dbu:.3f} um; contacts {room * self.dbu:.3f} um "
                        f"from it before)")
        raise LookupError("no diffusion fully crossed by a gate poly")

    # -- g: a pin's li1 made longer ---------------------------------------------------------------
    DIRECTIONS = ("up", "down", "right", "left")

    def pin_stub_room(self, pin):
        """{direction: (room_dbu, stub_box_of(length_dbu))} for the li1 of PIN: how far a stub
        li.1 wide may run straight out of the pin along its track through the label, keeping
        li.3 from every other li1 shape and li.3 / 2 from the cell's left and right edges."""
        pts = [db.Point(s.text.x, s.text.y) for s in self.top.shapes(self.idx("li1.label")).each()
               if s.is_text() and s.text.string == pin]
        if len(pts) != 1:
            raise LookupError(f"{len(pts)} li1 labels '{pin}' in {self.top.name} (want one)")
        p = pts[0]
        li = self.region("li1")
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        mine = li.interacting(probe)
        if mine.count() != 1:
            raise LookupError(f"label {pin} is on {mine.count()} li1 shapes")
        others = li - mine
        w, sp = self.um(self.rules["li.1"]), self.um(self.rules["li.3"])
        half = w // 2
        b = self.cell_box()
        xlo, xhi = b.left + sp // 2, b.right - sp // 2
        near = others.sized(sp - 1)          # a stub touching this breaks li.3
        out = {}
        for d in self.DIRECTIONS:
            if d in ("up", "down"):
                lane = db.Box(p.x - half, b.bottom, p.x + half, b.top)
            else:
                lane = db.Box(xlo, p.y - half, xhi, p.y + half)
            piece = [q for q in (mine & db.Region(lane)).each() if q.bbox().contains(p)]
            if len(piece) != 1:
                continue
            pb = piece[0].bbox()
            if d == "up":
                start, end = pb.top, b.top
                free = db.Box(lane.left, start, lane.right, end)
                block = [o.bbox().bottom for o in (near & db.Region(free)).each()]
                room = min(block + [end]) - start
                box = lambda n, s=start, l=lane: db.Box(l.left, s, l.right, s + n)
            elif d == "down":
                start, end = pb.bottom, b.bottom
                free = db.Box(lane.left, end, lane.right, start)
                block = [o.bbox().top for o in (near & db.Region(free)).each()]
                room = start - max(block + [end])
                box = lambda n, s=start, l=lane: db.Box(l.left, s - n, l.right, s)
            elif d == "right":
                start, end = pb.right, xhi
                free = db.Box(start, lane.bottom, end, lane.top)
                block = [o.bbox().left for o in (near & db.Region(free)).each()]
                room = min(block + [end]) - start
                box = lambda n, s=start, l=lane: db.Box(s, l.bottom, s + n, l.top)
            else:
                start, end = pb.left, xlo
                free = db.Box(end, lane.bottom, start, lane.top)
                block = [o.bbox().right for o in (near & db.Region(free)).each()]
                room = start - max(block + [end])
                box = lambda n, s=start, l=lane: db.Box(s - n, l.bottom, s, l.top)
            grid = self.um(self.rules["grid"])
            out[d] = (max(0, room) // grid * grid, box)
        if not out:
            raise LookupError(f"pin {pin}: no straight li1 piece through its label")
        return out

    def pin_stub_best(self, pin):
        """(direction, room_um) of the direction with the most room (ties in DIRECTIONS order)."""
        rooms = self.pin_stub_room(pin)
        d = max(rooms, key=lambda k: (rooms[k][0], -self.DIRECTIONS.index(k)))
        return d, rooms[d][0] * self.dbu

    def pin_stub(self, pin, length_um):
        d, room = self.pin_stub_best(pin)
        n = self.um(length_um)
        grid = self.um(self.rules["grid"])
        if n <= 0 or n % grid:
            raise LookupError(f"stub length {length_um} um is not a positive multiple of the grid")
        if n * self.dbu > room + 1e-9:
            raise LookupError(f"pin {pin}: a {length_um} um stub does not fit (room {room:.3f} um, {d})")
        b = self.pin_stub_room(pin)[d][1](n)
        self.top.shapes(self.idx("li1")).insert(b)
        return (f"li1 of pin {pin} in {self.top.name}: stub {length_um:.3f} um {d} "
                f"({b.left * self.dbu:.3f} {b.bottom * self.dbu:.3f} {b.right * self.dbu:.3f} "
                f"{b.top * self.dbu:.3f}; room {room:.3f} um)")

    def write(self, out):
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        self.ly.write(out)


KINDS = ("spacing", "spacing_at_rule", "contact", "drain", "welltie", "narrow", "npc_edge", "npc_edge_at_rule",
         "tap_implants_reach_rails", "pin_stub", "pin_contact")
PIN_KINDS = {"pin_stub": 8, "pin_contact": 7}   # kinds with CELL PIN [...]: argv length


def main(argv):
    kind = argv[1] if len(argv) > 1 else None
    plain = [k for k in KINDS if k not in PIN_KINDS]
    ok = (kind in PIN_KINDS and len(argv) == PIN_KINDS[kind]) or (kind in plain and len(argv) in (5, 6))
    if not ok:
        sys.stderr.write(f"usage: damage.py {'|'.join(plain)} IN_GDS TOP OUT_GDS [CELL]\n"
                         f"       damage.py pin_stub IN_GDS TOP OUT_GDS CELL PIN LENGTH_UM\n"
                         f"       damage.py pin_contact IN_GDS TOP OUT_GDS CELL PIN\n")
        return 2
    gds, top, out = argv[2:5]
    cell = argv[5] if len(argv) >= 6 else None
    try:
        kit.require()
        d = Damage(gds, top, cell)
        if kind == "pin_stub":
            what = d.pin_stub(argv[6], float(argv[7]))
        elif kind == "pin_contact":
            what = d.pin_contact(argv[6])
        else:
            what = getattr(d, kind)()
    except (kit.KitError, ValueError, LookupError, OSError, RuntimeError) as e:
        sys.stderr.write(f"damage.py: {kind} on {top}: {e}\n")
        return 2
    d.write(out)
    print(f"damage.py: {kind} on {top}: {what}")
    return 0


if __name__ == "__main__":
    kit.guard("damage.py")
    sys.exit(main(sys.argv))
