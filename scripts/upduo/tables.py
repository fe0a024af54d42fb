"""Readers for the committed tables: tech/<kit>.rules and spec/template.spec.

Both stop with ValueError naming file, line and the offending text on any malformed row; the
template reader also holds every key to the rule or definition that binds it (template_problems,
the same bounds and words as the generators' reader src/tech/template.cpp; docs/template.md).
"""
import math
import re

_NUM = re.compile(r"^-?\d+(\.\d+)?$")


def _rows(path):
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if line:
                yield n, line.split()


def read_rules(path):
    """Return (layers, rules): layers[name] = (gds_layer, gds_datatype); rules[id] = value_um."""
    layers, rules = {}, {}
    for n, f in _rows(path):
        kind = f[0]
        if kind == "layer":
            if len(f) != 4 or not f[2].isdigit() or not f[3].isdigit():
                raise ValueError(f"{path}:{n}: malformed layer row: {' '.join(f)}")
            if f[1] in layers:
                raise ValueError(f"{path}:{n}: layer '{f[1]}' defined twice")
            layers[f[1]] = (int(f[2]), int(f[3]))
        elif kind == "rule":
            if len(f) < 3 or not _NUM.match(f[2]):
                raise ValueError(f"{path}:{n}: malformed rule row: {' '.join(f)}")
            if f[1] in rules:
                raise ValueError(f"{path}:{n}: rule '{f[1]}' defined twice")
            rules[f[1]] = float(f[2])
        else:
            raise ValueError(f"{path}:{n}: unknown record '{kind}' (expected layer or rule)")
    return layers, rules


def _records(path):
    """{key: (value, line)} of a `<key> <number>` file; ValueError naming file:line on a bad row."""
    out = {}
    for n, f in _rows(path):
        if len(f) != 2 or not _NUM.match(f[1]):
            raise ValueError(f"{path}:{n}: malformed template row: {' '.join(f)}")
        if f[0] in out:
            raise ValueError(f"{path}:{n}: key '{f[0]}' defined twice")
        out[f[0]] = (float(f[1]), n)
    return out


def read_records(path):
    """Return dict key -> float of a `<key> <number>` file, syntax only (spec/pincap.spec; the
    template's definition check, which reports the bounds itself)."""
    return {k: v for k, (v, _) in _records(path).items()}


# The template's keys in file order; all but tracks and tap_distance are lengths on the rule grid.
TEMPLATE_KEYS = ("height", "site_width", "tracks", "track_pitch_y", "track_offset_y", "track_pitch_x",
                 "track_offset_x", "rail_width", "li_rail_width", "rail_mcon_pitch", "nwell_y", "nwell_ext_x",
                 "implant_y", "tap_implant_gap", "rail_implant_band", "tap_distance")
_NOT_LENGTHS = ("tracks", "tap_distance")


def read_template(path, rules_path=None):
    """Return dict key -> float (um) from spec/template.spec, held to the rule table (rules_path,
    default tech/<kit>.rules) and the library's definition as the generators' reader
    (src/tech/template.cpp) holds it: ValueError "<file>:<line>: <message>" on the first key
    that breaks its bound (template_problem), a missing or unknown key, or a length off the
    rule grid."""
    recs = _records(path)
    if rules_path is None:
        from .kit import rules_path as kit_rules
        rules_path = kit_rules()
    _, rules = read_rules(rules_path)
    problem = template_problem({k: v for k, (v, _) in recs.items()}, rules, rules_path)
    if problem:
        key, msg = problem
        raise ValueError(f"{path}:{recs[key][1]}: {msg}" if key in recs else f"{path}: {msg}")
    return {k: v for k, (v, _) in recs.items()}


def _g(x):
    return f"{x:g}"


def _um(nm):
    return f"{nm / 1000:g}"


class _Refused(Exception):
    pass


def template_problems(t, rules, rules_where="the rule table"):
    """Every bound template t breaks, [(key, message)] in checking order, when it has every key on
    the grid (else its first problem only): for a case, to show that it breaks only the bound it names."""
    out = []
    try:
        _check_template(t, rules, rules_where, out)
    except _Refused as e:
        return [e.args]
    return out


def template_problem(t, rules, rules_where="the rule table"):
    """(key, message) of the first problem of template t (key -> um) against rules (read_rules'
    values, um), or None: in the order src/tech/template.cpp checks them and in its words, a
    missing key, a length off the grid, an unknown key, then the bounds of docs/template.md
    ("What binds each key").  A rule the bounds need and rules lacks stops with ValueError
    naming it and rules_where."""
    try:
        _check_template(t, rules, rules_where)
    except _Refused as e:
        return e.args
    return None


