"""gripe_efbuf_1: differential emitter followers, each pulled down by two
tail units, drawn as one half and its mirror about the cell's centre line."""
from __future__ import annotations

from gripe.draw.template import Row, site_width
from gripe.geometry import box, snap

CELL = "gripe_efbuf_1"
HALVES = (
    (-1, "QF1", "A", "Y", (("RCT1A", "QT1A", "RET1A"), ("RCT1B", "QT1B", "RET1B"))),
    (+1, "QF2", "A_N", "Y_N", (("RCT2A", "QT2A", "RET2A"), ("RCT2B", "QT2B", "RET2B"))),
)


def plan(row):
    """Distances from the centre line (outward) of the follower's and each
    tail unit's inner edge, and of the cell's edge."""
    rw = row.b.ring_w
    d = {"QF": row.t.template["hbt_pitch"] // 2 - rw // 2}
    at = d["QF"] + rw + row.b.ring_to_res
    for k, (rc, _, re) in enumerate(HALVES[0][4]):
        if k:
            at += row.b.res_to_res
        d[k] = at
        at += row.tail_unit_w(rc, re)
    d["edge"] = at + row.b.ring_to_res
    return d


def draw(t):
    row = Row(t, CELL)
    d = plan(row)
    width = site_width(t, 2 * d["edge"])
    axis = width // 2
    row.cv.rails_and_strip(width)
    rw = row.b.ring_w
    ytr = row.b.y_track
    ymid = (ytr[0] + ytr[1]) // 2

    for s, qf_name, a, y, units in HALVES:
        qx = axis + s * (d["QF"] + rw // 2)
        qf = row.npn(qf_name, qx, flip=False)
        row.c_up_to_vcc(qf)
        row.b_down_to_pin(qf, a, axis)
        row.riser_m2(qf["x"], snap(qf["E"].center().y, row.grid), ymid)
        far = qf["x"]
        for k, (rc, qt, re) in enumerate(units):
            w = row.tail_unit_w(rc, re)
            x = axis + d[k] if s > 0 else axis - d[k] - w
            unit = row.tail_unit(rc, qt, re, x, rc_left=s > 0)
            hx, hy = row.res_head_via(unit["rc"], "top")
            row.riser_m2(hx, hy, ymid)
            far = hx
        row.cv.pin("Metal2", box(min(qf["x"], far) - 250, ytr[0], max(qf["x"], far) + 250, ytr[1]), y)
    return row.cv
