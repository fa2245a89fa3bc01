"""gripe_chef_1: the CHEF limiting stage (Holdenried, Haslett and Lynch,
Fig. 1, with a cascode on the second pair), drawn as one half and its mirror
about the cell's centre line; every pair of the table is a device and its
mirror image.

From the centre outward, each half holds: the signal HBTs at the shared-ring
pitch (input pair devices, second pair, cascode, feedback follower), the
load, feedback, bypass and cascode-bias resistors, then the tail units, each
RC | QT | RE with QT flipped so that its base rises to VB. Nets are those of
the schematic, each routed on its own Metal3 track (gripe/draw/route.py).
"""
from __future__ import annotations

from gripe.draw import schematic
from gripe.draw.route import Router
from gripe.draw.template import RES_TO_RES, RING_TO_RES, Row, site_width

CELL = "gripe_chef_1"
PITCH = 5800  # npnG2.f: neighbouring substrate rings are shared

# The left half, from the centre line outward: columns of HBTs (name, flipped)
# and resistors, placed so that the fast nets (v1, t1, e5, Y) stay short: the
# input pair and the second pair share rings, the feedback and bypass
# resistors stand between the second pair and the follower, the loads between
# the follower and the cascode; then the cascode-bias resistor and the tail
# units, the follower's own first (collector resistor, tail, emitter resistor).
COLUMNS = (("Q1A", False), ("Q1B", False), ("Q3", True), "RFP", "RBP", ("Q5", False),
           "R2P", "R1P", ("QC3", False), "RCBA",
           "RCT5A", ("QT5A", True), "RET5A", "RCT5B", ("QT5B", True), "RET5B",
           "RCT1A", ("QT1A", True), "RET1A", "RCT1B", ("QT1B", True), "RET1B",
           "RCT2A", ("QT2A", True), "RET2A", "RCT2B", ("QT2B", True), "RET2B")
PORTS = ("A", "A_N", "Y", "Y_N")
# Nets drawn on the low band's Metal1 where they can be (no via in the path):
# the load tap, whose wiring adds to the 12 ohm R1 and raises the pole Q.
LOW_NETS = ("t1", "t2")


def plan(row):
    """Distance from the centre line of each left column's inner edge; HBT
    neighbours share their substrate rings (PITCH apart)."""
    rw = row.b.ring_w
    d = {}
    at = PITCH // 2 - rw // 2
    prev = None
    for col in COLUMNS:
        hbt = isinstance(col, tuple)
        name = col[0] if hbt else col
        if prev is not None:
            if hbt and prev == "hbt":
                at += PITCH - rw
            elif hbt or prev == "hbt":
                at += RING_TO_RES
            else:
                at += RES_TO_RES
        d[name] = at
        at += rw if hbt else row.res_w(name)
        prev = "hbt" if hbt else "res"
    d["edge"] = at + RING_TO_RES
    return d


def draw(t):
    row = Row(t, CELL)
    cdef = t.cell(CELL)
    devs = cdef["devices"]
    twin = {}
    for p in cdef["pairs"]:
        a, b = p["devices"]
        twin[a], twin[b] = b, a
    conn = schematic.read(CELL, devs)
    d = plan(row)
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

        for left, dist in d.items():
            if left == "edge":
                continue
            dev = name(left)
            spec = devs[dev]
            if spec["type"] == "npn13G2":
                x1, x2 = span(dist, rw)
                q = row.npn(dev, (x1 + x2) // 2, flip=flips[left])
                for term in ("C", "B", "E"):
                    router.hbt(conn[dev][term], q, term)
            else:
                x1, _ = span(dist, row.res_w(dev))
                r = row.res(dev, x1, first="left" if s < 0 else "right")
                a, b = conn[dev]["a"], conn[dev]["b"]
                # supplies take the end that reaches their rail; a low-band
                # net takes the bottom end
                bot, top = (b, a) if a in ("VCC",) or b in ("VEE",) or b in LOW_NETS else (a, b)
                router.res(bot, r, "bot")
                router.res(top, r, "top")
            if s < 0:
                for k, v in conn[dev].items():
                    w = conn[twin[dev]][k]
                    if v != w:
                        mirror[v] = w
    router.route(mirror=mirror, ports=PORTS)
    router.check()
    return row.cv