def _check_template(t, rules, rules_where, collect=None):
    def rule_um(rid):
        if rid not in rules:
            raise ValueError(f"unknown rule '{rid}' (not in {rules_where})")
        return rules[rid]

    def rule(rid):
        v = rule_um(rid) * 1000
        if abs(v - round(v)) > 1e-6:
            raise ValueError(f"rule '{rid}' is not a whole number of nm")
        return round(v)

    grid = rule("grid")
    nm = {}
    for key in TEMPLATE_KEYS:
        if key not in t:
            raise _Refused(key, f"missing key '{key}'")
        if key in _NOT_LENGTHS:
            continue
        c = round(t[key] * 1000)
        if abs(t[key] * 1000 - c) > 1e-6 or c % grid:
            raise _Refused(key, f"'{key}' is off the {grid} nm grid")
        nm[key] = c
    for key in sorted(t):
        if key not in TEMPLATE_KEYS:
            raise _Refused(key, f"unknown key '{key}'")

    def fail(key, msg):
        if collect is None:
            raise _Refused(key, msg)
        collect.append((key, msg))

    H, S, PY, OY, PX, OX = (nm[k] for k in ("height", "site_width", "track_pitch_y", "track_offset_y",
                                            "track_pitch_x", "track_offset_x"))
    tracks = t["tracks"]
    # the definition: the cell is its tracks high
    if tracks != int(tracks) or tracks < 1:
        fail("tracks", f"tracks {_g(tracks)} is not a whole number of tracks (at least 1)")
    elif int(tracks) * PY != H:
        fail("height", f"height {_um(H)} is not tracks x track_pitch_y = {_g(tracks)} x {_um(PY)} = "
                       f"{_um(int(tracks) * PY)} (the definition: the cell is its tracks high)")
    # the one-site tap holds a tap one licon wide, the diff/tap edge keep-out clear of either edge
    b = max(rule("licon.1"), rule("difftap.1")) + 2 * (rule("difftap.3") // 2)
    if S < b:
        fail("site_width", f"site_width {_um(S)} is below max(licon.1, difftap.1) + difftap.3 = {_um(b)} "
                           f"(the one-site tap holds a tap one licon wide, difftap.3 / 2 clear of either edge)")
    b = max(rule("li.1") + rule("li.3"), rule("m1.1") + rule("m1.2"))
    if PY < b:
        fail("track_pitch_y", f"track_pitch_y {_um(PY)} is below max(li.1 + li.3, m1.1 + m1.2) = {_um(b)} "
                              f"(minimum-width li1 and met1 wires on neighbouring horizontal tracks)")
    if 2 * OY != PY:
        fail("track_offset_y", f"track_offset_y {_um(OY)} is not track_pitch_y / 2 = {_um(PY / 2)} (the tracks "
                               f"are symmetric about the cell's middle, as the engine mirrors a dual half's rows, "
                               f"and keep their pitch across a rail a flipped row shares)")
    if PX != S:
        fail("track_pitch_x", f"track_pitch_x {_um(PX)} is not site_width = {_um(S)} "
                              f"(the layout engine: one vertical track per site)")
    if 2 * OX != S:
        fail("track_offset_x", f"track_offset_x {_um(OX)} is not site_width / 2 = {_um(S / 2)} "
                               f"(the layout engine: the vertical tracks mid-site, also in a mirrored cell)")
    # the rails, centred on the cell edge: met1 over the edge track, li1 clear of the first free row
    for key, layer, lo_expr, lo, hi_expr, hi, why_lo, why_hi in (
            ("rail_width", "met1", "2 x track_offset_y + m1.1", 2 * OY + rule("m1.1"),
             "2 x (track_offset_y + track_pitch_y - m1.2) - m1.1", 2 * (OY + PY - rule("m1.2")) - rule("m1.1"),
             "the rail covers the edge met1 track with a m1.1 wire on it",
             "the rail keeps m1.2 from a m1.1 wire on the next met1 track"),
            ("li_rail_width", "li1", "max(li.1, ct.1 + 2 x ct.4)", max(rule("li.1"), rule("ct.1") + 2 * rule("ct.4")),
             "2 x (track_offset_y + track_pitch_y - li.3) - li.1", 2 * (OY + PY - rule("li.3")) - rule("li.1"),
             "the li1 rail is li.1 wide and encloses the rail mcons by ct.4",
             "the li1 rail keeps li.3 from an li.1 landing on the first track row above it")):
        w = nm[key]
        if w % (2 * grid):
            fail(key, f"{key} {_um(w)} puts the {layer} rail's edges, {_um(w / 2)} either side of the cell edge, "
                      f"off the {grid} nm grid (rule grid)")
        elif w < lo:
            fail(key, f"{key} {_um(w)} is below {lo_expr} = {_um(lo)} ({why_lo})")
        elif w > hi:
            fail(key, f"{key} {_um(w)} is above {hi_expr} = {_um(hi)} ({why_hi})")
    p = nm["rail_mcon_pitch"]
    b = rule("ct.1") + rule("ct.2")
    if p < b:
        fail("rail_mcon_pitch", f"rail_mcon_pitch {_um(p)} is below ct.1 + ct.2 = {_um(b)} (two mcons of one rail)")
    elif S % p and p % S:
        fail("rail_mcon_pitch", f"rail_mcon_pitch {_um(p)} neither divides site_width {_um(S)} nor is a whole "
                                f"multiple of it (every cell, mirrored or not, puts its rail mcons on one lattice "
                                f"of the row, so abutting cells' mcons keep ct.2)")
    # the implant edge encloses any diffusion the well rules let the engine draw
    NY, IY = nm["nwell_y"], nm["implant_y"]
    lo, hi = NY - rule("difftap.9") + rule("nsd.5a"), NY + rule("difftap.8") - rule("psd.5a")
    if not lo <= IY <= hi:
        fail("implant_y", f"implant_y {_um(IY)} is outside [nwell_y - difftap.9 + nsd.5a, nwell_y + difftap.8 - "
                          f"psd.5a] = [{_um(lo)}, {_um(hi)}] for nwell_y {_um(NY)} (n / p diffusion may come "
                          f"difftap.9 / difftap.8 from the n-well edge and keeps nsd.5a / psd.5a inside its implant)")
    E = nm["nwell_ext_x"]
    if S + 2 * E < rule("nwell.1"):
        fail("nwell_ext_x", f"nwell_ext_x {_um(E)} is below (nwell.1 - site_width) / 2 = "
                            f"{_um((rule('nwell.1') - S) / 2)} (the lone one-site tap's n-well, site_width + 2 x "
                            f"nwell_ext_x = {_um(S + 2 * E)} wide, must meet nwell.1)")
    b = max(rule("difftap.8"), rule("difftap.10")) - rule("difftap.3") // 2
    if E < b:
        fail("nwell_ext_x", f"nwell_ext_x {_um(E)} is below max(difftap.8, difftap.10) - difftap.3 / 2 = {_um(b)} "
                            f"(p diffusion or an n-tap difftap.3 / 2 from a row end keeps difftap.8 / difftap.10 "
                            f"of n-well)")
    G, B = nm["tap_implant_gap"], nm["rail_implant_band"]
    b = max(rule("nsd.2"), rule("psd.2"))
    if G < b:
        fail("tap_implant_gap", f"tap_implant_gap {_um(G)} is below max(nsd.2, psd.2) = {_um(b)} (a tap cell's "
                                f"own implant meets a logic neighbour's same implant corner to corner)")
    b = max(rule("nsd.1"), rule("psd.1"))
    area = max(rule_um(rid) for rid in ("nsd.10a", "psd.10a")) * 1e6
    if B < b:
        fail("rail_implant_band", f"rail_implant_band {_um(B)} is below max(nsd.1, psd.1) = {_um(b)} (each band "
                                  f"is an implant of its own at a lone one-site tap)")
    elif B * S < area:
        fail("rail_implant_band", f"rail_implant_band {_um(B)} gives a one-site band of {_g(B * S / 1e6)} um2, "
                                  f"below max(nsd.10a, psd.10a) = {_g(area / 1e6)} um2 (each band is an implant "
                                  f"of its own at a lone one-site tap)")
    tap_h = rule("licon.1") + 2 * rule("licon.7")
    for side, has, d1, d5 in (("psdm", IY - G - B, "psd.1", "psd.5a"), ("nsdm", H - B - IY - G, "nsd.1", "nsd.5a")):
        b = max(rule(d1), 2 * rule(d5) + tap_h)
        if has < b:
            fail("tap_implant_gap", f"tap_implant_gap {_um(G)} with rail_implant_band {_um(B)} and implant_y "
                                    f"{_um(IY)} leaves the tap cell's own {side} {_um(has)} high, below max({d1}, "
                                    f"2 x {d5} + licon.1 + 2 x licon.7) = {_um(b)} (its tap: one licon, licon.7 "
                                    f"of tap past it, {d5} inside the implant)")
    # latch-up: tapcell's pitch (docs/template.md, "Tap pitch")
    td = t["tap_distance"]
    TD = round(td * 1000)
    if 2 * TD < S:
        fail("tap_distance", f"tap_distance {_g(td)} is below site_width / 2 = {_um(S / 2)} (tapcell's pitch "
                             f"site_width x floor(2 x tap_distance / site_width) would hold no tap)")
    else:
        n = 2 * TD // S                 # tapcell's pitch P = n sites; a band has a tap every P / 2,
        P, dx = n * S, (n + 1) // 2 * S + S  # each on a site: P / 2 rounded up to a site, + the tap's site
        for lu, dy_expr, dy, what in (
                ("LU.2", "2 x nwell_y - difftap.9 - difftap.11", 2 * NY - rule("difftap.9") - rule("difftap.11"),
                 "p-well band", ),
                ("LU.3", "2 x (height - nwell_y) - difftap.8 - difftap.10",
                 2 * (H - NY) - rule("difftap.8") - rule("difftap.10"), "n-well band")):
            dy = max(dy, 0)
            d2 = dx * dx + dy * dy
            if d2 > rule(lu) ** 2:
                fail("tap_distance", f"tap_distance {_g(td)}: tapcell's pitch P = site_width x floor(2 x "
                                     f"tap_distance / site_width) = {_um(P)} leaves a diffusion up to sqrt((P / 2 up to a "
                                     f"site + site_width)^2 + dy^2) = {_um(math.floor(math.sqrt(d2) + 0.5))} from a tap "
                                     f"contact, dy = {dy_expr} = {_um(dy)} across the two rows of a {what}: past "
                                     f"{lu} = {_um(rule(lu))}")
