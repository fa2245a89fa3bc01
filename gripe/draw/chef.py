"""gripe_chef_1: the CHEF limiting stage (Holdenried, Haslett and Lynch,
Fig. 1, with a cascode on the second pair), drawn as one half and its mirror
about the cell's centre line. Nets are the schematic's, so the generator reads
cells/gripe_chef_1.spice."""
from __future__ import annotations

from gripe.draw import schematic
from gripe.draw.route import Router
from gripe.draw.template import Row, half_plan, site_width, unit_output

CELL = "gripe_chef_1"

# The left half, from the centre line outward: columns of HBTs (name, flipped)
# and resistors, placed so that the fast nets (v1, t1, e5, Y) stay short: the
# input pair and the second pair share rings, the feedback and bypass
# resistors stand between the second pair and the follower, the loads between
# the follower and the cascode; then the cascode-bias resistor.
COLUMNS = (("Q1A", False), ("Q1B", False), ("Q3", True), "RFP", "RBP", ("Q5", False),
           "R2P", "R1P", ("QC3", False), "RCBA")
# Then the tail units (collector resistor, tail, emitter resistor), the
# follower's own first.
UNITS = (("RCT5A", "QT5A", "RET5A"), ("RCT5B", "QT5B", "RET5B"),
         ("RCT1A", "QT1A", "RET1A"), ("RCT1B", "QT1B", "RET1B"),
         ("RCT2A", "QT2A", "RET2A"), ("RCT2B", "QT2B", "RET2B"))
# The right half's device for each left one.
TWIN = {"Q1A": "Q2A", "Q1B": "Q2B", "Q3": "Q4", "QC3": "QC4", "Q5": "Q6", "R2P": "R2N",
        "R1P": "R1N", "RFP": "RFN", "RBP": "RBN", "RCBA": "RCBB",
        "QT5A": "QT6A", "RCT5A": "RCT6A", "RET5A": "RET6A", "QT5B": "QT6B", "RCT5B": "RCT6B",
        "RET5B": "RET6B", "QT1A": "QT1C", "RCT1A": "RCT1C", "RET1A": "RET1C", "QT1B": "QT1D",
        "RCT1B": "RCT1D", "RET1B": "RET1D", "QT2A": "QT2C", "RCT2A": "RCT2C", "RET2A": "RET2C",
        "QT2B": "QT2D", "RCT2B": "RCT2D", "RET2B": "RET2D"}
PORTS = ("A", "A_N", "Y", "Y_N")
# Nets drawn on the low band's Metal1 where they can be (no via in the path):
# the load tap, whose wiring adds to the 12 ohm R1 and raises the pole Q.
LOW_NETS = ("t1", "t2")


def draw(t):
    row = Row(t, CELL)
    cdef = t.cell(CELL)
    devs = cdef["devices"]
    twin = {**TWIN, **{b: a for a, b in TWIN.items()}}
    conn = schematic.read(CELL, devs)
    d = half_plan(row, COLUMNS, UNITS)
    width = site_width(t, 2 * d["edge"])
    axis = width // 2
    row.cv.rails_and_strip(width)
    rw = row.b.ring_w
    router = Router(row, axis)
    flips = dict(c for c in COLUMNS if isinstance(c, tuple))
    mirror = {}

    for s in (-1, 1):
        def name(left):
            return left if s < 0 else twin[left]

        def span(dist, w):
            return (axis + dist, axis + dist + w) if s > 0 else (axis - dist - w, axis - dist)

        for col in COLUMNS:
            left = col[0] if isinstance(col, tuple) else col
            dev = name(left)
            if devs[dev]["type"] == "npn13G2":
                x1, x2 = span(d[left], rw)
                q = row.npn(dev, (x1 + x2) // 2, flip=flips[left])
                for term in ("C", "B", "E"):
                    router.hbt(conn[dev][term], q, term)
            else:
                x1, _ = span(d[left], row.res_w(dev))
                r = row.res(dev, x1, first="left" if s < 0 else "right")
                a, b = conn[dev]["a"], conn[dev]["b"]
                # supplies take the end that reaches their rail; a low-band
                # net takes the bottom end
                bot, top = (b, a) if a in ("VCC",) or b in ("VEE",) or b in LOW_NETS else (a, b)
                router.res(bot, r, "bot")
                router.res(top, r, "top")
        for left in UNITS:
            rc, qt, re = (name(dev) for dev in left)
            x1, _ = span(d[left[1]], row.tail_unit_w(rc, re))
            unit = row.tail_unit(rc, qt, re, x1, rc_left=s > 0)
            router.res(unit_output(CELL, conn, rc, qt, re), unit["rc"], "top")
    lefts = [c[0] if isinstance(c, tuple) else c for c in COLUMNS] + [dev for u in UNITS for dev in u]
    for dev in lefts:
        for k, v in conn[dev].items():
            w = conn[twin[dev]][k]
            if v != w:
                mirror[v] = w
    router.route(mirror=mirror, ports=PORTS)
    router.check()
    return row.cv
