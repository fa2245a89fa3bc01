"""Small klayout.db helpers: boxes in integer dbu and a grid check.
All coordinates are integers in database units (1 dbu = 1 nm)."""
from __future__ import annotations

import klayout.db as db


def box(x1, y1, x2, y2) -> db.Box:
    """A box from two corners in any order."""
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def snap(v: int, grid: int) -> int:
    """v rounded down onto the grid."""
    return v - v % grid


def off_grid_shapes(layout: db.Layout, cell: db.Cell, grid: int) -> list[str]:
    """Every vertex of the cell's own shapes that is off the grid (for tests)."""
    bad = []
    for li in layout.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_box():
                b = s.box
                pts = [b.p1, b.p2]
            elif s.is_polygon() or s.is_simple_polygon():
                pts = list(s.polygon.each_point_hull())
            elif s.is_text():
                pts = [s.text.trans.disp]
                pts = [db.Point(p.x, p.y) for p in pts]
            else:
                continue
            for p in pts:
                if p.x % grid or p.y % grid:
                    bad.append(f"{layout.get_info(li)} {p}")
    return bad
