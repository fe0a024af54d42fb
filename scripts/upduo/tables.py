"""Readers for the committed tables: tech/<kit>.rules and spec/template.spec.

Both stop with ValueError naming file, line and the offending text on any malformed row.
"""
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


def read_template(path):
    """Return dict key -> float from spec/template.spec."""
    out = {}
    for n, f in _rows(path):
        if len(f) != 2 or not _NUM.match(f[1]):
            raise ValueError(f"{path}:{n}: malformed template row: {' '.join(f)}")
        if f[0] in out:
            raise ValueError(f"{path}:{n}: key '{f[0]}' defined twice")
        out[f[0]] = float(f[1])
    return out
