"""PTAP.a: a substrate tie (ptap1) near every HBT.

A tie is a Cont inside Activ and pSD outside NWell, outside every TRANS,
under Metal1 of the tie net. The distance runs from the HBT's TRANS to the
nearest such Cont, edge to edge, and is judged squared in integer dbu."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun

RULE = "PTAP.a"
EXAMINES = "HBTs"


def gap2(a: db.Box, b: db.Box) -> tuple:
    """(squared distance, dx, dy) between two boxes, edge to edge."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy, dx, dy


def ties(cl, net: str) -> list:
    """Boxes of the Conts that tie the substrate to the net."""
    # p+ diffusion in the substrate: no NWell, as the kit's LVS takes a ptap
    diff = (cl.region("Activ", RULE) & cl.region("pSD", RULE)) - cl.region("NWell", RULE)
    conts = cl.region("Cont", RULE).inside(diff).outside(cl.region("TRANS", RULE))
    out = []
    for poly in conts.each():
        b = poly.bbox()
        if cl.net_at("Metal1", b.center(), RULE) == net:
            out.append(b)
    return out


def nearest(trans: db.Box, boxes: list):
    """The box nearest the TRANS box with its (squared distance, dx, dy);
    among equals the lowest, then the leftmost."""
    if not boxes:
        return None
    return min(((gap2(trans, b), b) for b in boxes), key=lambda g: (g[0][0], g[1].bottom, g[1].left))


def um(d2: int) -> str:
    return f"{d2 ** 0.5 / 1000:.3f}"


def run(cl, cdef, limit, net=None) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    hbts = cl.hbts(RULE)
    if not hbts:
        rr.subject = "the cell has no HBT"
        return rr
    check_boxes(cl)
    net = net or cl.table.template["ptap_strip"]["net"]
    found = ties(cl, net)
    for h in hbts:
        rr.examined += 1
        c = h.trans.center()
        objects = f"TRANS at ({c.x}, {c.y})"
        if not found:
            rr.results.append(Result(RULE, cl.cell, objects, "none", f"{um(limit * limit)} µm", "", False,
                                     detail=f"no ptap1 tied to {net}", markers=[h.trans]))
            continue
        (d2, dx, dy), tie = nearest(h.trans, found)
        rr.results.append(Result(
            RULE, cl.cell, objects, float(um(d2)), f"{um(limit * limit)} µm", "", d2 <= limit * limit,
            detail=f"{um(d2)} µm to the tie at ({tie.left}, {tie.bottom}) (dx {dx}, dy {dy} dbu)",
            markers=[h.trans, tie]))
    return rr


def check_boxes(cl):
    """TRANS regions must be rectangles for the box distance to be exact."""
    for poly in cl.region("TRANS", RULE).each():
        if not poly.is_box():
            raise QaError(f"{cl.cell}: TRANS at {poly.bbox()} is not a rectangle")
