"""Pin capacitance after extraction against the schematic's: the pin-capacitance gate.

Usage: pincap.py CELL CORNER [--gds GDS] [--rc RC] [--cdl CDL] [--report REPORT] [--run RUN_DIR]
                             [--schematic-only]
  CELL    a logic cell of the schematic (views/cdl/upduo.cdl) with input pins (*.PININFO :I)
  CORNER  a corner name, e.g. tt_025C_1v80 (model section tt, 25 C, 1.80 V), parsed by
          scripts/upduo/corner.py; 'tt' and 'ss' name tt_025C_1v80 and ss_100C_1v60.
Defaults: --gds build/gds/CELL.gds, --cdl views/cdl/upduo.cdl,
          --report build/signoff/CELL/pincap_CORNER.rpt, --run build/run/signoff/pincap_CELL_CORNER
--rc RC:  the lone cell's R+C netlist as `make` extracted it from GDS (build/extract/CELL.rc.spice);
          without it the GDS is extracted here (extract.sh GDS CELL rc) into the run folder.
--schematic-only: no layout; the bench on the schematic alone (per-pin C_schematic), report
          build/signoff/CELL/pincap_schematic_CORNER.rpt ending "result: NONE (...)", exit 0.
Exit 0 only when the report ends "result: PASS"; 1 on FAIL; 2 on bad input (nothing written).
The R+C netlist is judged first (scripts/upduo/spice.py): one that lost a class of elements (no
capacitor, no resistor, no device) fails with a report whose first finding names the class, and
nothing is measured on it.

For each input pin of CELL, the same ngspice deck (one session, one thread) measures the pin
capacitance of
  (a) the Magic R+C netlist of the lone cell (extract.sh GDS CELL rc, as function.py; --rc), and
  (b) the hand-written schematic subckt of CELL (its devices only),
each as its own copy of the bench:
  - the pin under test driven by a linear ramp 0 -> VPWR and back, each RAMP_PS from 0 to 100 %
    of the swing (rise at T1_NS, fall SETTLE_NS after the rise ends);
  - every other input held at 0 V (for a dual-rail cell, every other rail at 0: the spacer);
  - every output loaded by LOAD_FF to VGND; VPWR = VPB = the corner supply, VGND = VNB = 0;
  - C = |charge into the pin during the ramp| / swing (as flow/char does for Liberty's pin
    capacitance), on the rising and on the falling ramp; the pin's figure is the larger.
Verdict per pin (spec/pincap.spec, scripts/upduo/gate.py ratio_within):
  ratio_min <= C_extracted / C_schematic <= ratio_max.
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, REPO)

from scripts.upduo import cdl as cdlmod, corner as cn, gate, kit, runs, spice, tables  # noqa: E402

SPEC = os.path.join(REPO, "spec", "pincap.spec")
SPEC_KEYS = ("ratio_max", "ratio_min")
ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
RAMP_PS = 200.0     # input ramp, 0 to 100 % of the swing (120 ps 20-80 %, about the Liberty's
                    # pin-capacitance point, 0.1225 ns): slow enough that the output has switched
                    # within it, so the figure does not hang on the output node's own capacitance
T1_NS = 0.2         # the rising ramp starts here (after the operating point with every input at 0)
SETTLE_NS = 3.0     # from the end of the rising ramp to the start of the falling one, and after it
STEP_PS = 1.0       # largest simulator step (the charge integral is taken over 200 steps at least)
LOAD_FF = 1.0       # on every output (a small load: the output's own swing stays in the figure)
SUPPLY_HI = ("VPWR", "VPB")
SUPPLY_LO = ("VGND", "VNB")
VARIANTS = (("schematic", "s"), ("extracted", "e"))


class Fail(Exception):
    """A check that ran and failed (report written, exit 1)."""


def read_limits(path=SPEC):
    """{"ratio_max", "ratio_min"} of the spec file; ValueError naming the file otherwise."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no pin-capacitance spec '{path}'")
    t = tables.read_records(path)
    if sorted(t) != sorted(SPEC_KEYS):
        raise ValueError(f"{path}: want exactly the keys {', '.join(SPEC_KEYS)}, got {', '.join(sorted(t)) or 'none'}")
    if not 0 < t["ratio_min"] <= t["ratio_max"]:
        raise ValueError(f"{path}: need 0 < ratio_min <= ratio_max")
    return t


