#!/usr/bin/env python3
"""Cases of tests/block/check_sdc.py, each made from the live files with one change.

Usage: test_check_sdc.py CASE      (CASE names below; exit 0 when the case behaves as it must)

Each case applies to one or both SDC files: the block's flow/block/constraint.sdc ("live") and
tests/fixtures/block/6_final.sdc ("flow"), the SDC the flow's write_sdc wrote from it (every port
bit on a line of its own, numbers as 0.4000), or to spec/block.spec ("spec").  For each, the SDC,
the spec and the platform/block config.mk are copied to a temporary folder, one edit is applied
(it must apply exactly once, so a case cannot silently stop testing what its name says), and
check_sdc.py runs on the copies with the block's netlist.  A case passes when every run exits as
it must; must-fail cases also require a finding (a DIFF line) holding every text the case names
(the port and the field or command).
The ports the cases name come from the block's netlist (flow/block/upd_block.v, read as
check_sdc.py reads it): the first input bus and its bits, the output ports, and so on; a netlist
without what a case needs (an input bus, two output bits, an output glob that names outputs only)
stops the harness with exit 2, naming it.
"""
import os
import re
import subprocess
import sys
import tempfile

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CHECK = os.path.join(REPO, "tests", "block", "check_sdc.py")
SDC = os.path.join(REPO, "flow", "block", "constraint.sdc")
FLOW_SDC = os.path.join(REPO, "tests", "fixtures", "block", "6_final.sdc")
PLATFORM_MK = os.path.join(REPO, "flow", "platform", "upduo", "config.mk")
BLOCK_MK = os.path.join(REPO, "flow", "block", "config.mk")
SPEC = os.path.join(REPO, "spec", "block.spec")
NETLIST = os.path.join(REPO, "flow", "block", "upd_block.v")
sys.path.insert(0, os.path.join(REPO, "flow", "block"))
sys.dont_write_bytecode = True  # no __pycache__ in the source tree (block.mk watches it)
from v2spice import read_module  # noqa: E402


def four_decimals(text):
    """Every number of every command written as write_sdc writes it (0.75 -> 0.7500)."""
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            out.append(line)
        else:
            out.append(re.sub(r"(?<![\w.\[])(\d+\.\d+|\d+)(?![\w.\]])", lambda m: f"{float(m.group(1)):.4f}", line))
    return "\n".join(out) + "\n"


def both(pattern, repl):
    """The same edit on the live SDC and on the flow's."""
    return {"live": (pattern, repl), "flow": (pattern, repl)}


