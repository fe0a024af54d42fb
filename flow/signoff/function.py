"""Function after extraction: a cell or an arrangement, simulated from its Magic netlist.

Usage: function.py NAME CORNER [--gds GDS] [--place PLACE|none] [--cdl CDL] [--verilog V]
                                [--report REPORT] [--run RUN_DIR] [--rc RC_NETLIST]
  NAME    a cell (build/gds/NAME.gds) or an arrangement (build/gds/NAME.gds + NAME.place),
          e.g. upd_inv_1, row_upd_inv_1, array
  CORNER  tt_025C_1v80 (section tt, 25 C, 1.80 V) or ss_100C_1v60 (ss, 100 C, 1.60 V);
          'tt' and 'ss' name the same corners.
Defaults: --cdl views/cdl/upduo.cdl, --verilog the model `make` regenerated (build/views/verilog/upduo.v),
          --report build/signoff/NAME/function_CORNER.rpt, --run build/run/signoff/function_NAME_CORNER
Exit 0 only when the report exists and ends "result: PASS"; 1 on FAIL; 2 on bad input.

A. Logic (any instance whose cell has I/O pins in the schematic's *.PININFO): transient test.
   0. The R+C netlist is judged first (scripts/upduo/spice.py): one that lost a class of
      elements (no capacitor, no resistor, no device) fails naming it, before anything else.
   1. Vectors are generated once to RUN_DIR/vectors.txt: each logic instance walks every state
      of its inputs in Gray-code order and back to the first state (so every input rises and
      falls); instance k starts k states later, so neighbours differ at every step.  One line
      per step, one bit per top-level input port (column order in the file's comment line).
   2. Expected outputs: Icarus Verilog runs the model (--verilog; for an
      arrangement, the module built by place.py from NAME.place) on that file ($readmemb) and
      writes RUN_DIR/expected.txt, one line per step.  Nothing is retyped.
   3. The SPICE deck is built from the same vectors.txt: Magic R+C netlist (extract.sh ... rc),
      combined/sky130.lib.spice section of the corner, .temp, VPWR at the corner voltage,
      VGND 0 (a lone cell's VPB/VNB ports are tied to VPWR/VGND by the bench; in rows the tap
      cells do it), inputs as PWL steps of STEP_NS with EDGE_PS edges, LOAD_FF on each output.
   4. Each output is sampled SAMPLE_NS before the end of every step and must have settled
      within 10 % of the rail swing of the rail the model expects (scripts/upduo/gate.py).
B. Device-free tops (tap cells, rows of taps): a stated DC test of the well and substrate ties.
   A flattened run-time copy of the GDS gets probe labels in the top cell: VPB (VPB1, ...) on each
   merged n-well (64/5 text + 64/16 pin) and VNB on the substrate (64/59 text + 122/16 pin),
   at interior points found from the layers.  Magic extracts it with mode dc (touching ports
   kept, joined by 0-ohm resistors, simulated as 1 mohm; no R extraction, which crashes on such
   cells).  Bench:
   VPWR = corner voltage, VGND = 0, every well probe pulled to VGND and the substrate probe
   pulled to VPWR through PULL_OHM each; DC operating point.  Pass when every well probe is
   within TIE_V of VPWR and the substrate probe within TIE_V of VGND (tie resistance below
   about TIE_V/VDD * PULL_OHM, 560 ohm at 1.8 V), and the VPWR source delivers the pull
   currents within LEAK_A (no other VPWR-VGND path below VDD/LEAK_A, 1.8 GOhm).
"""
import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, REPO)
sys.path.insert(0, HERE)

from scripts.upduo import corner as cn, gate, kit, products, runs, spice  # noqa: E402
import place  # noqa: E402

# name: (combined-library section, temperature C, supply V), parsed from the name (the spec)
CORNERS = {n: cn.parse(n) for n in ("tt_025C_1v80", "ss_100C_1v60")}
ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
STEP_NS = 2.0       # time per vector step
EDGE_PS = 50.0      # input rise/fall time
SAMPLE_NS = 0.1     # outputs sampled this long before the end of each step
LOAD_FF = 5.0       # load on each output (a few gate inputs)
TMAX_PS = 50.0      # largest simulator step (the PWL edges are breakpoints, so every edge is
                    # resolved); with the default (the 5 ps print step) the abutment array's
                    # deck took over 20 minutes, with 50 ps and KLU under 4
