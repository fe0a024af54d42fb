#!/usr/bin/env python3
"""Cases of tests/block/check_sdc.py, each made from the live files with one change.

Usage: test_check_sdc.py CASE      (CASE names below; exit 0 when the case behaves as it must)

The block's constraint.sdc and the platform/block config.mk are copied to a temporary folder,
one edit is applied (it must apply exactly once, so a case cannot silently stop testing what
its name says), and check_sdc.py runs on the copies.  Must-fail cases also require the finding
to name the changed field.
"""
import os
import re
import subprocess
import sys
import tempfile

REPO = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CHECK = os.path.join(REPO, "tests", "block", "check_sdc.py")
SDC = os.path.join(REPO, "flow", "block", "constraint.sdc")
PLATFORM_MK = os.path.join(REPO, "flow", "platform", "upduo", "config.mk")
BLOCK_MK = os.path.join(REPO, "flow", "block", "config.mk")


def four_decimals(text):
    """Every number of every command written as write_sdc writes it (0.75 -> 0.7500)."""
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            out.append(line)
        else:
            out.append(re.sub(r"(?<![\w.\[])(\d+\.\d+|\d+)(?![\w.\]])", lambda m: f"{float(m.group(1)):.4f}", line))
    return "\n".join(out) + "\n"


# case -> (file, pattern, replacement or function, expected exit, text the finding must hold)
CASES = {
    "accepts_block_constraints": (None, None, None, 0, None),
    "accepts_same_values_written_otherwise": ("sdc", None, four_decimals, 0, None),
    "rejects_changed_period": ("sdc", r"-period 2\.0\b", "-period 2.1", 1, "clock"),
    "rejects_swapped_corner_rc": ("platform", r"tt_025C_1v80:nom ss_100C_1v60:max",
                                  "tt_025C_1v80:max ss_100C_1v60:nom", 1, "UPDUO_CORNER_RC"),
    "rejects_changed_derate": ("sdc", r"-late 1\.05\b", "-late 1.10", 1, "derate_late"),
    "rejects_max_transition_just_above": ("sdc", r"set_max_transition 0\.75\b", "set_max_transition 0.7501",
                                          1, "max_transition"),
    "rejects_max_transition_just_below": ("sdc", r"set_max_transition 0\.75\b", "set_max_transition 0.7499",
                                          1, "max_transition"),
    "rejects_missing_derate": ("sdc", r"set_timing_derate -early 0\.95\n", "", 1, "no derate_early"),
    "rejects_derate_on_cell_delay_only": ("sdc", r"set_timing_derate -early 0\.95",
                                          "set_timing_derate -early -cell_delay 0.95", 1, "set_timing_derate"),
    "rejects_false_path": ("sdc", r"\Z", "set_false_path -to [get_ports {y[0]}]\n", 1, "set_false_path"),
    "rejects_real_clock": ("sdc", r"create_clock -name vclk -period 2\.0",
                           "create_clock -name vclk -period 2.0 [get_ports {a[0]}]", 1, "clock"),
    "rejects_changed_input_delay": ("sdc", r"set_input_delay 0\.4\b", "set_input_delay 0.41", 1, "input_delay"),
    "rejects_wrong_corner_liberty": ("platform", r"SS_100C_1V60_LIB_FILES = (\S+)/upduo__ss_100C_1v60\.lib",
                                     r"SS_100C_1V60_LIB_FILES = \1/upduo__tt_025C_1v80.lib", 1,
                                     "SS_100C_1V60_LIB_FILES"),
    "rejects_derate_tcl_beside_config": ("derate_file", None, None, 1, "derate.tcl: present"),
}


def main():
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
    which, pattern, repl, want_rc, want_text = CASES[case]
    with tempfile.TemporaryDirectory() as tmp:
        if which == "derate_file":
            with open(os.path.join(tmp, "derate.tcl"), "w") as f:
                f.write("set_timing_derate -late 1.0\n")
        files = {"sdc": SDC, "platform": PLATFORM_MK, "block": BLOCK_MK}
        copies = {}
        for key, src in files.items():
            with open(src) as f:
                text = f.read()
            if key == which:
                if pattern is None:
                    text = repl(text)
                else:
                    text, n = re.subn(pattern, repl, text)
                    if n != 1:
                        print(f"FAIL {case}: edit '{pattern}' applied {n} times to {src}")
                        return 1
            copies[key] = os.path.join(tmp, key + os.path.splitext(src)[1])
            with open(copies[key], "w") as f:
                f.write(text)
        r = subprocess.run([py, CHECK, "--sdc", copies["sdc"], "--config", copies["platform"],
                            "--config", copies["block"]], capture_output=True, text=True)
    diffs = [l for l in r.stdout.splitlines() if l.startswith("DIFF")]
    ok = r.returncode == want_rc
    if want_text is not None:
        ok = ok and any(want_text in l for l in diffs)
    print(f"{'PASS' if ok else 'FAIL'} {case}: exit {r.returncode} (want {want_rc})")
    for l in diffs + [l for l in r.stderr.splitlines()]:
        print("  " + l)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
