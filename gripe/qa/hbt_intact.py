"""HBT.a: every TRANS region is the kit's npn13G2, placed unmodified
(SG13G2 Layout Rules, Section 6.1).

A placed cell counts as the kit's when it bears the kit's name and all its
shapes, its children's included, equal those of the kit's cell in
sg13g2_pr.gds on every layer and purpose, its texts too, and it is placed
without magnification. Inside TRANS nothing else may be drawn but connecting
metal (the metals and vias, any purpose); the cell boundary is no drawn
shape."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result, RuleRun
from gripe.qa.layout import kit_layout

RULE = "HBT.a"
EXAMINES = "TRANS regions"
NOT_FOREIGN = ("Metal", "TopMetal", "Via", "TopVia", "prBoundary")   # metal, vias, boundary


def _flat(ly, cell):
    """{(layer, datatype): (merged region, sorted texts)} of a cell and its children."""
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        reg = db.Region(cell.begin_shapes_rec(li))
        reg.merge()
        texts = []
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, t.trans.disp.x, t.trans.disp.y))
            it.next()
        if not reg.is_empty() or texts:
            out[(info.layer, info.datatype)] = (reg, sorted(texts))
    return out


def differences(kit_shapes: dict, shapes: dict) -> list:
    """Layers on which a placed cell differs from the kit's cell."""
    out = []
    for key in sorted(set(kit_shapes) | set(shapes)):
        a = kit_shapes.get(key, (db.Region(), []))
        b = shapes.get(key, (db.Region(), []))
        if not (a[0] ^ b[0]).is_empty() or a[1] != b[1]:
            out.append(f"{key[0]}/{key[1]}")
    return out


def run(cl, cdef, limit) -> RuleRun:
    t = cl.table
    rr = RuleRun(RULE, cl.cell, limit)
    trans = cl.region("TRANS", RULE)
    cl.layer_index("prBoundary", None, RULE)    # the boundary is known only by its name
    kit = kit_layout(str(t.hbt_gds()))
    name = t.kit["hbt_cell"]
    kit_cell = kit.cell(name)
    if kit_cell is None:
        raise QaError(f"{t.hbt_gds()}: no cell {name}")
    kit_shapes = _flat(kit, kit_cell)
    ly, top = cl.ly, cl.top

    # placed cells that bear the kit's name
    intact, altered = [], {}
    for ci in top.called_cells():
        c = ly.cell(ci)
        if c.name != name:
            continue
        diff = differences(kit_shapes, _flat(ly, c))
        if diff:
            altered[ci] = diff
        else:
            intact.append(ci)

    # magnified placements are altered too
    li_trans = cl.layer_index("TRANS", None, RULE)
    magnified = db.Region()
    it = top.begin_instances_rec()
    while not it.at_end():
        ci = it.inst_cell().cell_index()
        if ci in intact:
            tr = it.trans() * it.inst_trans()
            if abs(tr.mag - 1) > 1e-12 or tr.is_complex() and tr.angle % 90:
                own = db.Region(it.inst_cell().begin_shapes_rec(li_trans))
                magnified += own.transformed(tr)
        it.next()

    covered = db.Region()
    if intact:
        si = top.begin_shapes_rec(li_trans)
        si.unselect_all_cells()
        si.select_cells(intact)
        covered = db.Region(si)
        covered.merge()

    foreign = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if _not_foreign(t, info):
            continue
        si = top.begin_shapes_rec(li)
        if intact:
            si.unselect_cells(intact)
        reg = db.Region(si) & trans
        if not reg.is_empty():
            foreign[f"{info.layer}/{info.datatype}"] = reg

    for poly in trans.each():
        one = db.Region(poly)
        rr.examined += 1
        bad = []
        if not (one - covered).is_empty():
            bad.append("not covered by an intact npn13G2")
        if not (one & magnified).is_empty():
            bad.append("a magnified or skewed placement")
        inside = [k for k, reg in foreign.items() if not (reg & one).is_empty()]
        if inside:
            bad.append(f"foreign shapes inside on {', '.join(inside)}")
        c = poly.bbox().center()
        rr.results.append(Result(RULE, cl.cell, f"TRANS at ({c.x}, {c.y})", len(bad), limit, "", not bad,
                                 detail="; ".join(bad) or "the kit's npn13G2, nothing foreign inside",
                                 markers=[poly] if bad else []))
    for ci, diff in altered.items():
        c = ly.cell(ci)
        rr.results.append(Result(RULE, cl.cell, f"cell {c.name}", len(diff), limit, "", False,
                                 detail=f"differs from the kit's {name} on {', '.join(diff)}"))
    if not rr.results:
        rr.subject = "the cell has no HBT"
    return rr


def _not_foreign(t, info) -> bool:
    """Metal, via or boundary, by the table's layer names."""
    for n, (layer, _) in t.kit["layers"].items():
        if layer == info.layer and n.startswith(NOT_FOREIGN):
            return True
    return False
