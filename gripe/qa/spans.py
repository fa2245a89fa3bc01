"""SYM.b: each mirror span of a cell against its mirror image about the span's
axis, on every layer of the table, with the span's crossovers swapped as SYM.a
swaps them. The spans together must cover the cell's width."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun
from gripe.qa import declared
from gripe.qa.symmetry import crossovers, image, pair_crossovers, xor_left

RULE = "SYM.b"
EXAMINES = "span layers"


def spans(cl, cdef, b: db.Box) -> list:
    """[(name, x1, x2, axis2, crossovers)] of the cell's mirror spans, `whole`
    being the boundary b. A span takes the crossovers of every pair on its
    axis besides its own."""
    out = []
    for s in cdef.get("mirror", []):
        axis2 = cl.axis2(s["axis"], RULE)
        if s["range"] == "whole":
            name, (x1, x2) = "whole", (b.left, b.right)
        else:
            (x1, x2) = s["range"]
            name = f"{x1}..{x2}"
        if x1 + x2 != axis2:
            raise QaError(f"{cl.cell}: the mirror span {name} is not symmetric about its axis "
                          f"(x1 + x2 = {x1 + x2}, twice the axis {axis2})")
        entries = s["crossover"] + pair_crossovers(cl, cdef, axis2)
        out.append((name, x1, x2, axis2, crossovers(cl, entries, axis2, f"span {name}", "span's axis")))
    return out


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    if not cdef.get("mirror"):
        rr.subject = "no mirror span is declared"
        return rr
    b = cl.boundary(RULE)
    found = spans(cl, cdef, b)
    extent = b + cl.top.bbox()
    layers = list(cl.table.kit["layers"])
    regions = {n: cl.region(n, RULE) for n in layers}
    record = []
    for name, x1, x2, axis2, swaps in found:
        win = db.Region(db.Box(x1, extent.bottom, x2, extent.top))
        record.append({"span": name, "range": [x1, x2], "axis_x2": axis2,
                       "window": declared.box_list(win.bbox()),
                       "crossover": [{"box": declared.box_list(x), "swap": list(w)} for x, w in swaps]})
        for n in layers:
            x = xor_left(regions[n], win, axis2, image(regions, n, swaps))
            area = x.area()
            rr.examined += 1
            rr.results.append(Result(RULE, cl.cell, f"span {name}", area, limit, "dbu²", area <= limit,
                                     layer=n, detail=f"XOR {area}", markers=list(x.each())))
    rr.extra["spans"] = record

    # cover
    bare = db.Region(db.Box(extent.left, extent.bottom, extent.right, extent.top))
    bare -= db.Region([db.Box(x1, extent.bottom, x2, extent.top) for _, x1, x2, _, _ in found])
    gaps = sorted((p.bbox().left, p.bbox().right) for p in bare.each())
    width = sum(r - l for l, r in gaps)
    rr.results.append(Result(RULE, cl.cell, "spans", width, 0, "dbu", width == 0,
                             detail=f"width in no span {width}" +
                             (f" (x {', '.join(f'{l}..{r}' for l, r in gaps)})" if gaps else ""),
                             markers=list(bare.each())))
    return rr

