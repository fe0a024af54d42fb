"""The cell list spec/cells.tsv: name, kind and CI stage per cell."""
import os

from .kit import REPO

TSV = os.path.join(REPO, "spec", "cells.tsv")
KINDS = ("tap", "logic", "sequential")


def read(path=TSV):
    """[{"name", "kind", "stage"}] in file order; ValueError on a bad row."""
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            f_ = raw.split("#", 1)[0].split()
            if not f_:
                continue
            if len(f_) != 3 or f_[1] not in KINDS or f_[2] not in ("1", "2", "3"):
                raise ValueError(f"{path}:{n}: malformed cell row: {raw.strip()}")
            out.append({"name": f_[0], "kind": f_[1], "stage": int(f_[2])})
    return out


def get(name, path=TSV):
    for c in read(path):
        if c["name"] == name:
            return c
    raise ValueError(f"unknown cell '{name}' (not in spec/cells.tsv)")


def names(path=TSV):
    return [c["name"] for c in read(path)]
