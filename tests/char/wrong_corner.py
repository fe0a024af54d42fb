#!/usr/bin/env python3
"""A library really characterized at the wrong temperature, labelled with the right corner name:
the independent bench, which takes its conditions from the name, must reject it on the figures.

usage:
  wrong_corner.py make CORNER NETDIR RUN_DIR
      characterize the first logic cell of flow/char/cells.tsv (NETDIR/<cell>.rc.spice) for CORNER from a
      run-time copy of flow/char/corners.tsv whose CORNER row says the other end of the
      temperature range (25 <-> 100 C; the committed table is not touched), then relabel the
      result with the name's temperature everywhere (nom_temperature, operating_conditions
      temperature, the header comment): RUN_DIR/upduo__CORNER.lib, every label right.
  wrong_corner.py check CORNER LIB FIGURES.json
      LIB's labels must all agree with CORNER (tests/char/corners.py), and the independent
      check against FIGURES (measured at the name's conditions) must fail, on figures only
      (no label), among them the delays; prints the worst relative error per entry kind.
  wrong_corner.py honest CORNER NETDIR LEF RUN_DIR
      the reverse: the library 'make' characterized at the wrong temperature, honestly labelled
      with that temperature (RUN_DIR/characterized_at_<T>C.lib), benched with --corner CORNER:
      the bench must simulate at the name's temperature, not the file's, so the delays fail,
      and the temperature labels fail (nom_temperature, operating_conditions temperature).
Exit 0 when the wrong library is caught as stated; 1 otherwise; 2 on bad input.
"""
import json
import os
import re
import subprocess
import sys

import corners
import independent

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")))
from scripts.upduo import kit  # noqa: E402

cn = corners.cn
REPO = corners.REPO
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
           "fall_power", "cell_leakage_power", "leakage_power", "rise_capacitance",
           "fall_capacitance", "capacitance", "area")


def make(corner, netdir, run):
    section, temp, vdd = cn.parse(corner)
    wrong = corners.other_temp(temp)
    os.makedirs(run, exist_ok=True)
    tsv = os.path.join(run, f"corners_{corner}_at_{wrong}C.tsv")
    with open(tsv, "w") as f:
        f.write(corners.damage_table(open(corners.CORNERS_TSV).read(), corner,
                                     {"temp_C": f"{wrong}"}))
    # the first logic cell only: one cell proves the bench takes its conditions from the name
    # (every cell at the wrong temperature cost a full characterization per corner)
    rows = [ln.split() for ln in open(os.path.join(REPO, "flow", "char", "cells.tsv"))
            if ln.split() and not ln.lstrip().startswith("#")]
    cells = [r[0] for r in rows if r[1] == "logic"][:1]
    raw = os.path.join(run, f"characterized_at_{wrong}C.lib")
    cmd = [sys.executable, os.path.join(REPO, "flow", "char", "characterize.py"), corner, raw]
    cmd += [f"{c}={os.path.join(netdir, c + '.rc.spice')}" for c in cells]
    cmd += ["--corners", tsv, "--run", os.path.join(run, "char")]
    r = subprocess.run(cmd, cwd=REPO)
    if r.returncode:
        print(f"FAIL: characterize.py exited {r.returncode}")
        return 1
    text = open(raw).read()
    g = corners.lp.parse_text(text, raw)
    if float(g.attrs["nom_temperature"]) != wrong:
        print(f"FAIL: {raw} was not characterized at {wrong} C")
        return 1
    for field in ("nom_temperature", "operating_conditions temperature"):
        text = corners.set_label(text, field, f"{temp}")
    text, n = re.subn(r"(Corner \S+: models \S+, )[-\d.]+( C,)", rf"\g<1>{temp}\g<2>", text)
    if n != 1:
        print("FAIL: no header comment line 'Corner ...: models ..., T C,' to relabel")
        return 1
    out = os.path.join(run, f"upduo__{corner}.lib")
    with open(out, "w") as f:
        f.write(text)
    print(f"{corner}: characterized at {wrong} C ({raw}), labelled {temp} C -> {out}")
    return 0