SETTLE_FRAC = 0.10  # outputs within 10 % of the swing of their rail
PULL_OHM = 1e6      # DC test: probe pulled to the opposite rail through this
# The DC test's two absolute limits, each below the smallest figure it is held to (tests/floors.py
# ties, on the tie reports): TIE_V against the 1.6 V rail at ss (the substrate probe's rail is 0 V,
# a zero figure: TIE_V is its own limit there, the tie resistance above); LEAK_A against the
# 3.2 uA of two pulls at ss.
TIE_V = 1e-3        # DC test: probe within this of its rail
LEAK_A = 1e-9       # DC test: supply current within this of the pull currents
SHORT_OHM = 1e-3    # DC test: Magic's 0-ohm port shorts, as simulated
SUPPLY_HI = ("VPWR", "VPB")
SUPPLY_LO = ("VGND", "VNB")


class Fail(Exception):
    """A check that ran and failed (report written, exit 1)."""


def corner_of(name):
    name = ALIASES.get(name, name)
    if name not in CORNERS:
        raise ValueError(f"unknown corner '{name}' (one of {', '.join(CORNERS)}, or tt / ss)")
    return name


def gray(n):
    return [i ^ (i >> 1) for i in range(1 << n)]


def run(cmd, cwd, log, what):
    with open(os.path.join(cwd, log), "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise Fail(f"{what} failed (exit {p.returncode}); see {os.path.join(cwd, log)}")


def subckt_ports(path, top):
    import lvs_check
    ports = lvs_check.subckt_ports(path, top)
    if ports is None:
        raise Fail(f"no .subckt {top} in {path}")
    return ports


class Design:
    """The top under test: instances, nets, top ports and pin kinds from the schematic."""

    def __init__(self, name, place_path, cdl):
        _, self.subckts, self.pininfo = place.read_cdl(cdl)
        if place_path:
            pl = place.Placement(place_path)
            pl.check_against(self.subckts)
            if pl.top != name:
                raise ValueError(f"{place_path}: top is '{pl.top}', not '{name}'")
            self.insts = [(i[0], i[1]) for i in pl.insts]
            self.conns, self.ports = pl.conns, pl.ports
            self.placement = pl
        else:
            if name not in self.subckts:
                raise ValueError(f"no cell '{name}' in {cdl} (and no placement for it)")
            self.insts = [(name, name)]
            self.conns = {name: {p: p for p in self.subckts[name]}}
            self.ports = list(self.subckts[name])
            self.placement = None
        self.name = name

    def kind(self, cell, pin):
        return self.pininfo.get(cell, {}).get(pin)

    def logic(self):
        return [(i, c) for i, c in self.insts
                if any(self.kind(c, p) in ("I", "O") for p in self.subckts[c])]


# ----------------------------------------------------------------------------- A. logic
def make_vectors(d):
    """Columns (top input ports) and rows of bits; written to vectors.txt by the caller."""
    logic = d.logic()
    columns, owner = [], {}
    seqs = []
    for k, (inst, cell) in enumerate(logic):
        ins = [p for p in d.subckts[cell] if d.kind(cell, p) == "I"]
        for p in ins:
            net = d.conns[inst][p]
            if net not in d.ports:
                raise ValueError(f"{d.name}: input {inst}.{p} (net {net}) is not a top-level port")
            if net not in owner:
                owner[net] = (k, ins.index(p), len(ins))
                columns.append(net)
        seqs.append(gray(len(ins)))
    steps = max(len(s) for s in seqs) + 1
    outputs = []
    for inst, cell in logic:
        for p in d.subckts[cell]:
            if d.kind(cell, p) == "O" and d.conns[inst][p] in d.ports and d.conns[inst][p] not in outputs:
                outputs.append(d.conns[inst][p])
    if not outputs:
        raise ValueError(f"{d.name}: no logic output is a top-level port")
    # keep the port order of the top for both lists
    columns.sort(key=d.ports.index)
    outputs.sort(key=d.ports.index)
    return columns, rows_for(columns, owner, seqs, steps), outputs


def rows_for(columns, owner, seqs, steps):
    """Step r gives instance k its state number (r + k) mod 2^n in Gray order."""
    rows = []
    for r in range(steps):
        row = []
        for net in columns:
            k, bit, n = owner[net]
            state = seqs[k][(r + k) % len(seqs[k])]
            row.append((state >> (n - 1 - bit)) & 1)
        rows.append(row)
    return rows


def write_vectors(path, name, columns, rows):
    with open(path, "w") as f:
        f.write(f"// Upduo function vectors for {name}: one step a line; columns: {' '.join(columns)}\n")
        for row in rows:
            f.write("".join(str(b) for b in row) + "\n")


def read_vectors(path):
    """The one reader of vectors.txt on the SPICE side: (columns, rows)."""
    columns, rows = None, []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.strip()
            if line.startswith("//"):
                m = re.search(r"columns: (.*)$", line)
                if m:
                    columns = m.group(1).split()
                continue
            if not line:
                continue
            if not re.fullmatch(r"[01]+", line):
                raise Fail(f"{path}:{n}: not a vector: {line}")
            rows.append([int(c) for c in line])
    if columns is None or any(len(r) != len(columns) for r in rows):
        raise Fail(f"{path}: column list missing or rows of the wrong width")
    return columns, rows


def expected_from_verilog(d, rundir, verilog, cdl, columns, outputs, nsteps):
    if not os.path.isfile(verilog):
        raise ValueError(f"no Verilog model '{verilog}'")
    srcs = [verilog]
    if d.placement is not None:
        text, _, _ = place.verilog_wrapper(d.placement, cdl)
        with open(os.path.join(rundir, "arrangement.v"), "w") as f:
            f.write(text)
        srcs.insert(0, os.path.join(rundir, "arrangement.v"))
    ni, no = len(columns), len(outputs)
    conn = [f".{c}(upd_in[{ni - 1 - k}])" for k, c in enumerate(columns)]
    conn += [f".{o}(upd_out[{no - 1 - k}])" for k, o in enumerate(outputs)]
    tb = f"""`timescale 1ns/1ps
// Reads vectors.txt ($readmemb), applies one line per step, writes the model's outputs.
module upd_function_tb;
  reg [{ni - 1}:0] upd_vec [0:{nsteps - 1}];
  reg [{ni - 1}:0] upd_in;
  wire [{no - 1}:0] upd_out;
  integer k, f;
  {d.name} dut ({', '.join(conn)});
  initial begin
    $readmemb("vectors.txt", upd_vec);
    f = $fopen("expected.txt", "w");
    for (k = 0; k < {nsteps}; k = k + 1) begin
      upd_in = upd_vec[k];
      #10;
      $fdisplay(f, "%b", upd_out);
    end
    $fclose(f);
    $finish;
  end
endmodule
"""
    with open(os.path.join(rundir, "tb.v"), "w") as f:
        f.write(tb)
    run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v"] + [os.path.abspath(s) for s in srcs],
        rundir, "iverilog.log", "iverilog")
    run(["vvp", "-n", "tb.vvp"], rundir, "vvp.log", "vvp")
    exp = []
    path = os.path.join(rundir, "expected.txt")
    if not os.path.isfile(path):
        raise Fail(f"the Verilog run wrote no {path}")
    with open(path) as f:
        for line in f:
            line = line.strip()
            if line:
                if not re.fullmatch(r"[01]{%d}" % no, line):
                    raise Fail(f"model output '{line}' is not {no} clean bits (X/Z?) in {path}")
                exp.append([int(c) for c in line])
    if len(exp) != nsteps:
        raise Fail(f"{path}: {len(exp)} lines for {nsteps} steps")
    return exp


