"""gripe_bias_1, left to right: RPD | RE | QR | RC | RH | QH. QR with RE and RC
is drawn as the library's tail unit, so the mirror's emitter paths match."""
from __future__ import annotations

from gripe.draw.template import Row, site_width
from gripe.geometry import box

CELL = "gripe_bias_1"


def draw(t):
    row = Row(t, CELL)
    rw, gap = row.b.ring_w, row.b.ring_to_res
    x = {"RPD": gap}
    x["unit"] = x["RPD"] + row.res_w("RPD") + row.b.res_to_res
    x["RH"] = x["unit"] + row.tail_unit_w("RC", "RE") + row.b.res_to_res
    x["QH"] = x["RH"] + row.res_w("RH") + gap
    width = site_width(t, x["QH"] + rw + gap)
    row.cv.rails_and_strip(width)
    vb = row.b.vb_y
    ytr = row.b.y_track
    ymid = (ytr[0] + ytr[1]) // 2

    rpd = row.res("RPD", x["RPD"])
    ref = row.tail_unit("RC", "QR", "RE", x["unit"], rc_left=False)
    rh = row.res("RH", x["RH"], first="right")
    qh = row.npn("QH", x["QH"] + rw // 2, flip=True)

    # RPD: VB to VEE
    px, py = row.res_head_via(rpd, "top")
    row.riser_m2(px, py, vb)
    row.cv.via(2, px, vb)
    row.head_to_vee(rpd)

    # RC's free end to the IREF track
    hx, hy = row.res_head_via(ref["rc"], "top")
    row.riser_m2(hx, hy, ymid)

    # QH: base on IREF, collector through RH to VCC, emitter on VB
    row.m1(qh["x"] - 400, qh["B"].bottom, qh["x"] + 400, ymid + 145)
    row.cv.via(1, qh["x"], ymid)
    row.cv.pin("Metal2", box(hx - 250, ytr[0], qh["x"] + 250, ytr[1]), "IREF")
    row.c_down_to(qh, rh["bot"].center().x)
    row.head_to_vcc(rh)
    ex = qh["x"] + 2750
    row.e_side_to(qh, ex, vb)
    row.cv.via(2, ex, vb)
    return row.cv
