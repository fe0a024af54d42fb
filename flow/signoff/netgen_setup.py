"""Write the run-time copy of the kit's netgen setup with exact MOSFET sizes, and check it.

Usage: netgen_setup.py KIT_SETUP OUT
The kit's sky130A_setup.tcl gives every MOSFET class `tolerance {w 0.01} {l 0.01}` (the ESD
ones {w 0.07}): a device one grid step (0.005 um) narrower than the schematic still matches.
The copy differs from the kit's file only in those lines: in every device block that lists a
MOSFET class (a name with nfet/pfet, i.e. nfet/pfet variants, SONOS, extended-drain and ESD
devices, and the MOS varactors listed with them), each `property "-circuit1|2 $dev" tolerance
{w ..} {l ..}` line gets {w TOL} {l TOL} with TOL = 1e-6 (relative).  Not 0: a layout whose
finger widths sum to the schematic W differs from it by float rounding (about 1e-14 relative),
which an exact comparison fails; 1e-6 absorbs rounding only (one grid step is 0.005/W, at least
5e-5 for any W below 100 um).  Resistors, capacitors and diodes keep the kit's values (the
library has none; lvs_check.py compares every device's W and L exactly anyway).
Checks, refusing with one line and exit 2 (nothing written): the blocks holding
sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 each had a circuit1 and a circuit2 line
changed; every MOSFET block's tolerance lines all changed; the copy differs from the kit's text
in exactly the changed lines, each only in its tolerance values.
Prints one line naming the number of lines and classes changed.
"""
import difflib
import os
import re
import sys

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

TOL = "1e-6"
MOS = re.compile(r"[np]fet")
TOL_LINE = re.compile(r'^(\s*property "-circuit([12]) \$dev" tolerance )\{w [0-9.eE+-]+\} \{l [0-9.eE+-]+\}(\s*)$')
ANY_TOL = re.compile(r'\btolerance\b')
MUST = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def tighten(lines):
    """Return (new lines, {block index: [circuits changed]}, {block index: device names})."""
    out, changed, blocks, cur = [], {}, {}, None
    for i, line in enumerate(lines):
        s = line.strip()
        if s.startswith("set devices"):
            cur = len(blocks)
            blocks[cur] = []
        elif s.startswith("lappend devices") and cur is not None:
            blocks[cur] += s.split()[2:]
        mos = cur is not None and any(MOS.search(d) for d in blocks[cur])
        if mos and ANY_TOL.search(s) and not s.startswith("#"):
            m = TOL_LINE.match(line.rstrip("\n"))
            if not m:
                raise ValueError(f"line {i + 1}: a MOSFET tolerance line of an unknown form: {s}")
            line = f"{m.group(1)}{{w {TOL}}} {{l {TOL}}}{m.group(3)}\n"
            changed.setdefault(cur, []).append(m.group(2))
        out.append(line)
    return out, changed, blocks


def check(kit_lines, new_lines, changed, blocks):
    for name in MUST:
        owner = [b for b, devs in blocks.items() if name in devs]
        if not owner:
            raise ValueError(f"no device block lists {name}")
        for b in owner:
            if sorted(changed.get(b, [])) != ["1", "2"]:
                raise ValueError(f"the block listing {name} has tolerance lines for circuits "
                                 f"{sorted(changed.get(b, []))}, not one each for 1 and 2")
    want = sum(len(v) for v in changed.values())
    diff = [d for d in difflib.ndiff(kit_lines, new_lines) if d[:1] in "-+"]
    minus = [d[2:] for d in diff if d.startswith("-")]
    plus = [d[2:] for d in diff if d.startswith("+")]
    if len(minus) != want or len(plus) != want:
        raise ValueError(f"the copy differs from the kit's setup in {len(minus)}/{len(plus)} lines, "
                         f"not exactly the {want} MOSFET tolerance lines")
    for a, b in zip(minus, plus):
        ma, mb = TOL_LINE.match(a.rstrip("\n")), TOL_LINE.match(b.rstrip("\n"))
        if not ma or not mb or ma.group(1) != mb.group(1) or f"{{w {TOL}}} {{l {TOL}}}" not in b:
            raise ValueError(f"unexpected change: '{a.strip()}' -> '{b.strip()}'")
    return want


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: netgen_setup.py KIT_SETUP OUT\n")
        return 2
    kit, out = argv[1:]
    try:
        if not os.path.isfile(kit):
            raise ValueError(f"no kit netgen setup '{kit}'")
        with open(kit) as f:
            kit_lines = f.readlines()
        new_lines, changed, blocks = tighten(kit_lines)
        n = check(kit_lines, new_lines, changed, blocks)
    except ValueError as e:
        sys.stderr.write(f"netgen_setup.py: {kit}: {e}\n")
        return 2
    with open(out + ".tmp", "w") as f:
        f.writelines(new_lines)
    os.replace(out + ".tmp", out)
    print(f"netgen_setup.py: {n} MOSFET tolerance lines in {len(changed)} device blocks set to "
          f"{{w {TOL}}} {{l {TOL}}}; the rest as in {kit}")
    return 0


if __name__ == "__main__":
    kit.guard("netgen_setup.py")
    sys.exit(main(sys.argv))