def check(corner, lib, figs):
    cn.parse(corner)
    fig = json.load(open(figs))
    fails = []
    labels = corners.lib_file_checks(lib, corner)
    bad = [m for ok, _, m in labels if not ok]
    print(f"corner truth: {len(labels)} label checks, {len(bad)} failed")
    if bad:
        fails.append(f"the labels are not all right ({bad[:2]}): this case needs a right name")
    if fig["corner"] != corner:
        fails.append(f"figures measured at {fig['corner']}, not {corner}")
    # the wrong library holds the first logic cell only (make): the figures of that cell
    present = independent.Lib(lib).cells()
    fig = dict(fig, cells={c: F for c, F in fig["cells"].items() if c in present})
    if not fig["cells"]:
        fails.append(f"no cell of {lib} was measured")
    res = independent.check(lib, fig)
    got = [m for ok, m in res if not ok]
    label_fields = tuple(f + ":" for f in corners.LABELS)
    lab = [m for m in got if m.startswith(label_fields) or m.startswith("figures measured")]
    print(f"independent bench: {len(res)} checks, {len(got)} failed ({len(lab)} on labels)")
    if lab:
        fails.append(f"the bench failed on labels ({lab[:2]}), not only on figures")
    delays = [m for m in got if re.search(r"\bcell_(rise|fall)\[", m)]
    if not delays:
        fails.append("the bench did not reject a delay (cell_rise / cell_fall)")
    # margin: worst relative error per entry kind, over every gated figure
    worst = {}
    for ok, m in res:
        mm = re.match(r"(.*?): Liberty (\S+) vs bench (\S+) ", m)
        kind = mm and next((k for k in ENTRIES if re.search(rf"(^|[ ]){k}\b", mm.group(1))), None)
        if not kind or not float(mm.group(3)):
            continue
        rel = (float(mm.group(2)) - float(mm.group(3))) / abs(float(mm.group(3)))
        if abs(rel) >= abs(worst.get(kind, (0.0, ""))[0]):
            worst[kind] = (rel, m)
    for kind, (rel, m) in sorted(worst.items(), key=lambda kv: -abs(kv[1][0])):
        print(f"  worst {kind}: {rel:+.1%}  ({m})")
    for m in got[:8]:
        print("   ", m)
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED", f"wrong temperature, right name ({corner}): "
          + ("caught on the figures" if not fails else "not caught as it must be"))
    return 1 if fails else 0


def honest(corner, netdir, lef, run):
    section, temp, vdd = cn.parse(corner)
    wrong = corners.other_temp(temp)
    raw = os.path.join(run, f"characterized_at_{wrong}C.lib")
    cells = {c: os.path.join(netdir, c + ".rc.spice") for c in independent.Lib(raw).cells()}
    fig = independent.measure(raw, corner, cells, {c: lef for c in cells},
                              os.path.join(run, "indep_honest"))
    res = independent.check(raw, fig)
    got = [m for ok, m in res if not ok]
    print(f"independent bench on {os.path.basename(raw)} (labels say {wrong} C) with --corner "
          f"{corner}: simulated at {fig['temp']} C; {len(res)} checks, {len(got)} failed")
    for m in got:
        print("   ", m)
    fails = []
    if fig["temp"] != temp:
        fails.append(f"the bench simulated at {fig['temp']} C, not at the name's {temp} C")
    for field in ("nom_temperature", "operating_conditions temperature"):
        if not any(m.startswith(field + ":") for m in got):
            fails.append(f"the label {field} ({wrong} C) was not rejected")
    others = [m for m in got if m.startswith(tuple(f + ":" for f in corners.LABELS))
              and not m.startswith(("nom_temperature:", "operating_conditions temperature:"))]
    if others:
        fails.append(f"labels other than the temperature rejected: {others[:2]}")
    if not any(re.search(r"\bcell_(rise|fall)\[", m) for m in got):
        fails.append("the bench did not reject a delay: it did not simulate at the name's temperature")
    for f in fails:
        print("FAIL", f)
    print("PASS" if not fails else "FAILED", f"characterized at {wrong} C, labelled so, benched as "
          f"{corner}: " + ("caught on the temperature labels and the delays" if not fails
                          else "not caught as it must be"))
    return 1 if fails else 0


def main(argv):
    if len(argv) == 4 and argv[0] == "make":
        return make(*argv[1:])
    if len(argv) == 5 and argv[0] == "honest":
        return honest(*argv[1:])
    if len(argv) == 4 and argv[0] == "check":
        return check(*argv[1:])
    sys.stderr.write(__doc__)
    return 2


if __name__ == "__main__":
    kit.guard("wrong_corner.py")
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError, KeyError, RuntimeError) as e:
        sys.stderr.write(f"error: {e}\n")
        sys.exit(2)
