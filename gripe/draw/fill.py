"""gripe_fill_N: the row filler, N sites wide: VCC and VEE rails, the ptap1
strip under VEE and the VB rail, all across; nothing else. It keeps the rails
and the bias rail whole between placed cells."""
from __future__ import annotations

from gripe.draw.template import Row

SITES = {"gripe_fill_1": 1, "gripe_fill_2": 2, "gripe_fill_4": 4, "gripe_fill_8": 8}


def drawer(cell):
    def draw(t):
        row = Row(t, cell)
        row.cv.rails_and_strip(SITES[cell] * t.template["site"]["width"])
        return row.cv
    return draw
