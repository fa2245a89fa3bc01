"""SYM.a: each declared pair against its mirror image, layer by layer.
Inside a crossover box each of its two layers is compared with the mirror
image of the other."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun
from gripe.qa import declared

RULE = "SYM.a"
EXAMINES = "layer windows"


def window(devs, axis2: int, crossovers=()) -> db.Region:
    r = db.Region([d.footprint for d in devs])
    r += r.transformed(declared.mirror(axis2))
    for box, _ in crossovers:
        r.insert(box)
    r.merge()
    return r


def xor_left(shapes: db.Region, win: db.Region, axis2: int, image: db.Region | None = None) -> db.Region:
    """The XOR of the window's shapes against the mirror image of `image`
    (by default the same shapes), left of the axis."""
    b = win.bbox()
    inside = shapes & win
    image = inside if image is None else image & win
    left = inside & db.Region(db.Box(b.left, b.bottom, axis2 // 2, b.top))
    right = image & db.Region(db.Box(axis2 // 2, b.bottom, b.right, b.top))
    # the window is its own mirror image, so the right half lands on the left
    return left ^ right.transformed(declared.mirror(axis2))


def crossovers(cl, entries: list, axis2: int, owner: str, axis_name: str = "pair's axis") -> list:
    """[(box, (layer A, layer B))] of a pair's or a span's crossovers. A box
    must be its own mirror image about the axis, and boxes of one owner must
    not overlap."""
    out = []
    for xo in entries:
        box = db.Box(*xo["box"])
        what = f"{cl.cell}: the crossover {xo['box']} of {owner}"
        if box.left + box.right != axis2:
            raise QaError(f"{what} is not symmetric about the {axis_name} (x1 + x2 = "
                          f"{box.left + box.right}, twice the axis {axis2})")
        for n in xo["swap"]:
            if n not in cl.table.kit["layers"]:
                raise QaError(f"{what} swaps {n}, which the table has no layer of")
        for other, _ in out:
            if not (db.Region(other) & db.Region(box)).is_empty():
                raise QaError(f"{what} overlaps the crossover {declared.box_list(other)}")
        out.append((box, tuple(xo["swap"])))
    return out


def pair_crossovers(cl, cdef, axis2: int) -> list:
    """The table's crossover entries of every pair on an axis."""
    return [xo for pair in cdef["pairs"] if cl.axis2(pair["axis"], RULE) == axis2
            for xo in pair.get("crossover", [])]


def image(regions: dict, name: str, crossovers) -> db.Region | None:
    """What a layer is compared with, before the mirror: the layer itself,
    but inside each crossover box that swaps it, the other layer of the box.
    None where no crossover swaps it."""
    if not any(name in swap for _, swap in crossovers):
        return None
    out = regions[name] - db.Region([box for box, _ in crossovers])
    for box, (a, b) in crossovers:
        other = b if name == a else a if name == b else name
        out += regions[other] & db.Region(box)
    return out


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    swaps = []
    if cdef["pairs"]:
        centre = cl.axis2("centre", RULE)
        swaps = crossovers(cl, pair_crossovers(cl, cdef, centre), centre, "the pairs on the centre line")
    b, axis2, areas = whole_cell(cl, crossovers=swaps)
    rr.extra["whole_cell"] = {"axis_x2": axis2, "window": declared.box_list(b), "areas": areas,
                              "crossover": [{"box": declared.box_list(x), "swap": list(w)} for x, w in swaps]}
    if not cdef["pairs"]:
        rr.subject = "no pair is declared"
        return rr
    layers = list(cl.table.kit["layers"])
    regions = {n: cl.region(n, RULE) for n in layers}
    windows = []
    for pair in cdef["pairs"]:
        axis2 = cl.axis2(pair["axis"], RULE)
        if axis2 % 2:
            raise QaError(f"{cl.cell}: the axis of {declared.label(pair)} is off the dbu grid")
        swaps = crossovers(cl, pair.get("crossover", []), axis2, f"pair {declared.label(pair)}")
        sides, pairs, unpaired = declared.units(cl, cdef, pair, axis2)
        devs = [d for s in sides for d in s]
        name = f"pair {declared.label(pair)}"
        rr.results += declared.missing_results(RULE, cl, cdef, name, pair["devices"])
        windows.append({
            "pair": declared.label(pair), "axis_x2": axis2,
            "units": [{"a": a.name or f"unnamed at {a.footprint.center()}",
                       "b": b.name or f"unnamed at {b.footprint.center()}",
                       "window_a": declared.box_list(a.footprint),
                       "window_b": declared.box_list(b.footprint)} for a, b in pairs],
            "unpaired": [{"device": d.name or "unnamed", "window": declared.box_list(d.footprint)}
                         for d in unpaired],
            "missing": declared.absent(cl, cdef, pair["devices"]),
            "wrong": declared.wrong(cl, cdef, pair["devices"]),
            "crossover": [{"box": declared.box_list(box), "swap": list(swap)} for box, swap in swaps],
        })
        if not devs:
            continue    # no device to build a window from: the missing line stands alone
        win = window(devs, axis2, swaps)
        for n in layers:
            x = xor_left(regions[n], win, axis2, image(regions, n, swaps))
            area = x.area()
            rr.examined += 1
            rr.results.append(Result(RULE, cl.cell, name, area, limit, "dbu²", area <= limit,
                                     layer=n, detail=f"XOR {area}", markers=list(x.each())))
    rr.extra["windows"] = windows
    return rr


def whole_cell(cl, layers=None, crossovers=()):
    """(window, axis2, {layer: XOR area}) of the whole cell against its
    reflection about the centre line of its boundary (its bounding box when
    it has none), left of that line, with the crossovers given swapped. For
    information on our cells; the subject of SYM.a on the kit's libraries."""
    layers = layers or list(cl.table.kit["layers"])
    pr = cl.region("prBoundary", RULE)
    b = pr.bbox() if not pr.is_empty() else cl.top.bbox()
    axis2 = b.left + b.right
    if axis2 % 2:
        raise QaError(f"{cl.cell}: the centre line is off the dbu grid")
    win = db.Region(b)
    regions = {n: cl.region(n, RULE) for n in layers}
    return b, axis2, {n: xor_left(regions[n], win, axis2, image(regions, n, crossovers)).area()
                      for n in layers}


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
