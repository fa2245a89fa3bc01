"""The connections of a cell's hand-written schematic, by table device."""
from __future__ import annotations

from pathlib import Path

from gripe.spice import netlist as netlib

ROOT = Path(__file__).resolve().parents[2]
NODES = {"npn13G2": 4, "rppd": 3, "rsil": 3}   # the kit's terminals, substrate last


class SchematicError(Exception):
    """A schematic that does not match the table; str() is 'FILE: line N: cause'."""


def _instances(path, cell):
    try:
        subs = netlib.read(path)
    except netlib.NetlistError as e:
        raise SchematicError(str(e)) from None
    sub = subs.get(cell.lower())
    if sub is None:
        raise SchematicError(f"{path}: line 0: no .subckt {cell}")
    inst = {}
    for el in sub.body:
        if el.kind != "x":
            raise SchematicError(f"{path}: line {el.line}: {el.name} is not an instance of "
                                 "a kit device")
        want = {k.lower(): v for k, v in NODES.items()}.get(el.model.lower())
        if want is None:
            raise SchematicError(f"{path}: line {el.line}: {el.name} places {el.model}, "
                                 f"not one of {', '.join(NODES)}")
        if len(el.nodes) != want + 1:
            raise SchematicError(f"{path}: line {el.line}: {el.model} {el.name} has "
                                 f"{len(el.nodes) - 1} nodes, not {want}")
        inst[el.name[1:].lower()] = el
    if not inst:
        raise SchematicError(f"{path}: line {sub.line}: {cell} holds no device")
    return sub, inst


def read(cell, devices, path=None) -> dict:
    """{device: {'C','B','E'} or {'a','b'}: net} for the table's devices.

    An npn13G2 is `X<name> C B E bn`. A resistor of n segments is `X<name>`
    (n = 1) or `X<name>_1` .. `X<name>_n` in series, whose ends are the first
    body's first node and the last body's second node. Every table device must
    be in the schematic and every schematic device in the table."""
    path = Path(path or ROOT / "cells" / f"{cell}.spice")
    sub, inst = _instances(path, cell)
    out, seen = {}, set()
    for dev, d in devices.items():
        if d["type"] == "npn13G2":
            el = inst.get(dev.lower())
            if el is None or el.model.lower() != "npn13g2":
                raise SchematicError(f"{path}: line {sub.line}: {dev} is not an npn13G2 of {cell}")
            c, b, e = el.nodes[:3]
            out[dev] = {"C": c, "B": b, "E": e}
            seen.add(dev.lower())
            continue
        n = d["segments"]
        names = [dev] if n == 1 else [f"{dev}_{i + 1}" for i in range(n)]
        bodies = []
        for nm in names:
            el = inst.get(nm.lower())
            if el is None or el.model.lower() != d["type"].lower():
                raise SchematicError(f"{path}: line {sub.line}: {nm} is not a {d['type']} body "
                                     f"of {cell}")
            bodies.append(el)
        for a, b in zip(bodies, bodies[1:]):
            if a.nodes[1].lower() != b.nodes[0].lower():
                raise SchematicError(f"{path}: line {b.line}: {a.name} and {b.name} are not "
                                     "in series")
        out[dev] = {"a": bodies[0].nodes[0], "b": bodies[-1].nodes[1]}
        seen.update(nm.lower() for nm in names)
    extra = [el for key, el in inst.items() if key not in seen]
    if extra:
        raise SchematicError(f"{path}: line {extra[0].line}: devices not in the table: "
                             f"{', '.join(el.name for el in extra)}")
    return out
