"""The row template, the tail unit and the standard ways to reach an HBT's pins.
An HBT is placed R0 where its collector goes up to VCC, and flipped (MX) where
its base goes up to the VB rail."""
from __future__ import annotations

from dataclasses import dataclass

from gripe.draw.primitives import NPN_R0, Canvas
from gripe.draw.route import RouteError
from gripe.geometry import box, snap

STRIP = 400         # half-width of a Metal1 or Metal2 strip leaving a pin bar


@dataclass(frozen=True)
class Bands:
    low: tuple          # (y1, y2) of the low channel's Metal1 band
    res_y: int          # body start y of a resistor whose bottom head is in the low band
    y_track: tuple      # (y1, y2) of the Metal2 signal track in the high channel
    vb_y: int           # centre of the VB rail
    vcc_y: int          # bottom edge of the VCC rail
    vee_y: int          # top edge of the VEE rail
    ring_w: int         # width of an HBT's ring
    cy_r0: int          # HBT origin y at R0
    cy_mx: int          # HBT origin y when flipped
    ring_to_res: int    # ring pSD edge to resistor GatPoly: EXTB.c + Rppd.d
    res_to_res: int     # GatPoly to GatPoly: SalBlock beyond each body + Sal.b


def bands(t) -> Bands:
    tp = t.template
    h = tp["height"]
    below, _ = Canvas.res_extent(t, 0, 0)
    res_y = tp["ptap_strip"]["psd_top"] + t.rule("EXTB.c") + below
    gap, ca, m1e = t.rule("Rppd.c"), t.rule("Cnt.a"), t.rule("M1.c1")
    cy = res_y - gap - ca
    low = (cy - m1e - 20, cy + ca + m1e + 20)
    ring = NPN_R0["ring"][1]
    rb = tp["hbt_ring_bottom"]
    cy_r0 = rb - ring.bottom
    cy_mx = rb + ring.top
    trans_top = cy_r0 + NPN_R0["TRANS"][1].top
    br = tp["bias_rail"]
    vb_y = br["offset"] + br["track"] * br["pitch"]
    rails = tp["rails"]
    vcc = h - next(r["width"] for r in rails.values() if r["edge"] == "top")
    vee = next(r["width"] for r in rails.values() if r["edge"] == "bottom")
    y_track = (trans_top + 290, trans_top + 690)
    return Bands(low, res_y, y_track, vb_y, vcc, vee, ring.width(), cy_r0, cy_mx,
                 t.rule("EXTB.c") + t.rule("Rppd.d"), 2 * t.rule("Sal.c") + t.rule("Sal.b"))