def verdict(c_schematic, c_extracted, limits):
    """(ratio, ok, why) of one pin: the decision of the gate (also used by the tests)."""
    ratio = c_extracted / c_schematic if c_schematic > 0 else float("nan")
    ok = gate.ratio_within(c_extracted, c_schematic, limits["ratio_min"], limits["ratio_max"])
    if ok:
        why = f"within [{limits['ratio_min']:g}, {limits['ratio_max']:g}]"
    elif not c_schematic > 0:
        why = "no schematic capacitance measured"
    elif ratio > limits["ratio_max"]:
        why = f"above ratio_max {limits['ratio_max']:g}: the pin's wiring is too long"
    else:
        why = f"below ratio_min {limits['ratio_min']:g}: less than the schematic's devices, a gate lost?"
    return ratio, ok, why


def corner_of(name):
    name = ALIASES.get(name, name)
    return name, cn.parse(name)


def schematic_of(cell, cdl_path):
    """(ports, inputs, outputs, device lines) of CELL's schematic; ValueError on bad input."""
    if not os.path.isfile(cdl_path):
        raise FileNotFoundError(f"no schematic file '{cdl_path}'")
    c = cdlmod.cell(cell, cdl_path)
    inputs = [p for p in c["ports"] if c["info"][p] == "I"]
    outputs = [p for p in c["ports"] if c["info"][p] == "O"]
    if not inputs:
        raise ValueError(f"cell '{cell}' has no input pin (*.PININFO :I) in {cdl_path}: nothing to gate")
    for p in c["ports"]:
        if p not in inputs + outputs and p not in SUPPLY_HI + SUPPLY_LO:
            raise ValueError(f"cell '{cell}': port '{p}' is neither an input, an output, a supply nor a body")
    for line in c["devices"]:
        toks = [t for t in line.split() if "=" not in t]
        if not (toks[0][:1] in "Xx" and toks[-1].startswith("sky130_fd_pr__")):
            raise ValueError(f"schematic of '{cell}' is not devices only: '{line}'")
    return c["ports"], inputs, outputs, c["devices"]


