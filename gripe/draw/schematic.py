"""The connections of a hand-written schematic (cells/CELL.spice), for the
generators that route a cell's nets by name.

Each table device is one schematic device: an npn13G2 `X<name> C B E bn`, or
a resistor of `segments` bodies `X<name>` (one) or `X<name>_1 .. X<name>_n`
in series, whose ends are the first body's first node and the last body's
second node. Every table device must be in the schematic and every
schematic device in the table; a mismatch is an error, never a guess.
"""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class SchematicError(Exception):
    pass


def read(cell, devices, path=None) -> dict:
    """{device: {'C','B','E'} or {'a','b'}: net} for the table's devices."""
    path = Path(path or ROOT / "cells" / f"{cell}.spice")
    lines, sub = [], None
    for raw in path.read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
    inst = {}
    for s in lines:
        w = s.split()
        if w[0].lower() == ".subckt":
            sub = w[1]
            continue
        if w[0].lower() == ".ends":
            sub = None
            continue
        if sub == cell and w[0][0] in "Xx":
            nodes = [t for t in w[1:] if "=" not in t]
            inst[w[0][1:]] = nodes
    if not inst:
        raise SchematicError(f"{path}: no subcircuit {cell} with devices")
    out, seen = {}, set()
    for dev, d in devices.items():
        if d["type"] == "npn13G2":
            if dev not in inst or inst[dev][-1].lower() != "npn13g2":
                raise SchematicError(f"{path}: {dev} is not an npn13G2 of {cell}")
            c, b, e = inst[dev][:3]
            out[dev] = {"C": c, "B": b, "E": e}
            seen.add(dev)
            continue
        n = d["segments"]
        names = [dev] if n == 1 else [f"{dev}_{i + 1}" for i in range(n)]
        for nm in names:
            if nm not in inst or inst[nm][-1] != d["type"]:
                raise SchematicError(f"{path}: {nm} is not a {d['type']} body of {cell}")
        for a, b in zip(names, names[1:]):
            if inst[a][1] != inst[b][0]:
                raise SchematicError(f"{path}: {a} and {b} are not in series")
        out[dev] = {"a": inst[names[0]][0], "b": inst[names[-1]][1]}
        seen.update(names)
    extra = sorted(set(inst) - seen)
    if extra:
        raise SchematicError(f"{path}: devices not in the table: {', '.join(extra)}")
    return out
