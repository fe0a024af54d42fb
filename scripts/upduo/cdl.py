"""Reader for the hand-written schematics views/cdl/upduo.cdl: ports in order and *.PININFO."""
import os

from .kit import REPO

CDL = os.path.join(REPO, "views", "cdl", "upduo.cdl")
KINDS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "POWER", "G": "GROUND"}


def read(path=CDL):
    """Return {cell: {"ports": [..], "info": {port: I|O|B|P|G}, "devices": [line, ..]}}."""
    cells, cur = {}, None
    with open(path) as f:
        lines = f.read().splitlines()
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        low = line.lower()
        if low.startswith(".subckt"):
            f_ = line.split()
            if len(f_) < 2:
                raise ValueError(f"{path}:{n}: .SUBCKT without a name")
            cur = {"ports": f_[2:], "info": {}, "devices": []}
            cells[f_[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low.startswith("*.pininfo"):
            for item in line.split()[1:]:
                pin, _, kind = item.partition(":")
                if kind not in KINDS or pin not in cur["ports"]:
                    raise ValueError(f"{path}:{n}: bad PININFO item '{item}'")
                cur["info"][pin] = kind
        elif cur is not None and line and not line.startswith("*"):
            cur["devices"].append(line)
    for name, c in cells.items():
        missing = [p for p in c["ports"] if p not in c["info"]]
        if missing:
            raise ValueError(f"{path}: {name}: no PININFO for {', '.join(missing)}")
    return cells


def cell(name, path=CDL):
    cells = read(path)
    if name not in cells:
        raise ValueError(f"unknown cell '{name}' (not in {os.path.relpath(path, REPO)})")
    return cells[name]