def port_node(port, columns, outputs):
    if port in columns or port in outputs:
        return f"n_{port}"
    if port in SUPPLY_HI or re.fullmatch(r"VPB\d*", port):
        return "vpwr"
    if port in SUPPLY_LO or re.fullmatch(r"VNB\d*", port):
        return "vgnd"
    raise Fail(f"extracted port '{port}' is neither a supply, a body nor a tested input/output")


def extraction_whole(path, top):
    """The R+C netlist of a top with logic holds every class of elements it must (its devices,
    capacitors and resistors: scripts/upduo/spice.py); else Fail naming the class lost."""
    try:
        lost = spice.lost_classes(path, "rc", True, top)
    except ValueError as e:
        raise Fail(str(e)) from None
    if lost:
        raise Fail(lost)


def simulate_logic(d, rundir, corner, verilog, cdl, gds, report, rc_given=None):
    section, temp, vdd = CORNERS[corner]
    # the extraction first: one that lost a class of elements is named before anything is
    # judged or simulated on it
    rc = os.path.join(rundir, "rc.spice")
    if rc_given:
        # the R+C netlist extracted once from this GDS (extract.sh GDS TOP rc) for both corners
        extraction_whole(rc_given, d.name)
        if os.path.getmtime(rc_given) < os.path.getmtime(gds):
            raise Fail(f"{rc_given} is older than {gds}: extract it again")
        with open(rc_given) as f, open(rc, "w") as g:
            g.write(f.read())
    else:
        run([os.path.join(HERE, "extract.sh"), gds, d.name, "rc", rc, os.path.join(rundir, "extract")],
            rundir, "extract.log", "extract.sh rc")
        extraction_whole(rc, d.name)
    columns, rows, outputs = make_vectors(d)
    vec_path = os.path.join(rundir, "vectors.txt")
    write_vectors(vec_path, d.name, columns, rows)
    columns, rows = read_vectors(vec_path)
    expected = expected_from_verilog(d, rundir, verilog, cdl, columns, outputs, len(rows))

    ports = subckt_ports(rc, d.name)
    missing = [p for p in columns + outputs if p not in ports]
    if missing:
        raise Fail(f"ports {' '.join(missing)} missing from the extracted {d.name} (labels?)")
    nodes = [port_node(p, columns, outputs) for p in ports]

    T, tr = STEP_NS * 1e-9, EDGE_PS * 1e-12
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = [f"* Upduo function test of {d.name} at {corner}: built from vectors.txt",
            f'.lib "{lib}" {section}',
            '.include "rc.spice"',
            f".temp {temp:g}",
            ".option klu",
            f"Vvpwr vpwr 0 {vdd:g}",
            "Vvgnd vgnd 0 0",
            f"Xdut {' '.join(nodes)} {d.name}"]
    for j, c in enumerate(columns):
        pts = [f"0 {rows[0][j] * vdd:g}"]
        for k in range(1, len(rows)):
            t0 = k * T
            pts.append(f"{t0:.6g} {rows[k - 1][j] * vdd:g}")
            pts.append(f"{t0 + tr:.6g} {rows[k][j] * vdd:g}")
        deck.append(f"V_{c} n_{c} 0 PWL({' '.join(pts)})")
    for o in outputs:
        deck.append(f"C_{o} n_{o} vgnd {LOAD_FF:g}f")
    deck.append(f".tran 5p {len(rows) * T:.6g} 0 {TMAX_PS:g}p")
    meas = []
    for j, o in enumerate(outputs):
        for k in range(len(rows)):
            m = f"m_{j}_{k}"
            meas.append((m, j, k))
            deck.append(f".meas tran {m} FIND v(n_{o}) AT={(k + 1) * T - SAMPLE_NS * 1e-9:.6g}")
    deck.append(".end")
    with open(os.path.join(rundir, "function.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    runs.write_spiceinit(rundir)
    run(["ngspice", "-b", "-o", "ngspice.log", "function.sp"], rundir, "ngspice.out", "ngspice")
    got = {}
    with open(os.path.join(rundir, "ngspice.log"), errors="replace") as f:
        for line in f:
            m = re.match(r"^\s*(m_\d+_\d+)\s*=\s*([-+0-9.eE]+)", line)
            if m:
                got[m.group(1)] = float(m.group(2))
    lines = [f"# function of {d.name} at {corner} (section {section}, {temp:g} C, VPWR {vdd:.2f} V): "
             f"Magic R+C netlist; {len(rows)} steps of {STEP_NS:g} ns from vectors.txt (simulator step <= {TMAX_PS:g} ps, KLU); "
             f"expected from {os.path.basename(verilog)}; outputs within {SETTLE_FRAC:.0%} of their rail",
             f"# inputs: {' '.join(columns)}; outputs: {' '.join(outputs)}; load {LOAD_FF:g} fF each"]
    bad = 0
    for k in range(len(rows)):
        cells = []
        for j, o in enumerate(outputs):
            m = f"m_{j}_{k}"
            want = expected[k][j]
            if m not in got:
                cells.append(f"{o} want {want} got (no measure) FAIL")
                bad += 1
                continue
            ok = gate.settled(got[m], 0.0, vdd, want == 1, SETTLE_FRAC)
            bad += not ok
            cells.append(f"{o} want {want} got {got[m]:.3f} V {'ok' if ok else 'FAIL'}")
        ins = "".join(str(b) for b in rows[k])
        lines.append(f"step {k}: in {ins} | " + "; ".join(cells))
    lines.append(f"result: {'PASS' if bad == 0 else 'FAIL'}")
    return lines, bad == 0


# ----------------------------------------------------------------------------- B. DC ties
def add_probes(gds, top, out):
    """Copy GDS with probe labels in TOP; return [(name, kind, x, y)]."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell '{top}' in {gds}")
    # Flat copy: with the short made through a subcell, ext2spice keeps only one of two
    # shorted top ports (seen on a row of taps: VPWR dropped, VPB kept).
    cell.flatten(-1, True)
    nw_idx = ly.find_layer(64, 20)
    nwell = db.Region(cell.begin_shapes_rec(nw_idx)) if nw_idx is not None else db.Region()
    nwell.merge()
    probes = []

    def interior(region):
        best = None
        for poly in region.each():
            for t in poly.decompose_trapezoids():
                if best is None or t.area() > best.area():
                    best = t
        if best is None:
            return None
        pts = list(best.each_point())
        x = sum(p.x for p in pts) // len(pts)
        y = sum(p.y for p in pts) // len(pts)
        return x, y

    def label(name, text_ld, pin_ld, xy):
        x, y = xy
        cell.shapes(ly.layer(*text_ld)).insert(db.Text(name, db.Trans(x, y)))
        cell.shapes(ly.layer(*pin_ld)).insert(db.Box(x - 5, y - 5, x + 5, y + 5))

    for k, poly in enumerate(nwell.each()):
        xy = interior(db.Region(poly))
        name = "VPB" if k == 0 else f"VPB{k}"
        label(name, (64, 5), (64, 16), xy)
        probes.append((name, "n-well", xy[0] * ly.dbu, xy[1] * ly.dbu))
    outside = db.Region(cell.bbox()) - nwell
    xy = interior(outside)
    if xy is None:
        raise Fail(f"{top}: no substrate area outside the n-well for a probe")
    label("VNB", (64, 59), (122, 16), xy)
    probes.append(("VNB", "substrate", xy[0] * ly.dbu, xy[1] * ly.dbu))
    if not any(k == "n-well" for _, k, _, _ in probes):
        raise Fail(f"{top}: no n-well to probe")
    ly.write(out)
    return probes


def tie_verdicts(v, vdd, probes, i_vpwr):
    """Decisions of the DC test (also used by the gate tests): [(text, ok)]."""
    res = []
    n_pull = 0
    for name, kind, x, y in probes:
        rail, ref = ("VPWR", vdd) if kind == "n-well" else ("VGND", 0.0)
        val = v[name]
        ok = gate.within(val, ref, 0.0, TIE_V)
        n_pull += 1
        res.append((f"{name} ({kind} at {x:.3f} {y:.3f} um): {val:.6f} V, want {rail} within "
                    f"{TIE_V * 1e3:g} mV", ok))
    want_i = n_pull * vdd / PULL_OHM
    ok = gate.within(abs(i_vpwr), want_i, 0.0, LEAK_A)
    res.append((f"I(VPWR): {abs(i_vpwr) * 1e6:.6f} uA, want the pull currents {want_i * 1e6:.6f} uA "
                f"within {LEAK_A * 1e9:g} nA", ok))
    return res


TIE_HEAD = re.compile(r"^# DC tie test of (\S+) at (\S+) \(VPWR ([0-9.]+) V, VGND 0\)")
TIE_LINE = re.compile(r"^(\S+) \((n-well|substrate) at [-0-9.]+ [-0-9.]+ um\): ([-+0-9.eE]+) V, "
                      r"want (VPWR|VGND) within [0-9.eE+-]+ mV: (ok|FAIL)$")
LEAK_LINE = re.compile(r"^I\(VPWR\): ([-+0-9.eE]+) uA, want the pull currents ([-+0-9.eE]+) uA "
                       r"within [0-9.eE+-]+ nA: (ok|FAIL)$")


def read_ties(path):
    """The figures of a DC tie report (the lines tie_verdicts wrote, simulate_ties's report):
    {"top", "corner", "ties": [(probe, volts, rail volts)], "leak": (amps, pull amps)}, each
    figure with the reference it was held to.  ValueError naming the line for a report that is
    not a tie report or has a line of another form before its result."""
    with open(path) as f:
        lines = f.read().splitlines()
    m = TIE_HEAD.match(lines[0]) if lines else None
    if not m:
        raise ValueError(f"{path}:1: not a DC tie report (no '# DC tie test of ...' line)")
    vdd = float(m.group(3))
    out = {"top": m.group(1), "corner": m.group(2), "ties": [], "leak": None}
    for n, line in enumerate(lines[1:], 2):
        t, k = TIE_LINE.match(line), LEAK_LINE.match(line)
        if t:
            out["ties"].append((t.group(1), float(t.group(3)), vdd if t.group(4) == "VPWR" else 0.0))
        elif k and out["leak"] is None:
            out["leak"] = (float(k.group(1)) * 1e-6, float(k.group(2)) * 1e-6)
        elif re.fullmatch(r"result: (PASS|FAIL)", line) and n == len(lines):
            break
        else:
            raise ValueError(f"{path}:{n}: not a line of a DC tie report: {line}")
    else:
        raise ValueError(f"{path}: no result line (cut short)")
    if not out["ties"] or out["leak"] is None:
        raise ValueError(f"{path}: no probe or no I(VPWR) line")
    return out


def simulate_ties(d, rundir, corner, gds, report):
    section, temp, vdd = CORNERS[corner]
    probe_gds = os.path.join(rundir, "probe.gds")
    probes = add_probes(gds, d.name, probe_gds)
    dc = os.path.join(rundir, "dc.spice")
    run([os.path.join(HERE, "extract.sh"), probe_gds, d.name, "dc", dc, os.path.join(rundir, "extract")],
        rundir, "extract.log", "extract.sh dc")
    ports = subckt_ports(dc, d.name)
    names = {p[0] for p in probes}
    missing = [n for n in ["VPWR", "VGND"] + sorted(names) if n not in ports]
    if missing:
        raise Fail(f"ports {' '.join(missing)} missing from the extracted {d.name}")
    nodes = []
    for p in ports:
        if p == "VPWR":
            nodes.append("vpwr")
        elif p == "VGND":
            nodes.append("vgnd")
        elif p in names:
            nodes.append(f"p_{p}")
        else:
            raise Fail(f"extracted port '{p}' is neither a rail nor a probe")
    # Magic writes each port short as a 0-ohm resistor; ngspice would make it 1e-12 ohm, whose
    # 1e12 S conductance drowns the supply-current reading.  The bench copy uses SHORT_OHM.
    shorts = 0
    with open(dc) as f, open(os.path.join(rundir, "dc_bench.spice"), "w") as g:
        for line in f:
            t = line.split()
            if len(t) == 4 and t[0][0] in "rR" and re.fullmatch(r"0(\.0*)?", t[3]):
                line = f"{t[0]} {t[1]} {t[2]} {SHORT_OHM:g}\n"
                shorts += 1
            g.write(line)
    deck = [f"* Upduo DC tie test of {d.name} at {corner}: probes pulled to the opposite rail",
            '.include "dc_bench.spice"',
            f".temp {temp:g}",
            f"Vvpwr vpwr 0 {vdd:g}",
            "Vvgnd vgnd 0 0",
            f"Xdut {' '.join(nodes)} {d.name}"]
    for name, kind, _, _ in probes:
        deck.append(f"Rpull_{name} p_{name} {'vgnd' if kind == 'n-well' else 'vpwr'} {PULL_OHM:g}")
    deck += [".control", "op"]
    for name, _, _, _ in probes:
        deck.append(f"print v(p_{name})")
    deck += ["print i(vvpwr)", ".endc", ".end"]
    with open(os.path.join(rundir, "ties.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    runs.write_spiceinit(rundir)
    run(["ngspice", "-b", "-o", "ngspice.log", "ties.sp"], rundir, "ngspice.out", "ngspice")
    vals = {}
    with open(os.path.join(rundir, "ngspice.log"), errors="replace") as f:
        for line in f:
            m = re.match(r"^\s*(v\(p_\w+\)|i\(vvpwr\))\s*=\s*([-+0-9.eE]+)", line.lower())
            if m:
                vals[m.group(1)] = float(m.group(2))
    need = [f"v(p_{n})".lower() for n in sorted(names)] + ["i(vvpwr)"]
    if any(n not in vals for n in need):
        raise Fail(f"ngspice printed no {', '.join(n for n in need if n not in vals)}; see {rundir}/ngspice.log")
    v = {n: vals[f"v(p_{n})".lower()] for n in names}
    verdicts = tie_verdicts(v, vdd, probes, vals["i(vvpwr)"])
    lines = [f"# DC tie test of {d.name} at {corner} (VPWR {vdd:.2f} V, VGND 0): probe labels on each "
             f"n-well (VPB...) and the substrate (VNB), each pulled to the opposite rail through "
             f"{PULL_OHM:g} ohm; Magic dc netlist, its {shorts} 0-ohm port shorts simulated as "
             f"{SHORT_OHM * 1e3:g} mohm"]
    lines += [f"{t}: {'ok' if ok else 'FAIL'}" for t, ok in verdicts]
    good = all(ok for _, ok in verdicts)
    lines.append(f"result: {'PASS' if good else 'FAIL'}")
    return lines, good


# ----------------------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("name")
    ap.add_argument("corner")
    ap.add_argument("--gds")
    ap.add_argument("--place")
    ap.add_argument("--cdl", default=os.path.join(REPO, "views", "cdl", "upduo.cdl"))
    ap.add_argument("--verilog", default=products.verilog())
    ap.add_argument("--report")
    ap.add_argument("--run")
    ap.add_argument("--rc", help="R+C netlist already extracted from GDS (extract.sh GDS NAME rc): "
                                 "both corners share one extraction")
    a = ap.parse_args()
    kit.require()
    if a.rc and not os.path.isfile(a.rc):
        raise FileNotFoundError(f"no R+C netlist '{a.rc}'")
    corner = corner_of(a.corner)
    gds = os.path.abspath(a.gds or os.path.join(REPO, "build", "gds", f"{a.name}.gds"))
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no GDS '{gds}' for '{a.name}' (run make cells?)")
    if a.place == "none":
        place_path = None
    elif a.place:
        place_path = a.place
    else:
        cand = os.path.splitext(gds)[0] + ".place"
        place_path = cand if os.path.isfile(cand) else None
    report = os.path.abspath(a.report or os.path.join(REPO, "build", "signoff", a.name, f"function_{corner}.rpt"))
    rundir = os.path.abspath(a.run) if a.run else runs.run_dir("signoff", f"function_{a.name}_{corner}")
    os.makedirs(rundir, exist_ok=True)
    os.makedirs(os.path.dirname(report), exist_ok=True)
    if os.path.exists(report):
        os.remove(report)
    d = Design(a.name, place_path, a.cdl)
    try:
        if d.logic():
            lines, good = simulate_logic(d, rundir, corner, os.path.abspath(a.verilog), a.cdl, gds, report,
                                         os.path.abspath(a.rc) if a.rc else None)
        else:
            lines, good = simulate_ties(d, rundir, corner, gds, report)
    except Fail as e:
        lines, good = [f"# function of {a.name} at {corner}", f"problem: {e}", "result: FAIL"], False
        print(f"function.py: {a.name}: {e}", file=sys.stderr)
    with open(report + ".tmp", "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(report + ".tmp", report)
    print(f"function.py: {'PASS' if good else 'FAIL'} {a.name} at {corner} (see {report})",
          file=sys.stdout if good else sys.stderr)
    return 0 if good else 1


if __name__ == "__main__":
    kit.guard("function.py")
    try:
        sys.exit(main())
    except (kit.KitError, ValueError, FileNotFoundError) as e:
        sys.stderr.write(f"function.py: {e}\n")
        sys.exit(2)
