"""gripe_efbuf_1: differential emitter followers with degenerated, VB-biased
pull-downs (two tail units per side), drawn as one half and its mirror about
the cell's centre line.

From the centre outward, each half holds: the follower QF (R0: collector up
to VCC, base down to its input pin, emitter up to the output track); then
two tail units, each RC | QT | RE: the tail QT flipped (base up to VB),
its collector down and along the low band to RC, whose top head rises to the
output track; its emitter out along Metal2 to RE, whose bottom head sits on VEE.
"""
from __future__ import annotations

from gripe.draw.template import RES_TO_RES, RING_TO_RES, Row, site_width
from gripe.geometry import box

CELL = "gripe_efbuf_1"
FOLLOWER_PITCH = 5800  # npnG2.f: neighbouring substrate rings are shared


def plan(row):
    """Distances from the centre line (outward) of each column's inner edge."""
    rw = row.b.ring_w
    d = {"QF": FOLLOWER_PITCH // 2 - rw // 2}
    at = d["QF"] + rw
    for unit, (rc, qt, re) in {"A": ("RCT1A", "QT1A", "RET1A"), "B": ("RCT1B", "QT1B", "RET1B")}.items():
        at += RING_TO_RES if unit == "A" else RES_TO_RES
        d[rc] = at
        at += row.res_w(rc) + RING_TO_RES
        d[qt] = at
        at += rw + RING_TO_RES
        d[re] = at
        at += row.res_w(re)
    d["edge"] = at + RING_TO_RES
    return d


def draw(t):
    row = Row(t, CELL)
    d = plan(row)
    width = site_width(t, 2 * d["edge"])
    axis = width // 2
    row.cv.rails_and_strip(width)
    rw = row.b.ring_w
    halves = (
        (-1, {"QF": "QF1", "A": "A", "Y": "Y", "units": (("RCT1A", "QT1A", "RET1A"), ("RCT1B", "QT1B", "RET1B"))}),
        (+1, {"QF": "QF2", "A": "A_N", "Y": "Y_N", "units": (("RCT2A", "QT2A", "RET2A"), ("RCT2B", "QT2B", "RET2B"))}),
    )
    left = ("RCT1A", "QT1A", "RET1A", "RCT1B", "QT1B", "RET1B")

    def span(dist, w):
        """x range of a column at distance dist from the centre, on side s."""
        return (axis + dist, axis + dist + w) if s > 0 else (axis - dist - w, axis - dist)

    for s, h in halves:
        x1, x2 = span(d["QF"], rw)
        qf = row.npn(h["QF"], (x1 + x2) // 2, flip=False)
        row.c_up_to_vcc(qf)
        row.b_down_to_pin(qf, h["A"], axis)
        ytr = row.b.y_track
        ymid = (ytr[0] + ytr[1]) // 2
        row.riser_m2(qf["x"], qf["E"].center().y - qf["E"].center().y % 5, ymid)
        far = qf["x"]
        for (rc, qt, re), names in zip(h["units"], (left[0:3], left[3:6])):
            rcx = span(d[names[0]], row.res_w(rc))[0]
            # the collector resistor's first body faces its tail; the
            # emitter resistor's last body faces its tail
            r_c = row.res(rc, rcx, first="left" if s < 0 else "right")
            qx1, qx2 = span(d[names[1]], rw)
            q = row.npn(qt, (qx1 + qx2) // 2, flip=True)
            rex = span(d[names[2]], row.res_w(re))[0]
            r_e = row.res(re, rex, first="left" if s < 0 else "right")
            row.b_up_to_vb(q)
            row.c_down_to(q, r_c["bot"].center().x)
            vx, vy = row.res_head_via(r_e, "top")
            row.e_side_to(q, vx, vy)
            row.head_to_vee(r_e)
            hx, hy = row.res_head_via(r_c, "top")
            row.riser_m2(hx, hy, ymid)
            far = hx
        row.cv.pin("Metal2", box(min(qf["x"], far) - 250, ytr[0], max(qf["x"], far) + 250, ytr[1]), h["Y"])
    return row.cv