def site_width(t, needed: int) -> int:
    """The least whole number of sites, of even count, that holds `needed`,
    so a cell's centre line lies on the grid."""
    s = 2 * t.template["site"]["width"]
    return -(-needed // s) * s


def half_plan(row, columns, units):
    """Distance from the centre line of each left column's and tail unit's
    inner edge, and of the cell's edge. A column is (HBT name, flipped) or a
    resistor name, a unit (RC, Q, RE); HBT neighbours share their rings."""
    rw, pitch = row.b.ring_w, row.t.template["hbt_pitch"]
    d = {}
    at = pitch // 2 - rw // 2
    prev = None
    for col in columns:
        hbt = isinstance(col, tuple)
        name = col[0] if hbt else col
        if prev is not None:
            if hbt and prev == "hbt":
                at += pitch - rw
            elif hbt or prev == "hbt":
                at += row.b.ring_to_res
            else:
                at += row.b.res_to_res
        d[name] = at
        at += rw if hbt else row.res_w(name)
        prev = "hbt" if hbt else "res"
    for rc, qt, re in units:
        at += row.b.res_to_res
        d[qt] = at
        at += row.tail_unit_w(rc, re)
    d["edge"] = at + row.b.ring_to_res
    return d


def unit_output(cell, conn, rc, qt, re):
    """The net on RC's free end; the unit's own nets must be the schematic's."""
    c, b, e = conn[qt]["C"], conn[qt]["B"], conn[qt]["E"]
    ends_c, ends_e = conn[rc], conn[re]
    if b != "VB" or c not in ends_c.values() or sorted(ends_e.values()) != sorted((e, "VEE")):
        raise RouteError(f"{cell}: tail unit {rc} {qt} {re} is not wired as a unit in the schematic")
    return ends_c["a"] if ends_c["b"] == c else ends_c["b"]


class Row:
    """Draws one row cell: rails, strip, bias rail and the HBT connections."""

    def __init__(self, t, name):
        self.t = t
        self.cv = Canvas(t, name)
        self.b = bands(t)
        self.grid = t.kit["grid"]

    # ---- devices
    def npn(self, dev, x, flip):
        return self.cv.npn(dev, x, self.b.cy_mx if flip else self.b.cy_r0, flip)

    def res(self, dev, x, first="left", y=None):
        """A resistor of the table drawn as `segments` identical straight
        bodies side by side from x, joined head to head in series (Metal1
        jumpers, top then bottom). Its end 'bot' is the bottom head of the
        first body (at the `first` side); its end 'top' is the last body's
        top head for an odd count, its bottom head for an even count."""
        d = self.t.cells[self.cv.name]["devices"][dev]
        n, w, l = d["segments"], d["w"], d["l"]
        y = self.b.res_y if y is None else y
        draw = self.cv.rppd if d["type"] == "rppd" else self.cv.rsil
        xs = [x + i * (w + self.b.res_to_res) for i in range(n)]
        if first == "right":
            xs.reverse()
        bodies = []
        for i, xi in enumerate(xs):
            name = dev if n == 1 else f"{dev}_{i + 1}"
            bodies.append(draw(name, xi, y, w, l))
        for i in range(n - 1):
            a, b = bodies[i], bodies[i + 1]
            k = "top" if i % 2 == 0 else "bot"
            ha, hb = a[k], b[k]
            self.m1(min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top)
        end = bodies[-1]["top"] if n % 2 else bodies[-1]["bot"]
        rec = {"dev": dev, "bodies": bodies, "bot": bodies[0]["bot"], "top": end,
               "up": n % 2 == 1}
        self.cv.devices[dev] = rec
        return rec

    def res_w(self, dev):
        """The width of a resistor's column: all its bodies and their gaps."""
        d = self.t.cells[self.cv.name]["devices"][dev]
        return d["segments"] * d["w"] + (d["segments"] - 1) * self.b.res_to_res

    def tail_unit(self, rc, q, re, x, rc_left):
        """A tail unit from x: RC | Q | RE (rc_left) or RE | Q | RC. Q is
        flipped, its base up to VB; a Metal2 strap takes its emitter to RE's
        top head, whose bottom head sits on VEE; its collector runs along the
        low band to RC's first body. Every tail unit, and the bias cell's
        reference device, is drawn by this, so their emitter paths extract
        alike. RC's 'top' end is left for the cell to route."""
        rw, gap = self.b.ring_w, self.b.ring_to_res
        left, right = (rc, re) if rc_left else (re, rc)
        xq = x + self.res_w(left) + gap
        xs = {left: x, right: xq + rw + gap}
        first = "right" if rc_left else "left"   # RC's first and RE's last body face Q
        r_c = self.res(rc, xs[rc], first=first)
        unit = self.npn(q, xq + rw // 2, flip=True)
        r_e = self.res(re, xs[re], first=first)
        self.b_up_to_vb(unit)
        self.c_down_to(unit, r_c["bot"].center().x)
        vx, vy = self.res_head_via(r_e, "top")
        self.e_side_to(unit, vx, vy)
        self.head_to_vee(r_e)
        return {"q": unit, "rc": r_c, "re": r_e}

    def tail_unit_w(self, rc, re):
        return self.res_w(rc) + self.b.ring_w + self.res_w(re) + 2 * self.b.ring_to_res

    # ---- wires
    def m1(self, x1, y1, x2, y2):
        return self.cv.rect("Metal1", box(x1, y1, x2, y2))

    def m2(self, x1, y1, x2, y2):
        return self.cv.rect("Metal2", box(x1, y1, x2, y2))

    def c_down_to(self, q, x_to):
        """Collector of a flipped HBT down to the low band, then along it to x_to."""
        lo, hi = self.b.low
        self.m1(q["x"] - STRIP, lo, q["x"] + STRIP, q["C"].top)
        self.m1(min(q["x"], x_to), lo, max(q["x"], x_to), hi)

    def c_up_to_vcc(self, q):
        self.m1(q["x"] - STRIP, q["C"].bottom, q["x"] + STRIP, self.b.vcc_y)

    def b_up_to_vb(self, q):
        """Base of a flipped HBT up to the VB rail (Via1 and Via2 stacked)."""
        yc = self.b.vb_y
        self.m1(q["x"] - STRIP, q["B"].bottom, q["x"] + STRIP, yc)
        self.cv.via(1, q["x"], yc)
        self.cv.via(2, q["x"], yc)

    def b_down_to_pin(self, q, net, axis=None):
        """Base of an R0 HBT down to the low band, Via1, and a Metal2 pin on
        the pin grid's nearest column (found on the right of `axis`, if one is
        given, and mirrored, so that a pair's pins mirror each other)."""
        lo, hi = self.b.low
        self.m1(q["x"] - STRIP, lo, q["x"] + STRIP, q["B"].top)
        yc = (lo + hi) // 2
        self.cv.via(1, q["x"], yc)
        g = self.t.template["pin_grid"]
        p, off = g["pitch"], g["offset"]
        x = q["x"] if axis is None or q["x"] >= axis else 2 * axis - q["x"]
        col = off + ((x - off + p // 2) // p) * p   # the pin's column on the pin grid
        if axis is not None and q["x"] < axis:
            col = 2 * axis - col
        self.cv.pin("Metal2", box(col - p // 2, self.b.vee_y + 300, col + p // 2, q["TRANS"].bottom), net)

    def e_side_to(self, q, x_to, y_to):
        """Emitter plate (Metal2) sideways to x_to, then up or down to y_to,
        with room for a via at (x_to, y_to)."""
        e = q["E"]
        yc = snap(e.center().y, self.grid)
        self.m2(min(e.left, x_to - 250), yc - 250, max(e.right, x_to + 250), yc + 250)
        self.riser_m2(x_to, yc, y_to)

    def res_head_via(self, r, which):
        """A Via1 on a resistor head; returns its centre."""
        h = r[which]
        c = h.center()
        x, y = snap(c.x, self.grid), snap(c.y, self.grid)
        self.cv.via(1, x, y)
        return x, y

    def head_to_vee(self, r):
        h = r["bot"]
        self.m1(h.left, 0, h.right, h.top)

    def head_to_vcc(self, r):
        if not r["up"]:
            raise NotImplementedError(f"{r['dev']}: an even segment count cannot reach VCC on Metal1")
        h = r["top"]
        self.m1(h.left, h.bottom, h.right, self.b.vcc_y)

    def riser_m2(self, x, y1, y2, half=250):
        self.m2(x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)
