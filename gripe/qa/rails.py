"""RAIL.a: the bias rail on its track, at its width, across the whole cell.

The rail is the band of the net's labelled shapes on the rail layer where
they cover the widest stretch in x. Shapes joined to it (a via landing, a
stub) leave that band alone, so a rail is measured the same whether it is
drawn as one box or as pieces that merge."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun

RULE = "RAIL.a"
EXAMINES = "rails"


def covered(shapes: db.Region, y1: int, y2: int) -> list:
    """The x intervals over which the shapes cover the whole of y1..y2."""
    b = shapes.bbox()
    slab = db.Region(db.Box(b.left, y1, b.right, y2))
    if (shapes & slab).is_empty():
        return []
    out = [[b.left, b.right]]
    for gap in (slab - shapes).each():
        out = _cut(out, gap.bbox().left, gap.bbox().right)
    return out


def _cut(intervals, a, b):
    out = []
    for x1, x2 in intervals:
        if b <= x1 or a >= x2:
            out.append([x1, x2])
            continue
        if x1 < a:
            out.append([x1, a])
        if b < x2:
            out.append([b, x2])
    return out


def band(shapes: db.Region, centre: int):
    """(y1, y2, intervals) of the rail: the band of slabs, between the
    shapes' vertex heights, with the greatest covered length, the one
    nearest the declared centre among equals. None for no shapes."""
    ys = sorted({p.y for poly in shapes.each() for p in poly.each_point_hull()}
                | {p.y for poly in shapes.each() for h in range(poly.holes()) for p in poly.each_point_hole(h)})
    slabs = [(y1, y2, covered(shapes, y1, y2)) for y1, y2 in zip(ys, ys[1:])]
    slabs = [s for s in slabs if s[2]]
    if not slabs:
        return None

    def length(s):
        return sum(b - a for a, b in s[2])

    best = max(slabs, key=lambda s: (length(s), -abs(s[0] + s[1] - 2 * centre), -s[0]))
    i = slabs.index(best)
    y1, y2 = best[0], best[1]
    for s in reversed(slabs[:i]):
        if s[1] != y1 or s[2] != best[2]:
            break
        y1 = s[0]
    for s in slabs[i + 1:]:
        if s[0] != y2 or s[2] != best[2]:
            break
        y2 = s[1]
    return y1, y2, best[2]


def net_shapes(cl, layer: str, net: str) -> db.Region:
    """The merged shapes of one layer that carry the net's label."""
    labels = db.Texts(cl.top.begin_shapes_rec(cl.layer_index(layer, cl.table.kit["label_purpose"], RULE)))
    return cl.region(layer, RULE).interacting(labels.with_text(net, False))


def half(x2: int):
    """x2 / 2 as an int when whole."""
    return x2 // 2 if x2 % 2 == 0 else x2 / 2


def judge(cl, net: str, layer: str, centre: int, width: int, limit, where="the track at") -> list:
    """Offset, width and span of one rail against the declared ones."""
    b = cl.boundary(RULE)
    objects = f"rail {net}"
    shapes = net_shapes(cl, layer, net)
    found = band(shapes, centre) if not shapes.is_empty() else None
    if found is None:
        return [Result(RULE, cl.cell, objects, "none", f"a {net} rail", "", False, layer=layer,
                       detail=f"no {net} shape on {layer}", markers=[b])]
    y1, y2, spans = found
    offset2 = y1 + y2 - 2 * centre
    marker = [db.Box(min(a for a, _ in spans), y1, max(c for _, c in spans), y2)]
    text = ", ".join(f"{a}..{c}" for a, c in spans)
    return [
        Result(RULE, cl.cell, objects, half(offset2), limit, "dbu", abs(offset2) <= 2 * limit, layer=layer,
               detail=f"centre {half(y1 + y2)}, offset {half(offset2)} from {where} {centre}", markers=marker),
        Result(RULE, cl.cell, objects, y2 - y1, width, "dbu", y2 - y1 == width, layer=layer,
               detail=f"width {y2 - y1}", markers=marker),
        Result(RULE, cl.cell, objects, text, f"{b.left}..{b.right}", "", spans == [[b.left, b.right]],
               layer=layer, detail=f"span {text}", markers=marker),
    ]


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    br = cl.table.template["bias_rail"]
    centre = br["offset"] + br["track"] * br["pitch"]
    rr.examined = 1
    rr.results = judge(cl, br["net"], br["layer"], centre, br["width"], limit)
    return rr


def run_library(cl, lib, limit) -> RuleRun:
    """The library's supply rails, and the cell's height against its row."""
    rr = RuleRun(RULE, cl.cell, limit)
    if not lib["rails"]:
        raise QaError(f"the library entry declares no rails for {RULE}")
    b = cl.boundary(RULE)
    rr.results.append(Result(RULE, cl.cell, "boundary", b.height(), lib["row_height"], "dbu",
                             b.height() == lib["row_height"], detail=f"height {b.height()}"))
    for net, r in lib["rails"].items():
        rr.examined += 1
        rr.results += judge(cl, net, r["layer"], r["centre"], r["width"], limit, "the library's centre")
    return rr