def run(cmd, cwd, log, what):
    with open(os.path.join(cwd, log), "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        with open(os.path.join(cwd, log), errors="replace") as f:
            tail = [l.strip() for l in f if l.strip()][-1:] or [""]
        raise Fail(f"{what} failed (exit {p.returncode}): {tail[0]} (see {os.path.join(cwd, log)})")


def spice_join(text):
    return re.sub(r"\n\+", " ", text)


def extracted_copy(rc, cell, out):
    """Write the R+C netlist with its .subckt CELL renamed ext__CELL; return its ports."""
    with open(rc) as f:
        lines = spice_join(f.read()).splitlines()
    ports, inside, found = None, False, False
    res = []
    for line in lines:
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            ports = [p for p in t[2:] if "=" not in p]
            line = " ".join([t[0], f"ext__{cell}"] + t[2:])
            inside, found = True, True
        elif inside and t and t[0].lower() == ".ends":
            line, inside = ".ends", False
        res.append(line)
    if not found:
        raise Fail(f"no .subckt {cell} in the extracted netlist {rc}")
    with open(out, "w") as f:
        f.write("\n".join(res) + "\n")
    return ports


def schematic_copy(cell, ports, devices, out, cdl_path):
    with open(out, "w") as f:
        f.write(f"* schematic of {cell} from {os.path.relpath(cdl_path, REPO)} (devices only), renamed\n")
        f.write(f".subckt sch__{cell} {' '.join(ports)}\n")
        f.write("\n".join(devices) + "\n.ends\n")


def bench(cell, section, temp, vdd, inputs, outputs, variants):
    """Deck text and the measurement names: variants = [(tag, subckt, ports)]."""
    tr = RAMP_PS * 1e-12
    t1 = T1_NS * 1e-9
    t2 = t1 + tr + SETTLE_NS * 1e-9
    tend = t2 + tr + SETTLE_NS * 1e-9
    _, pdk_dir = kit.require()
    lib = os.path.join(pdk_dir, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(lib):
        raise FileNotFoundError(f"no model library '{lib}'")
    deck = [f"* Upduo pin-capacitance bench of {cell} ({section}, {temp:g} C, {vdd:g} V): "
            f"schematic and extracted netlists on the same bench",
            f'.lib "{lib}" {section}',
            '.include "schematic.spice"',
            '.include "extracted.spice"',
            f".temp {temp:g}",
            ".option reltol=1e-4"]
    meas = []
    for tag, subckt, ports in variants:
        for pin in inputs:
            d = f"{tag}_{pin.lower()}"
            nets = {}
            for p in ports:
                if p == pin:
                    nets[p] = f"a_{d}"
                elif p in inputs:
                    nets[p] = "0"
                elif p in outputs:
                    nets[p] = f"o_{d}_{p.lower()}"
                elif p in SUPPLY_HI:
                    nets[p] = f"p_{d}"
                elif p in SUPPLY_LO:
                    nets[p] = "0"
                else:
                    raise Fail(f"{subckt}: port '{p}' is neither a schematic pin nor a supply or body")
            deck.append(f"Vp_{d} p_{d} 0 {vdd:g}")
            deck.append(f"Vi_{d} a_{d} 0 PWL(0 0 {t1:.6g} 0 {t1 + tr:.6g} {vdd:g} {t2:.6g} {vdd:g} {t2 + tr:.6g} 0)")
            deck.append(f"X_{d} {' '.join(nets[p] for p in ports)} {subckt}")
            for o in outputs:
                deck.append(f"Cl_{d}_{o.lower()} o_{d}_{o.lower()} 0 {LOAD_FF:g}f")
            for edge, a in (("r", t1), ("f", t2)):
                m = f"q{edge}_{d}"
                deck.append(f".meas tran {m} integ i(vi_{d}) from={a:.6g} to={a + tr:.6g}")
                meas.append((m, tag, pin, edge))
    deck.append(f".tran {STEP_PS * 1e-12:.6g} {tend:.6g} 0 {STEP_PS * 1e-12:.6g}")
    deck.append(".end")
    return "\n".join(deck) + "\n", meas


def simulate(rundir, deck, meas, vdd):
    with open(os.path.join(rundir, "pincap.sp"), "w") as f:
        f.write(deck)
    runs.write_spiceinit(rundir)
    for old in ("ngspice.log",):
        if os.path.exists(os.path.join(rundir, old)):
            os.remove(os.path.join(rundir, old))
    run(["ngspice", "-b", "-o", "ngspice.log", "pincap.sp"], rundir, "ngspice.out", "ngspice")
    got = {}
    with open(os.path.join(rundir, "ngspice.log"), errors="replace") as f:
        for line in f:
            m = re.match(r"^\s*(q[rf]_\w+)\s*=\s*([-+0-9.eE]+)", line)
            if m:
                got[m.group(1).lower()] = float(m.group(2))
    missing = [m for m, *_ in meas if m not in got]
    if missing:
        raise Fail(f"ngspice gave no value for {', '.join(missing[:4])}; see {rundir}/ngspice.log")
    caps = {}
    for m, tag, pin, edge in meas:
        caps.setdefault((tag, pin), {})["rise" if edge == "r" else "fall"] = abs(got[m]) / vdd * 1e15
    return caps


def header(cell, corner, section, temp, vdd, inputs, outputs, limits=None):
    dual = any(re.search(r"_[TF]$", p) for p in inputs)
    what = ("schematic (devices only) and Magic R+C netlist of the lone cell on one ngspice deck" if limits
            else "schematic (devices only) alone: no layout compared")
    lines = [f"# pin capacitance of {cell} at {corner} (section {section}, {temp:g} C, VPWR {vdd:.2f} V): {what}",
             f"# bench: pin ramp 0 -> {vdd:.2f} V -> 0, each {RAMP_PS:g} ps from 0 to 100 % of the swing; "
             f"C = |charge into the pin during the ramp| / swing, rise and fall, the larger taken",
             f"# other inputs held at 0 V{' (dual-rail: the spacer)' if dual else ''}; "
             f"outputs {' '.join(outputs) or '(none)'} loaded by {LOAD_FF:g} fF each; VPB = VPWR, VNB = VGND"]
    if limits:
        lines.append(f"# limits ({os.path.relpath(SPEC, REPO)}): ratio_min {limits['ratio_min']:g} <= "
                     f"C_extracted / C_schematic <= ratio_max {limits['ratio_max']:g}")
    return lines


def fmt_pair(c):
    return f"rise {c['rise']:.4f}, fall {c['fall']:.4f}"


def measure(cell, corner, gds, cdl_path, rundir, schematic_only=False, rc=None):
    """Report lines and pass (None for schematic-only).  rc: the lone cell's R+C netlist, else
    the GDS is extracted here."""
    ports, inputs, outputs, devices = schematic_of(cell, cdl_path)
    name, (section, temp, vdd) = corner_of(corner)
    limits = None if schematic_only else read_limits()
    lines = header(cell, name, section, temp, vdd, inputs, outputs, limits)
    schematic_copy(cell, ports, devices, os.path.join(rundir, "schematic.spice"), cdl_path)
    variants = [("s", f"sch__{cell}", ports)]
    if schematic_only:
        with open(os.path.join(rundir, "extracted.spice"), "w") as f:
            f.write("* schematic-only run: no extracted netlist\n")
    else:
        if rc is None:
            rc = os.path.join(rundir, "rc.spice")
            if os.path.exists(rc):
                os.remove(rc)
            run([os.path.join(HERE, "extract.sh"), gds, cell, "rc", rc, os.path.join(rundir, "extract")],
                rundir, "extract.log", "extract.sh rc")
        # the extraction first: an R+C netlist that lost a class of elements (its capacitors, its
        # resistors, its devices) says so before any pin is measured on it (scripts/upduo/spice.py)
        try:
            lost = spice.lost_classes(rc, "rc", bool(devices), cell)
        except ValueError as e:
            raise Fail(str(e)) from None
        if lost:
            raise Fail(lost)
        eports = extracted_copy(rc, cell, os.path.join(rundir, "extracted.spice"))
        missing = [p for p in inputs + outputs if p not in eports]
        if missing:
            raise Fail(f"pin(s) {' '.join(missing)} missing from the extracted {cell} (labels? pin shapes "
                       f"must be rectangles: flow/signoff/README.md trap 11)")
        extra = [p for p in eports if p not in ports]
        if extra:
            raise Fail(f"the extracted {cell} has port(s) {' '.join(extra)} the schematic lacks")
        body = [p for p in ("VPB", "VNB") if p not in eports]
        if body:
            raise Fail(f"the extracted {cell} lacks {' '.join(body)} (its bodies would float)")
        variants.append(("e", f"ext__{cell}", eports))
    deck, meas = bench(cell, section, temp, vdd, inputs, outputs, variants)
    caps = simulate(rundir, deck, meas, vdd)
    good = True
    for pin in inputs:
        cs = caps[("s", pin)]
        c_s = max(cs["rise"], cs["fall"])
        if schematic_only:
            lines.append(f"pin {pin}: C_schematic {c_s:.4f} fF ({fmt_pair(cs)})")
            continue
        ce = caps[("e", pin)]
        c_e = max(ce["rise"], ce["fall"])
        ratio, ok, why = verdict(c_s, c_e, limits)
        good &= ok
        lines.append(f"pin {pin}: C_schematic {c_s:.4f} fF ({fmt_pair(cs)}), "
                     f"C_extracted {c_e:.4f} fF ({fmt_pair(ce)}), ratio {ratio:.4f}: "
                     f"{'ok' if ok else 'FAIL'} ({why})")
    if schematic_only:
        lines.append("result: NONE (schematic only: no layout compared)")
        return lines, None
    lines.append(f"result: {'PASS' if good else 'FAIL'}")
    return lines, good


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--gds")
    ap.add_argument("--rc")
    ap.add_argument("--cdl", default=os.path.join(REPO, "views", "cdl", "upduo.cdl"))
    ap.add_argument("--report")
    ap.add_argument("--run")
    ap.add_argument("--schematic-only", action="store_true")
    a = ap.parse_args()
    # every input is checked before anything is written
    corner, _ = corner_of(a.corner)
    cdl_path = os.path.abspath(a.cdl)
    schematic_of(a.cell, cdl_path)
    read_limits()
    gds = None
    if not a.schematic_only:
        gds = os.path.abspath(a.gds or os.path.join(REPO, "build", "gds", f"{a.cell}.gds"))
        if not os.path.isfile(gds):
            raise FileNotFoundError(f"no GDS '{gds}' for '{a.cell}' (run make cells?)")
        import klayout.db as db
        ly = db.Layout()
        ly.read(gds)
        if ly.cell(a.cell) is None:
            raise ValueError(f"no cell '{a.cell}' in {gds}")
    rc = None
    if a.rc:
        if a.schematic_only:
            raise ValueError("--rc and --schematic-only exclude each other")
        rc = os.path.abspath(a.rc)
        if not os.path.isfile(rc):
            raise FileNotFoundError(f"no R+C netlist '{rc}' for '{a.cell}'")
    stem = "pincap_schematic" if a.schematic_only else "pincap"
    report = os.path.abspath(a.report or os.path.join(REPO, "build", "signoff", a.cell, f"{stem}_{corner}.rpt"))
    rundir = os.path.abspath(a.run) if a.run else runs.run_dir("signoff", f"{stem}_{a.cell}_{corner}")
    os.makedirs(rundir, exist_ok=True)
    os.makedirs(os.path.dirname(report), exist_ok=True)
    if os.path.exists(report):
        os.remove(report)
    try:
        lines, good = measure(a.cell, corner, gds, cdl_path, rundir, a.schematic_only, rc)
    except Fail as e:
        lines, good = [f"# pin capacitance of {a.cell} at {corner}", f"problem: {e}", "result: FAIL"], False
        print(f"pincap.py: {a.cell}: {e}", file=sys.stderr)
    with open(report + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(report + ".tmp", report)
    if a.schematic_only:
        print("\n".join(lines))
        return 0
    print(f"pincap.py: {'PASS' if good else 'FAIL'} {a.cell} at {corner} (see {report})",
          file=sys.stdout if good else sys.stderr)
    return 0 if good else 1


if __name__ == "__main__":
    kit.guard("pincap.py")
    try:
        sys.exit(main())
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"pincap.py: {e}\n")
        sys.exit(2)
