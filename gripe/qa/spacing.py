"""SPC.a: the distance between the collectors of the latch's storage pair.

A collector is the Metal1 bar of the placed npn13G2 under the kit cell's own
C label, found through the device names that the comparison with the
schematic gives. The edge distance runs between the two bars, the centre
distance between their box centres. Both are reported, never judged."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun
from gripe.qa import declared

RULE = "SPC.a"
EXAMINES = "collectors"
JUDGED = False
LIMIT = "none, reported, not judged"


def collector(cl, hbt) -> db.Box:
    """The Metal1 bar of the kit's npn13G2 under the C label of one HBT."""
    name = cl.table.kit["hbt_cell"]
    cl.extract(RULE)
    (label,) = hbt.points["C"]      # extract() holds every HBT to one C label
    found = []
    it = cl.top.begin_shapes_rec(cl.layer_index("Metal1", None, RULE))
    while not it.at_end():
        shape = it.shape()
        if (shape.is_box() or shape.is_polygon() or shape.is_path()) \
                and any(el.inst().cell.name == name for el in it.path()):
            poly = shape.polygon.transformed(it.trans())
            if poly.inside(label):
                found.append(poly)
        it.next()
    where = f"{hbt.name} (TRANS at {hbt.trans.center()})"
    if len(found) != 1:
        raise QaError(f"{cl.cell}: {where} has {len(found)} Metal1 shapes of the kit's {name} under its "
                      "C label, not 1, so it has no collector bar")
    if not found[0].is_box():
        raise QaError(f"{cl.cell}: the collector bar of {where} is not a rectangle")
    return found[0].bbox()


def gap(a: db.Box, b: db.Box) -> tuple:
    """(dx, dy) between two boxes, edge to edge, 0 where they overlap."""
    return (max(0, b.left - a.right, a.left - b.right), max(0, b.bottom - a.top, a.bottom - b.top))


def centres(a: db.Box, b: db.Box) -> tuple:
    """(2 dx, 2 dy) between the two box centres, so that both stay integers."""
    return (abs(a.left + a.right - b.left - b.right), abs(a.bottom + a.top - b.bottom - b.top))


def um(dx: int, dy: int, scale: int = 1) -> float:
    """The length of (dx, dy) / scale dbu in µm, to the nm."""
    return round((dx * dx + dy * dy) ** 0.5 / scale / 1000, 3)


def half(v2: int) -> str:
    return str(v2 // 2) if v2 % 2 == 0 else f"{v2 / 2:.1f}"


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, None, reported=True)
    storage = cdef.get("storage")
    if not storage:
        rr.subject = "no storage pair is declared"
        return rr
    objects = f"storage {'/'.join(storage)}"
    record = {"devices": list(storage), "missing": declared.absent(cl, cdef, storage),
              "wrong": declared.wrong(cl, cdef, storage), "collectors": [], "edge": None, "centre": None}
    rr.extra["storage"] = record
    gone = declared.missing_results(RULE, cl, cdef, objects, storage)
    boxes = []
    for dev in storage:
        for h in declared.found(cl, cdef, dev):
            box = collector(cl, h)
            boxes.append(box)
            record["collectors"].append({"device": dev, "box": declared.box_list(box)})
            rr.examined += 1
    if gone:
        rr.results += gone
        return rr

    a, b = boxes
    dx, dy = gap(a, b)
    cx2, cy2 = centres(a, b)
    record["edge"] = {"dx": dx, "dy": dy, "um": um(dx, dy)}
    record["centre"] = {"dx_x2": cx2, "dy_x2": cy2, "um": um(cx2, cy2, 2)}
    rr.results += [
        Result(RULE, cl.cell, objects, um(dx, dy), LIMIT, passed=True, markers=[a, b],
               detail=f"edge distance {um(dx, dy):.3f} µm (dx {dx}, dy {dy} dbu)"),
        Result(RULE, cl.cell, objects, um(cx2, cy2, 2), LIMIT, passed=True, markers=[a, b],
               detail=f"centre distance {um(cx2, cy2, 2):.3f} µm (dx {half(cx2)}, dy {half(cy2)} dbu)"),
    ]
    return rr
