"""SYM.a: each declared pair against its mirror image, layer by layer.

The window is every present unit's footprint of the pair with its mirror
image. The figure is the XOR area left of the axis: a body of height h
nudged by one step s gives s * h on each side of the nudge, 2 * s * h."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun
from gripe.qa import declared

RULE = "SYM.a"
EXAMINES = "layer windows"


def window(devs, axis2: int) -> db.Region:
    r = db.Region([d.footprint for d in devs])
    r += r.transformed(declared.mirror(axis2))
    r.merge()
    return r


def xor_left(shapes: db.Region, win: db.Region, axis2: int) -> db.Region:
    """The XOR of the window's shapes against their mirror image, left of
    the axis."""
    b = win.bbox()
    inside = shapes & win
    left = inside & db.Region(db.Box(b.left, b.bottom, axis2 // 2, b.top))
    right = inside & db.Region(db.Box(axis2 // 2, b.bottom, b.right, b.top))
    # the window is its own mirror image, so the right half lands on the left
    return left ^ right.transformed(declared.mirror(axis2))


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    b, axis2, areas = whole_cell(cl)
    rr.extra["whole_cell"] = {"axis_x2": axis2, "window": declared.box_list(b), "areas": areas}
    if not cdef["pairs"]:
        rr.subject = "no pair is declared"
        return rr
    layers = list(cl.table.kit["layers"])
    regions = {n: cl.region(n, RULE) for n in layers}
    windows = []
    for pair in cdef["pairs"]:
        if pair.get("crossover"):
            raise QaError(f"{cl.cell}: pair {declared.label(pair)} declares a crossover, which SYM.a "
                          "does not judge yet")
        axis2 = cl.axis2(pair["axis"], RULE)
        if axis2 % 2:
            raise QaError(f"{cl.cell}: the axis of {declared.label(pair)} is off the dbu grid")
        sides, pairs, unpaired = declared.units(cl, cdef, pair, axis2)
        devs = [d for s in sides for d in s]
        name = f"pair {declared.label(pair)}"
        gone = declared.missing_result(RULE, cl, cdef, name, pair["devices"])
        if gone:
            rr.results.append(gone)
        windows.append({
            "pair": declared.label(pair), "axis_x2": axis2,
            "units": [{"a": a.name or f"unnamed at {a.footprint.center()}",
                       "b": b.name or f"unnamed at {b.footprint.center()}",
                       "window_a": declared.box_list(a.footprint),
                       "window_b": declared.box_list(b.footprint)} for a, b in pairs],
            "unpaired": [{"device": d.name or "unnamed", "window": declared.box_list(d.footprint)}
                         for d in unpaired],
            "missing": declared.absent(cl, cdef, pair["devices"]),
        })
        if not devs:
            continue    # no device to build a window from: the missing line stands alone
        win = window(devs, axis2)
        for n in layers:
            x = xor_left(regions[n], win, axis2)
            area = x.area()
            rr.examined += 1
            rr.results.append(Result(RULE, cl.cell, name, area, limit, "dbu²", area <= limit,
                                     layer=n, detail=f"XOR {area}", markers=list(x.each())))
    rr.extra["windows"] = windows
    return rr


def whole_cell(cl, layers=None):
    """(window, axis2, {layer: XOR area}) of the whole cell against its
    reflection about the centre line of its boundary (its bounding box when
    it has none), left of that line. For information on our cells; the
    subject of SYM.a on the kit's libraries."""
    layers = layers or list(cl.table.kit["layers"])
    pr = cl.region("prBoundary", RULE)
    b = pr.bbox() if not pr.is_empty() else cl.top.bbox()
    axis2 = b.left + b.right
    if axis2 % 2:
        raise QaError(f"{cl.cell}: the centre line is off the dbu grid")
    win = db.Region(b)
    return b, axis2, {n: xor_left(cl.region(n, RULE), win, axis2).area() for n in layers}


def run_library(cl, lib, limit) -> RuleRun:
    """The whole cell against its reflection, layer by layer."""
    rr = RuleRun(RULE, cl.cell, limit)
    b, axis2, areas = whole_cell(cl)
    rr.extra["whole_cell"] = {"axis_x2": axis2, "window": declared.box_list(b), "areas": areas}
    for n, area in areas.items():
        rr.examined += 1
        rr.results.append(Result(RULE, cl.cell, "whole cell", area, limit, "dbu²", area <= limit,
                                 layer=n, detail=f"XOR {area}"))
    return rr