class Netlist:
    """The block's ports as the cases need them (flow/block/upd_block.v)."""

    def __init__(self, path):
        ports = read_module(path)[1]
        self.inputs = [(n, b) for n, d, b in ports if d == "input"]
        self.outputs = [(n, b) for n, d, b in ports if d == "output"]
        self.in_bits = [x for _, b in self.inputs for x in b]
        self.out_bits = [x for _, b in self.outputs for x in b]
        buses = [(n, b) for n, b in self.inputs if b != [n]]
        if not buses or len(self.in_bits) < 3 or len(self.out_bits) < 2:
            raise ValueError(f"{path}: the cases need an input bus, three input bits and two output bits")
        self.bus, self.bus_bits = buses[0]
        idx = sorted(int(x[len(self.bus) + 1:-1]) for x in self.bus_bits)
        if len(idx) < 2:
            raise ValueError(f"{path}: input bus {self.bus} has one bit; the range case needs two")
        mid = idx[len(idx) // 2 - 1]
        # two ranges of the bus, the second written high to low, and the other inputs by name
        self.bus_ranges = f"{self.bus}[{idx[0]}:{mid}] {self.bus}[{idx[-1]}:{mid + 1}]"
        self.past_bus = f"{self.bus}[{idx[-1] + 1}]"  # one index past the bus
        self.out_glob = self.glob([n for n, _ in self.outputs], [n for n, _ in self.inputs], path)

    @staticmethod
    def glob(want, other, path):
        """The shortest 'prefix*' naming every port of want and none of other."""
        for k in range(1, len(want[0]) + 1):
            g = want[0][:k]
            if all(n.startswith(g) for n in want) and not any(n.startswith(g) for n in other):
                return g + "*"
        raise ValueError(f"{path}: no 'prefix*' names the outputs {' '.join(want)} alone")

    def inputs_but(self, bit):
        """The input port names with one bit left out (its bus written bit by bit)."""
        out = []
        for n, b in self.inputs:
            out += [x for x in b if x != bit] if bit in b else [n]
        return "{" + " ".join(out) + "}"

    def outputs_but(self, bit):
        out = []
        for n, b in self.outputs:
            out += [x for x in b if x != bit] if bit in b else [n]
        return "{" + " ".join(out) + "}"


def line_of(bit):
    """The flow SDC's port object of one bit, as a pattern: [get_ports {a_t[0]}]."""
    return re.escape("[get_ports {" + bit + "}]")


WAVE = r"(-period 2\.0+)"  # the place to write a -waveform, in either file


def cases(nl):
    """case -> ({file: (pattern, replacement or function)}, expected exit, texts one finding must hold)
    file: live | flow (the SDCs), spec (spec/block.spec), platform (config.mk), derate_file (a
    derate.tcl beside the config)."""
    i0, i2, i_last = nl.in_bits[0], nl.in_bits[2], nl.in_bits[-1]
    o0, o1, o_last = nl.out_bits[0], nl.out_bits[1], nl.out_bits[-1]
    all_in = "{" + " ".join(n for n, _ in nl.inputs) + "}"
    return {
        "accepts_block_constraints": ({"live": (None, None)}, 0, ()),
        "accepts_flow_written_sdc": ({"flow": (None, None)}, 0, ()),
        "accepts_same_values_written_otherwise": ({"live": (None, four_decimals)}, 0, ()),
        "accepts_explicit_default_waveform": (both(WAVE, r"\1 -waveform {0 1.0}"), 0, ()),
        "accepts_get_ports_bus_name": ({"live": (r"(set_input_delay .*)\[all_inputs\]",
                                                 rf"\1[get_ports {all_in}]")}, 0, ()),
        "accepts_get_ports_glob": ({"live": (r"(set_load .*)\[all_outputs\]", rf"\1[get_ports {nl.out_glob}]")}, 0, ()),
        "accepts_get_ports_bit_range": ({"live": (r"(set_input_delay .*)\[all_inputs\]",
                                                  r"\1[get_ports {" + nl.bus_ranges + " "
                                                  + " ".join(n for n, _ in nl.inputs if n != nl.bus) + "}]")}, 0, ()),
        "rejects_changed_period": (both(r"-period 2\.0+\b", "-period 2.1"), 1, ("clock vclk 2.1 virtual",)),
        "rejects_swapped_corner_rc": ({"platform": (r"tt_025C_1v80:nom ss_100C_1v60:max",
                                                    "tt_025C_1v80:max ss_100C_1v60:nom")}, 1, ("UPDUO_CORNER_RC",)),
        "rejects_changed_derate": (both(r"-late 1\.050*\b", "-late 1.10"), 1, ("derate_late",)),
        "rejects_max_transition_just_above": (both(r"set_max_transition 0\.750*\b", "set_max_transition 0.7501"),
                                              1, ("max_transition",)),
        "rejects_max_transition_just_below": (both(r"set_max_transition 0\.750*\b", "set_max_transition 0.7499"),
                                              1, ("max_transition",)),
        "rejects_missing_derate": (both(r"set_timing_derate -early 0\.950*\n", ""), 1, ("no derate_early",)),
        "rejects_derate_on_cell_delay_only": (both(r"set_timing_derate -early 0\.950*",
                                                   "set_timing_derate -early -cell_delay 0.95"), 1, ("set_timing_derate",)),
        "rejects_false_path": (both(r"\Z", "set_false_path -to [get_ports {" + o0 + "}]\n"), 1, ("set_false_path",)),
        "rejects_real_clock": (both(WAVE, r"\1 [get_ports {" + i0 + "}]"), 1, ("clock vclk 2 source",)),
        "rejects_changed_input_delay": ({"live": (r"set_input_delay 0\.4\b", "set_input_delay 0.41"),
                                         "flow": (r"set_input_delay 0\.4000( .*" + line_of(i2) + ")",
                                                  r"set_input_delay 0.4100\1")},
                                        1, ("input_delay 0.41 vclk",)),
        "rejects_wrong_corner_liberty": ({"platform": (r"SS_100C_1V60_LIB_FILES = (\S+)/upduo__ss_100C_1v60\.lib",
                                                       r"SS_100C_1V60_LIB_FILES = \1/upduo__tt_025C_1v80.lib")},
                                         1, ("SS_100C_1V60_LIB_FILES",)),
        "rejects_derate_tcl_beside_config": ({"derate_file": (None, None)}, 1, ("derate.tcl: present",)),
        # driving cell: a cell of the library (spec/cells.tsv) that is a logic cell, its pin an output
        "rejects_driving_cell_not_in_cell_list": ({"spec": (r"(?m)^driving_cell\s+\S+\s+\S+",
                                                            "driving_cell upd_buf_1 X")},
                                                  1, ("driving_cell upd_buf_1", "not in the cell list")),
        "rejects_driving_cell_tap": ({"spec": (r"(?m)^driving_cell\s+\S+\s+\S+", "driving_cell upd_tap_1 VPWR")},
                                     1, ("driving_cell upd_tap_1", "kind tap")),
        "rejects_driving_pin_an_input": ({"spec": (r"(?m)^driving_cell\s+(\S+)\s+\S+", r"driving_cell \1 A")},
                                         1, ("pin A", "*.PININFO I")),
        # coverage: one port bit left out of one command (the live SDC names the others instead)
        "rejects_output_without_load": ({
            "live": (r"(set_load .*)\[all_outputs\]", r"\1[get_ports " + nl.outputs_but(o_last) + "]"),
            "flow": (r"set_load -pin_load \S+ " + line_of(o_last) + r"\n", "")}, 1, (o_last, "no set_load")),
        "rejects_input_without_driving_cell": ({
            "live": (r"(set_driving_cell .*)\[all_inputs\]", r"\1[get_ports " + nl.inputs_but(i_last) + "]"),
            "flow": (r"set_driving_cell .*" + line_of(i_last) + r"\n", "")}, 1, (i_last, "no set_driving_cell")),
        "rejects_input_without_input_delay": ({
            "live": (r"(set_input_delay .*)\[all_inputs\]", r"\1[get_ports " + nl.inputs_but(i0) + "]"),
            "flow": (r"set_input_delay .*" + line_of(i0) + r"\n", "")}, 1, (i0, "no set_input_delay")),
        "rejects_output_without_output_delay": ({
            "live": (r"(set_output_delay .*)\[all_outputs\]", r"\1[get_ports " + nl.outputs_but(o1) + "]"),
            "flow": (r"set_output_delay .*" + line_of(o1) + r"\n", "")}, 1, (o1, "no set_output_delay")),
        # a bit one index past the input bus names no port
        "rejects_get_ports_naming_no_port": ({
            "live": (r"(set_input_delay .*)\[all_inputs\]",
                     r"\1[get_ports {" + " ".join(n for n, _ in nl.inputs) + " " + nl.past_bus + "}]"),
            "flow": (r"(set_input_delay .*)\[get_ports \{" + re.escape(nl.bus_bits[0]) + r"\}\]",
                     r"\1[get_ports {" + nl.bus_bits[0] + " " + nl.past_bus + "}]")},
            1, ("set_input_delay", f"get_ports '{nl.past_bus}' names no port")),
        "rejects_input_delay_on_output_port": ({
            "live": (r"(set_input_delay .*)\[all_inputs\]", r"\1[get_ports *]"),
            "flow": (r"(set_input_delay .*)" + line_of(i0), r"\1[get_ports {" + i0 + " " + o0 + "}]")},
            1, (f"set_input_delay on output port {o0}",)),
        "rejects_port_covered_twice_with_different_values": ({
            "live": (r"\Z", "set_input_delay 0.5 -clock vclk [get_ports {" + i2 + "}]\n"),
            "flow": (r"\Z", "set_input_delay 0.5000 -clock [get_clocks {vclk}] -add_delay [get_ports {" + i2 + "}]\n")},
            1, (i2, "set_input_delay 2 times, different values")),
        # waveform: as the spec (0 1.0), written or by default; one edge moved by 0.1 or by 0.0001
        "rejects_changed_waveform": (both(WAVE, r"\1 -waveform {0 1.1}"), 1, ("clock_waveform 0 1.1 ",)),
        "rejects_waveform_fall_just_late": (both(WAVE, r"\1 -waveform {0 1.0001}"), 1, ("clock_waveform 0 1.0001 ",)),
        "rejects_waveform_fall_just_early": (both(WAVE, r"\1 -waveform {0 0.9999}"), 1, ("clock_waveform 0 0.9999 ",)),
        "rejects_waveform_rise_just_late": (both(WAVE, r"\1 -waveform {0.0001 1.0}"), 1, ("clock_waveform 0.0001 1 ",)),
        # no -waveform: the default follows the period (0, period/2), which then differs from the spec
        "rejects_default_waveform_of_changed_period": (both(r"-period 2\.0+\b", "-period 2.1"), 1,
                                                       ("clock_waveform 0 1.05 (no -waveform",)),
    }


def main():
    try:
        CASES = cases(Netlist(NETLIST))
    except (ValueError, OSError) as e:
        sys.stderr.write(f"test_check_sdc.py: error: {e}\n")
        return 2
    if len(sys.argv) != 2 or sys.argv[1] not in CASES and sys.argv[1] != "stops_on_nokit":
        sys.stderr.write(f"usage: test_check_sdc.py {{{'|'.join(list(CASES) + ['stops_on_nokit'])}}}\n")
        return 2
    case = sys.argv[1]
    py = sys.executable
    if case == "stops_on_nokit":
        env = dict(os.environ, PDK="nokit")
        r = subprocess.run([py, CHECK], env=env, capture_output=True, text=True)
        ok = r.returncode == 2 and "nokit" in r.stderr
        print(f"{'PASS' if ok else 'FAIL'} {case}: exit {r.returncode}, stderr: {r.stderr.strip()}")
        return 0 if ok else 1
    edits, want_rc, want_texts = CASES[case]
    ok = True
    for which, (pattern, repl) in edits.items():
        run_ok, lines = run(case, which, pattern, repl, want_rc, want_texts)
        ok = ok and run_ok
        for l in lines:
            print(l)
    print(f"{'PASS' if ok else 'FAIL'} {case}")
    return 0 if ok else 1


def run(case, which, pattern, repl, want_rc, want_texts):
    """One edit on one file, check_sdc.py on the copies: (as it must, lines to print)."""
    with tempfile.TemporaryDirectory() as tmp:
        if which == "derate_file":
            with open(os.path.join(tmp, "derate.tcl"), "w") as f:
                f.write("set_timing_derate -late 1.0\n")
        sdc = FLOW_SDC if which == "flow" else SDC
        files = {"sdc": sdc, "spec": SPEC, "platform": PLATFORM_MK, "block": BLOCK_MK}
        copies = {}
        for key, src in files.items():
            with open(src) as f:
                text = f.read()
            if key == which or key == "sdc" and which in ("live", "flow"):
                if pattern is None:
                    text = repl(text) if repl else text
                else:
                    text, n = re.subn(pattern, repl, text)
                    if n != 1:
                        return False, [f"FAIL {case} ({which}): edit '{pattern}' applied {n} times to {src}"]
            copies[key] = os.path.join(tmp, key + os.path.splitext(src)[1])
            with open(copies[key], "w") as f:
                f.write(text)
        r = subprocess.run([sys.executable, CHECK, "--verilog", NETLIST, "--spec", copies["spec"],
                            "--sdc", copies["sdc"], "--config", copies["platform"],
                            "--config", copies["block"]], capture_output=True, text=True)
    diffs = [l for l in r.stdout.splitlines() if l.startswith("DIFF")]
    ok = r.returncode == want_rc
    if want_texts:
        ok = ok and any(all(t in l for t in want_texts) for l in diffs)
    need = ", a finding with " + " + ".join(repr(t) for t in want_texts) if want_texts else ""
    edited = {"flow": FLOW_SDC, "spec": SPEC, "platform": PLATFORM_MK}.get(which, SDC)
    head = (f"{'pass' if ok else 'FAIL'} {case} ({which}: {os.path.relpath(edited, REPO)}): "
            f"exit {r.returncode} (want {want_rc}{need})")
    return ok, [head] + ["  " + l for l in diffs + r.stderr.splitlines()]


if __name__ == "__main__":
    sys.exit(main())
