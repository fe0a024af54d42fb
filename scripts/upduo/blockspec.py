"""Reader of spec/block.spec, the routed block's specification: its function, timing
constraints, limits and corners.

One record per line, `<key> <field>...`, '#' comments.  Field kinds: n a number, w a word,
e an expression -- the rest of the line, its spaces dropped (only as the last field).
Every key is required; corner_rc and function may repeat (one record per corner, one per
output pair), the others appear once.  read() returns {key: value} -- a record of one field
gives its value, of several the list of them; a repeated key gives a list of tuples -- and
raises ValueError naming the file, the line and the record on anything else: an unknown key,
a wrong field count, a number that is not one, a key given twice (a function record twice
for the same pair), a key missing.  What the values mean is each reader's to check
(tests/block/check_sdc.py: the constraints; flow/block/check_sta.py: the corners;
flow/block/check_netlist.py: the function).
"""
import os
import re

from .kit import REPO

SPEC = os.path.join(REPO, "spec", "block.spec")
NUM = re.compile(r"^-?\d+(\.\d+)?([eE]-?\d+)?$")
KEYS = {  # key -> field kinds
    "function": "we", "clock": "wnw", "clock_waveform": "nn", "input_delay": "n", "output_delay": "n",
    "driving_cell": "ww", "output_load": "n", "derate_early": "n", "derate_late": "n",
    "max_transition": "n", "max_capacitance": "n", "corner_rc": "ww",
}
REPEATED = ("corner_rc", "function")


def read(path=SPEC):
    spec = {k: [] for k in REPEATED}
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            key, *vals = line.split()
            kinds = KEYS.get(key)
            if kinds is None:
                raise ValueError(f"{path}:{n}: unknown record '{key}'")
            if kinds.endswith("e") and len(vals) >= len(kinds):
                vals = vals[:len(kinds) - 1] + ["".join(vals[len(kinds) - 1:])]
            if len(vals) != len(kinds) or any(k == "n" and not NUM.match(v) for k, v in zip(kinds, vals)):
                raise ValueError(f"{path}:{n}: malformed {key} record: {line}")
            vals = [float(v) if k == "n" else v for k, v in zip(kinds, vals)]
            if key == "function" and any(vals[0] == p for p, _ in spec["function"]):
                raise ValueError(f"{path}:{n}: function of '{vals[0]}' given twice")
            if key in REPEATED:
                spec[key].append(tuple(vals))
            elif key in spec:
                raise ValueError(f"{path}:{n}: record '{key}' given twice")
            else:
                spec[key] = vals if len(vals) > 1 else vals[0]
    missing = [k for k in KEYS if k not in spec or spec[k] == []]
    if missing:
        raise ValueError(f"{path}: missing record(s) {', '.join(missing)}")
    return spec
