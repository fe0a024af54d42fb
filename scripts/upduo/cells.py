"""The cell list spec/cells.tsv: name, kind, CI stage and function per cell."""
import os

from .kit import REPO

TSV = os.path.join(REPO, "spec", "cells.tsv")
KINDS = ("tap", "logic", "sequential")


def read(path=TSV):
    """[{"name", "kind", "stage", "function": {out: expr}}] in file order; ValueError on a bad row."""
    out = []
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            f_ = raw.split("#", 1)[0].split()
            if not f_:
                continue
            if len(f_) != 4 or f_[1] not in KINDS or f_[2] not in ("1", "2", "3"):
                raise ValueError(f"{path}:{n}: malformed cell row: {raw.strip()}")
            fn = {}
            if f_[3] != "-":
                for item in f_[3].split(";"):
                    o, eq, e = item.partition("=")
                    if not eq or not o or not e:
                        raise ValueError(f"{path}:{n}: malformed function '{item}'")
                    fn[o] = e
            out.append({"name": f_[0], "kind": f_[1], "stage": int(f_[2]), "function": fn})
    return out


def get(name, path=TSV):
    for c in read(path):
        if c["name"] == name:
            return c
    raise ValueError(f"unknown cell '{name}' (not in spec/cells.tsv)")


def names(path=TSV):
    return [c["name"] for c in read(path)]
