"""gripe_bias_1: the reference current IREF into a flipped npn13G2 QR with
emitter degeneration RE and a collector resistor RC, made diode-connected by
the beta helper QH (base on IREF, emitter on VB, collector through RH to VCC);
RPD pulls VB down so that QH stays biased. VB leaves on its Metal3 rail.

Columns, left to right: RPD | RE | QR | RC | RH | QH.
"""
from __future__ import annotations

from gripe.draw.template import RES_TO_RES, RING_TO_RES, Row, site_width
from gripe.geometry import box

CELL = "gripe_bias_1"


def draw(t):
    row = Row(t, CELL)
    rw = row.b.ring_w
    x = {}
    at = RING_TO_RES
    for col in ("RPD", "RE", "QR", "RC", "RH", "QH"):
        if col.startswith("Q"):
            x[col] = at
            at += rw + RING_TO_RES
        else:
            x[col] = at
            at += row.res_w(col) + (RES_TO_RES if col in ("RPD", "RC") else RING_TO_RES)
    width = site_width(t, at)
    row.cv.rails_and_strip(width)
    vb = row.b.vb_y
    ytr = row.b.y_track
    ymid = (ytr[0] + ytr[1]) // 2

    rpd = row.res("RPD", x["RPD"])
    re = row.res("RE", x["RE"])
    qr = row.npn("QR", x["QR"] + rw // 2, flip=True)
    rc = row.res("RC", x["RC"])
    rh = row.res("RH", x["RH"], first="right")
    qh = row.npn("QH", x["QH"] + rw // 2, flip=True)

    # RPD: VB to VEE.
    px, py = row.res_head_via(rpd, "top")
    row.riser_m2(px, py, vb)
    row.cv.via(2, px, vb)
    row.head_to_vee(rpd)
    # QR: base on VB, emitter through RE to VEE, collector through RC to IREF.
    row.b_up_to_vb(qr)
    vx, vy = row.res_head_via(re, "top")
    row.e_side_to(qr, vx, vy)
    row.head_to_vee(re)
    row.c_down_to(qr, rc["bot"].center().x)
    hx, hy = row.res_head_via(rc, "top")
    row.riser_m2(hx, hy, ymid)
    # QH: base on IREF, collector through RH to VCC, emitter on VB.
    row.m1(qh["x"] - 400, qh["B"].bottom, qh["x"] + 400, ymid + 145)
    row.cv.via(1, qh["x"], ymid)
    row.cv.pin("Metal2", box(hx - 250, ytr[0], qh["x"] + 250, ytr[1]), "IREF")
    row.c_down_to(qh, rh["bot"].center().x)
    row.head_to_vcc(rh)
    ex = qh["x"] + 2750
    row.e_side_to(qh, ex, vb)
    row.cv.via(2, ex, vb)
    return row.cv
