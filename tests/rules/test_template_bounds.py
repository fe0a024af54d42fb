#!/usr/bin/env python3
"""Both template readers hold every key of spec/template.spec to the rule or definition that
binds it (docs/template.md, "What binds each key").

    test_template_bounds.py GEN CASE      GEN: the upduo-gen binary; CASE: a name of CASES below
    test_template_bounds.py GEN all       every case
    test_template_bounds.py - registered  every case has its ctest in tests/rules/tests.cmake

A case is a copy of the committed spec/template.spec (and, for one case, of the rule table) with a
few values substituted, written to build/run/rules/template_bounds/.  Both readers read it: the
generators' (src/tech/template.cpp, through `upduo-gen --template COPY --list`) and the scripts'
(scripts/upduo/tables.py read_template).  A case to accept must be accepted by both; a case to
refuse must be refused by both (upduo-gen exit 2), with one and the same message, "<copy>:<line>:
..." naming the damaged key, its value and the rule ids or definition of its bound, and must break
the bounds of one key only (tables.template_problems lists every bound a copy breaks); a bound
with two sides (the tap cell's psdm and nsdm, LU.2 and LU.3) has a case for each side.  Where a bound
can only be reached by moving keys that are tied to the damaged one (the site width and the vertical
tracks, the row pitch and the height), the case moves them together, so that only the named bound
breaks.
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
from upduo import kit, runs, tables  # noqa: E402

SPEC = os.path.join(kit.REPO, "spec", "template.spec")
CMAKE = os.path.join(HERE, "tests.cmake")

# Keys moved together so that only the named bound breaks (every other bound still holds).
SITE_043 = {"site_width": "0.43", "track_pitch_x": "0.43", "track_offset_x": "0.215", "rail_mcon_pitch": "0.43",
            "nwell_ext_x": "0.205", "rail_implant_band": "0.62", "tap_distance": "13.5"}
SITE_044 = {"site_width": "0.44", "track_pitch_x": "0.44", "track_offset_x": "0.22", "rail_mcon_pitch": "0.44",
            "nwell_ext_x": "0.20", "rail_implant_band": "0.605"}
SITE_072 = {"site_width": "0.72", "track_pitch_x": "0.72", "track_offset_x": "0.36", "rail_mcon_pitch": "0.72"}
SITE_084 = {"site_width": "0.84", "track_pitch_x": "0.84", "track_offset_x": "0.42", "rail_mcon_pitch": "0.84",
            "tap_distance": "13"}
ROW_033 = {"track_pitch_y": "0.33", "height": "3.96", "track_offset_y": "0.165", "nwell_y": "1.98", "implant_y": "1.98"}

# name -> (substitutions, None to accept | (damaged key, its value as written in the message, rule ids))
# Bounds the committed value sits on (track_pitch_y 0.34 = li.1 + li.3, rail_width 0.48,
# li_rail_width 0.17, nwell_ext_x 0.19, tap_implant_gap 0.38, rail_implant_band 0.58) have the
# committed template as their case just inside.
CASES = {
    "accepts_committed_template": ({}, None),
    # height, tracks: the definition (tracks x track_pitch_y = height)
    "refuses_height_4.085_not_tracks_x_pitch": ({"height": "4.085"}, ("height", "4.085", ["tracks x track_pitch_y"])),
    "refuses_height_4.075_not_tracks_x_pitch": ({"height": "4.075"}, ("height", "4.075", ["tracks x track_pitch_y"])),
    "accepts_height_written_4.080": ({"height": "4.080"}, None),
    "refuses_tracks_13_not_height_over_pitch": ({"tracks": "13"}, ("tracks", "13", ["tracks x track_pitch_y"])),
    "refuses_tracks_11_not_height_over_pitch": ({"tracks": "11"}, ("tracks", "11", ["tracks x track_pitch_y"])),
    "refuses_tracks_12.5_not_whole": ({"tracks": "12.5"}, ("tracks", "12.5", ["whole number"])),
    # site_width: the one-site tap (licon.1, difftap.1, difftap.3)
    "refuses_site_width_0.43_below_tap_site": (SITE_043, ("site_width", "0.43", ["licon.1", "difftap.1", "difftap.3"])),
    "accepts_site_width_0.44_just_inside_tap_site": (SITE_044, None),
    # the track grid: li.1 + li.3, m1.1 + m1.2; symmetric rows; the engine's vertical tracks
    "refuses_track_pitch_y_0.33_below_li1_pitch": (ROW_033, ("track_pitch_y", "0.33", ["li.1 + li.3", "m1.1 + m1.2"])),
    "refuses_track_offset_y_0.175_not_half_pitch": ({"track_offset_y": "0.175", "rail_width": "0.49"},
                                                    ("track_offset_y", "0.175", ["track_pitch_y / 2"])),
    "refuses_track_offset_y_0.165_not_half_pitch": ({"track_offset_y": "0.165"}, ("track_offset_y", "0.165", ["track_pitch_y / 2"])),
    "refuses_track_pitch_x_0.465_not_site": ({"track_pitch_x": "0.465"}, ("track_pitch_x", "0.465", ["site_width"])),
    "refuses_track_pitch_x_0.455_not_site": ({"track_pitch_x": "0.455"}, ("track_pitch_x", "0.455", ["site_width"])),
    "refuses_track_offset_x_0.235_not_mid_site": ({"track_offset_x": "0.235"}, ("track_offset_x", "0.235", ["site_width / 2"])),
    "refuses_track_offset_x_0.225_not_mid_site": ({"track_offset_x": "0.225"}, ("track_offset_x", "0.225", ["site_width / 2"])),
    # rail_width: covers the edge met1 track (m1.1), keeps m1.2 from the next; edges on the grid
    "refuses_rail_width_0.47_below_edge_track": ({"rail_width": "0.47"}, ("rail_width", "0.47", ["m1.1"])),
    "refuses_rail_width_0.61_past_next_track": ({"rail_width": "0.61"}, ("rail_width", "0.61", ["m1.2", "m1.1"])),
    "accepts_rail_width_0.60_just_inside_next_track": ({"rail_width": "0.60"}, None),
    "refuses_rail_width_0.485_edges_off_grid": ({"rail_width": "0.485"}, ("rail_width", "0.485", ["rule grid"])),
    # li_rail_width: li.1 and the mcon (ct.1, ct.4); li.3 from the first track row above; grid
    "refuses_li_rail_width_0.16_below_li1_width": ({"li_rail_width": "0.16"}, ("li_rail_width", "0.16", ["li.1", "ct.1", "ct.4"])),
    "refuses_li_rail_width_0.52_past_first_row": ({"li_rail_width": "0.52"}, ("li_rail_width", "0.52", ["li.3", "li.1"])),
    "accepts_li_rail_width_0.51_just_inside_first_row": ({"li_rail_width": "0.51"}, None),
    "refuses_li_rail_width_0.175_edges_off_grid": ({"li_rail_width": "0.175"}, ("li_rail_width", "0.175", ["rule grid"])),
    # rail_mcon_pitch: ct.1 + ct.2; one lattice with the site
    "refuses_rail_mcon_pitch_0.23_below_mcon_pitch": ({"rail_mcon_pitch": "0.23"}, ("rail_mcon_pitch", "0.23", ["ct.1 + ct.2"])),
    "refuses_rail_mcon_pitch_0.355_below_mcon_pitch_site_0.72": (dict(SITE_072, rail_mcon_pitch="0.355"),
                                                                ("rail_mcon_pitch", "0.355", ["ct.1 + ct.2"])),
    "accepts_rail_mcon_pitch_0.36_at_mcon_pitch_site_0.72": (dict(SITE_072, rail_mcon_pitch="0.36"), None),
    "refuses_rail_mcon_pitch_0.465_off_site_lattice": ({"rail_mcon_pitch": "0.465"}, ("rail_mcon_pitch", "0.465", ["site_width"])),
    "accepts_rail_mcon_pitch_0.92_two_sites": ({"rail_mcon_pitch": "0.92"}, None),
    # implant_y against nwell_y: difftap.9 / difftap.8 and nsd.5a / psd.5a
    "refuses_implant_y_1.82_below_n_diffusion_enclosure": ({"implant_y": "1.82"}, ("implant_y", "1.82", ["difftap.9", "nsd.5a"])),
    "accepts_implant_y_1.825_just_inside": ({"implant_y": "1.825"}, None),
    "refuses_implant_y_2.10_past_p_diffusion_enclosure": ({"implant_y": "2.10"}, ("implant_y", "2.1", ["difftap.8", "psd.5a"])),
    "accepts_implant_y_2.095_just_inside": ({"implant_y": "2.095"}, None),
    "refuses_nwell_y_1.98_below_p_diffusion_enclosure": ({"nwell_y": "1.98"}, ("nwell_y", "1.98", ["difftap.8", "psd.5a"])),
    "accepts_nwell_y_1.985_just_inside": ({"nwell_y": "1.985"}, None),
    "refuses_nwell_y_2.26_past_n_diffusion_enclosure": ({"nwell_y": "2.26"}, ("nwell_y", "2.26", ["difftap.9", "nsd.5a"])),
    "accepts_nwell_y_2.255_just_inside": ({"nwell_y": "2.255"}, None),
    # nwell_ext_x: the lone one-site tap's well (nwell.1); difftap.10 at a row end
    "refuses_nwell_ext_x_0.185_below_lone_tap_well": ({"nwell_ext_x": "0.185"}, ("nwell_ext_x", "0.185", ["nwell.1"])),
    "refuses_nwell_ext_x_0.04_below_row_end_ntap_site_0.84": (dict(SITE_084, nwell_ext_x="0.04"),
                                                             ("nwell_ext_x", "0.04", ["difftap.10", "difftap.3"])),
    "accepts_nwell_ext_x_0.045_at_row_end_ntap_site_0.84": (dict(SITE_084, nwell_ext_x="0.045"), None),
    # tap_implant_gap: nsd.2 / psd.2; room for the taps (psd.1, psd.5a, licon.1, licon.7)
    "refuses_tap_implant_gap_0.375_below_implant_spacing": ({"tap_implant_gap": "0.375"}, ("tap_implant_gap", "0.375", ["nsd.2", "psd.2"])),
    "refuses_tap_implant_gap_0.805_past_p_tap_room": ({"tap_implant_gap": "0.805", "implant_y": "2.035"},
                                                      ("tap_implant_gap", "0.805", ["psdm", "psd.1", "psd.5a", "licon.7"])),
    "refuses_tap_implant_gap_0.805_past_n_tap_room": ({"tap_implant_gap": "0.805", "implant_y": "2.045"},
                                                      ("tap_implant_gap", "0.805", ["nsdm", "nsd.1", "nsd.5a", "licon.7"])),
    "accepts_tap_implant_gap_0.80_just_inside_tap_room": ({"tap_implant_gap": "0.80"}, None),
    # rail_implant_band: nsd.10a / psd.10a, nsd.1 / psd.1, room for the taps
    "refuses_rail_implant_band_0.575_below_implant_area": ({"rail_implant_band": "0.575"}, ("rail_implant_band", "0.575", ["nsd.10a"])),
    "refuses_rail_implant_band_0.375_below_implant_width_site_0.72": (dict(SITE_072, rail_implant_band="0.375"),
                                                                     ("rail_implant_band", "0.375", ["nsd.1", "psd.1"])),
    "accepts_rail_implant_band_0.38_at_implant_width_site_0.72": (dict(SITE_072, rail_implant_band="0.38"), None),
    "refuses_rail_implant_band_1.005_past_p_tap_room": ({"rail_implant_band": "1.005", "implant_y": "2.035"},
                                                        ("rail_implant_band", "1.005", ["psdm", "psd.1", "psd.5a", "licon.7"])),
    "refuses_rail_implant_band_1.005_past_n_tap_room": ({"rail_implant_band": "1.005", "implant_y": "2.045"},
                                                        ("rail_implant_band", "1.005", ["nsdm", "nsd.1", "nsd.5a", "licon.7"])),
    "accepts_rail_implant_band_1.00_just_inside_tap_room": ({"rail_implant_band": "1.00"}, None),
    # tap_distance: tapcell's pitch against LU.2 / LU.3; a pitch that holds a tap
    "refuses_tap_distance_14.03_past_lu": ({"tap_distance": "14.03"}, ("tap_distance", "14.03", ["LU.2"])),
    "accepts_tap_distance_14.025_just_inside_lu": ({"tap_distance": "14.025"}, None),
    "refuses_tap_distance_16_past_lu": ({"tap_distance": "16"}, ("tap_distance", "16", ["LU.2"])),
    "refuses_tap_distance_14.03_past_lu.2_nwell_y_2.46": ({"tap_distance": "14.03", "nwell_y": "2.46", "implant_y": "2.43"},
                                                         ("tap_distance", "14.03", ["LU.2", "difftap.9", "difftap.11"])),
    "accepts_tap_distance_14.025_just_inside_lu.2_nwell_y_2.46": ({"tap_distance": "14.025", "nwell_y": "2.46",
                                                                   "implant_y": "2.43"}, None),
    "refuses_tap_distance_14.03_past_lu.3_nwell_y_1.64": ({"tap_distance": "14.03", "nwell_y": "1.64", "implant_y": "1.68"},
                                                         ("tap_distance", "14.03", ["LU.3", "difftap.8", "difftap.10"])),
    "accepts_tap_distance_14.025_just_inside_lu.3_nwell_y_1.64": ({"tap_distance": "14.025", "nwell_y": "1.64",
                                                                   "implant_y": "1.68"}, None),
    "refuses_tap_distance_0.225_below_one_tap": ({"tap_distance": "0.225"}, ("tap_distance", "0.225", ["site_width / 2"])),
    "accepts_tap_distance_0.23_one_tap": ({"tap_distance": "0.23"}, None),
    # the inputs taken away: a key, a rule a bound needs
    "refuses_template_without_tap_distance": ({"tap_distance": None}, ("tap_distance", "", ["missing key"])),
    "refuses_rule_table_without_lu.2": ({"rules:LU.2": None}, ("LU.2", "", ["unknown rule"])),
}


class CaseFailed(Exception):
    pass


def write_copy(name, subs):
    """(template copy, rule table copy) for the case, each written to the run folder."""
    d = runs.run_dir("rules", "template_bounds")
    with open(SPEC) as f:
        text = f.read()
    with open(kit.rules_path()) as f:
        rules = f.read()
    for key, value in subs.items():
        if key.startswith("rules:"):
            rules, n = re.subn(rf"^rule\s+{re.escape(key[6:])}\s.*\n", "", rules, flags=re.M)
        elif value is None:
            text, n = re.subn(rf"^{re.escape(key)}\s.*\n", "", text, flags=re.M)
        else:
            text, n = re.subn(rf"^({re.escape(key)}\s+)\S+", rf"\g<1>{value}", text, flags=re.M)
        if n != 1:
            raise CaseFailed(f"{name}: '{key}' matched {n} rows")
    spec, table = os.path.join(d, name + ".spec"), os.path.join(d, name + ".rules")
    with open(spec, "w") as f:
        f.write(text)
    with open(table, "w") as f:
        f.write(rules)
    return spec, table


def run_case(gen, name):
    subs, want = CASES[name]
    spec, table = write_copy(name, subs)
    try:
        tables.read_template(spec, table)
        py = None
    except ValueError as e:
        py = str(e)
    r = subprocess.run([gen, "--tech", table, "--template", spec, "--list"], capture_output=True, text=True)
    cxx = r.stderr.strip() if r.returncode else None
    if r.returncode not in (0, 2) or (r.returncode == 2 and not r.stderr.startswith("upduo-gen: error: ")):
        raise CaseFailed(f"{name}: upduo-gen exit {r.returncode}: {r.stderr.strip()}")
    if want is None:
        if py is not None or cxx is not None:
            raise CaseFailed(f"{name}: refused, should be accepted\n  python: {py}\n  upduo-gen: {cxx}")
        return f"accepted by both readers: {spec}"
    key, value, ids = want
    for who, msg in (("python", py), ("upduo-gen", cxx)):
        if msg is None:
            raise CaseFailed(f"{name}: {who} accepted it, should refuse naming {key}")
    cxx = cxx[len("upduo-gen: error: "):]
    if value:  # a damaged value: the copy breaks the bounds of one key only (one or both sides)
        t = tables.read_records(spec)
        all_ = tables.template_problems(t, tables.read_rules(table)[1], table)
        if len({k for k, _ in all_}) != 1:
            raise CaseFailed(f"{name}: the copy breaks the bounds of more than one key: " + "; ".join(m for _, m in all_))
    if py != cxx:
        raise CaseFailed(f"{name}: the readers' messages differ\n  python:    {py}\n  upduo-gen: {cxx}")
    need = [spec if not key.startswith("LU") else table, key, value, *ids]
    if not key.startswith("LU") and "missing key" not in ids:
        need.append(f"{spec}:")
    missing = [w for w in need if w and w not in py]
    if missing or (value and not re.search(rf"\b{re.escape(key)}\b", py)):
        raise CaseFailed(f"{name}: the message lacks {missing or [key]}: {py}")
    return f"refused by both readers: {py}"


def registered():
    """Case names without a ctest rules.template_reader_<name> in tests.cmake, and the reverse."""
    with open(CMAKE) as f:
        text = f.read()
    m = re.search(r"set\(UPDUO_TEMPLATE_BOUND_CASES\n(.*?)\)", text, re.S)
    if not m:
        raise CaseFailed(f"{CMAKE}: no UPDUO_TEMPLATE_BOUND_CASES list")
    listed = m.group(1).split()
    return sorted(set(CASES) - set(listed)), sorted(set(listed) - set(CASES))


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__.split("\n\n")[1] + "\n")
        return 2
    gen, which = argv[1], argv[2]
    if which == "registered":
        absent, unknown = registered()
        for n in absent:
            print(f"FAIL {n}: no ctest in {CMAKE}")
        for n in unknown:
            print(f"FAIL {n}: listed in {CMAKE}, not a case")
        print(f"{len(CASES) - len(absent)} passed, {len(absent) + len(unknown)} failed")
        return 1 if absent or unknown else 0
    names = list(CASES) if which == "all" else [which]
    if any(n not in CASES for n in names):
        sys.stderr.write(f"error: unknown case '{which}'\n")
        return 2
    if not os.access(gen, os.X_OK):
        sys.stderr.write(f"error: no upduo-gen at '{gen}'\n")
        return 2
    failed = 0
    for n in names:
        try:
            print(f"PASS {n}: {run_case(gen, n)}")
        except CaseFailed as e:
            failed += 1
            print(f"FAIL {e}")
    print(f"{len(names) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(kit.main_guard(lambda: main(sys.argv)))
