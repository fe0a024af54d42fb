"""Corner names: the one parser.  The name is the spec of a corner.

The kit's convention (its Liberty files: sky130_fd_sc_hd__tt_025C_1v80, __ss_n40C_1v60,
__ff_100C_1v95 ...):  <section>_<temp>C_<int>v<frac>

  section  a model section of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, spelled as
           the kit spells it (SECTIONS).  The name carries the kit's section label verbatim,
           also for sf / fs, whose measured behaviour is reversed from the kit's comments
           (shared toolchain notes): the label selects the section, nothing is swapped.
  temp     degrees C in three characters: three digits for 0 and above (025 -> 25, 100 -> 100,
           000 -> 0), 'n' and two digits below 0 (n40 -> -40, n05 -> -5).
  supply   volts: one digit, 'v', two digits (1v80 -> 1.80, 1v60 -> 1.60).

parse(name) -> (section, temp_C, vdd_V); temp_C an int, vdd_V a float equal to float("I.FF").
name_of(section, temp_C, vdd_V) is its inverse (name_of(*parse(n)) == n for every valid n).
Anything else raises ValueError naming the name: each corner has exactly one spelling.

PROCESS is the process figure of every corner (Liberty nom_process and operating_conditions
process): the kit's Liberty files state 1.0 at every corner (checked against each
libs.ref/sky130_fd_sc_hd/lib/*.lib by tests/char/corners.py kit).
"""
import re

# the .lib sections of combined/sky130.lib.spice, in the kit's order and spelling
SECTIONS = ("tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh",
            "tt_mm", "sf_mm", "ff_mm", "ss_mm", "fs_mm", "ll_mm", "hh_mm", "hl_mm", "lh_mm", "mc")
PROCESS = 1.0

_NAME = re.compile(r"(?P<section>[a-z]+(?:_mm)?)_(?P<temp>\d{3}|n\d{2})C_(?P<vi>\d)v(?P<vf>\d{2})")


def parse(name):
    """(section, temp_C, vdd_V) of a corner name in the kit's convention; ValueError otherwise."""
    want = "(want <section>_<temp>C_<V>v<VV>, e.g. tt_025C_1v80 or ss_n40C_1v60)"
    m = _NAME.fullmatch(name) if isinstance(name, str) else None
    if not m:
        raise ValueError(f"malformed corner name '{name}' {want}")
    section, temp = m.group("section"), m.group("temp")
    if section not in SECTIONS:
        raise ValueError(f"corner name '{name}': unknown model section '{section}' "
                         f"(the kit's sections: {' '.join(SECTIONS)})")
    if temp == "n00":
        raise ValueError(f"malformed corner name '{name}': -0 C (write 000C) {want}")
    t = -int(temp[1:]) if temp.startswith("n") else int(temp)
    return section, t, float(f"{m.group('vi')}.{m.group('vf')}")


def name_of(section, temp_c, vdd_v):
    """The corner name of (section, temp_C, vdd_V); ValueError when it has no spelling."""
    t = float(temp_c)
    if t != int(t) or not -99 <= t <= 999:
        raise ValueError(f"temperature {temp_c} C has no corner spelling (whole degrees, -99..999)")
    mv = round(float(vdd_v) * 100)
    if abs(mv - float(vdd_v) * 100) > 1e-6 or not 0 <= mv <= 999:
        raise ValueError(f"supply {vdd_v} V has no corner spelling (0.00 .. 9.99 V in 10 mV)")
    ts = f"n{-int(t):02d}" if t < 0 else f"{int(t):03d}"
    name = f"{section}_{ts}C_{mv // 100}v{mv % 100:02d}"
    parse(name)
    return name
