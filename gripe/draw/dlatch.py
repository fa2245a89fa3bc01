"""gripe_dlatch_1: the CML D-latch, drawn as one half and its mirror about the
cell's centre line. The storage pair sits on the centre line and its two
bases cross over to the far side's output above the pair: in the crossover
box Q runs on Metal2 and Q_N on Metal3, so the box maps onto itself under the
mirror with the two layers swapped."""
from __future__ import annotations

from gripe.draw import schematic
from gripe.draw.primitives import NPN_R0
from gripe.draw.route import Pin, RouteError, Router, tracks
from gripe.draw.template import Row, half_plan, site_width, unit_output
from gripe.geometry import box

CELL = "gripe_dlatch_1"

# The left half from the centre line outward: the storage device (flipped,
# its base up into the crossover), the data device (flipped too), the load,
# the two clock units; then the tail units.
COLUMNS = (("QS1", True), ("QD1", True), "RL1", ("QK1A", False), ("QK2A", False))
UNITS = (("RCTA", "QTA", "RETA"), ("RCTB", "QTB", "RETB"), ("RCTC", "QTC", "RETC"))
TWIN = {"QS1": "QS2", "QD1": "QD2", "RL1": "RL2", "QK1A": "QK1B", "QK2A": "QK2B",
        "QTA": "QTD", "RCTA": "RCTD", "RETA": "RETD", "QTB": "QTE", "RCTB": "RCTE",
        "RETB": "RETE", "QTC": "QTF", "RCTC": "RCTF", "RETC": "RETF"}
PORTS = ("D", "D_N", "CLK", "CLK_N", "Q", "Q_N")
STORAGE = ("QS1", "QS2")
# The collectors that take the whole tail, joined to their load by a wide
# Metal1 band under the devices: on the router's tracks and single vias the
# first extraction put 37 ohm between the load and them, 110 mV at 3 mA,
# all of it off the storage device's VCE.
LOADED = {"RL1": ("QS1", "QD1"), "RL2": ("QS2", "QD2")}
BAND_UP = 240        # the band's bottom edge above the VEE rail (M1.e)

# CROSSOVER
XO_HALF = 3500       # half-width of the crossover box about the centre line
XO_EXIT = 3700       # Via2 where each net leaves the box onto its own track
XO_VIA_UP = 280      # the bases' via stacks above TRANS
XO_WIRE = 100        # half-width of the crossing wires (Mn.a)


def crossover_box(row, axis):
    """The crossover box in cell coordinates, as the table declares it."""
    y1, y2 = _crossover_y(row)
    return box(axis - XO_HALF, y1 - 210, axis + XO_HALF, y2 + XO_WIRE + 10)


def _crossover_y(row):
    """(via y, wire y): the base stacks and the Q/Q_N track."""
    trans_top = row.b.cy_mx - NPN_R0["TRANS"][1].bottom
    below_vb = [y for y in tracks(row) if y < row.b.vb_y]
    return trans_top + XO_VIA_UP, below_vb[-1]


def draw_crossover(row, router, qs, nets, axis):
    """The base of each storage device up to a Via1 and Via2 stack, then
    across the centre line on the wire track: the left device's net on
    Metal2, the right device's on Metal3. Each leaves the box at XO_EXIT,
    where a pin of the router takes it onto its own track."""
    cv = row.cv
    yv, yh = _crossover_y(row)
    w = XO_WIRE
    for dev, net in zip(STORAGE, nets):
        q = qs[dev]
        x = q["x"]
        strip = row.m1(x - 300, q["B"].bottom, x + 300, yv + 145)
        router.metal1.append((net, strip))
        cv.via(1, x, yv)
        cv.via(2, x, yv)
        left = x < axis
        layer = "Metal2" if left else "Metal3"
        far = axis + XO_EXIT if left else axis - XO_HALF
        wires = [box(x - w, yv, x + w, yh + w),
                 box(x + (-w if left else w), yh - w, far, yh + w)]
        for b in wires:
            cv.rect(layer, b)
        exit_x = axis + XO_EXIT if left else axis - XO_EXIT
        cv.rect("Metal2", box(exit_x - 200, yh - 200, exit_x + 200, yh + 200))

        def place(yt, exit_x=exit_x):
            return [[router.via(2, exit_x, yh)]] if yt == yh else []
        router.add(Pin(net, dev, "emitter", (exit_x,), yh, place))
        router.drawn.append((net, box(x - 200, yv - 200, x + 200, yv + 200)))
        if left:
            router.drawn += [(net, b) for b in wires]
    nl, nr = nets
    router.drawn.append((nl, box(axis + XO_EXIT - 200, yh - 200, axis + XO_EXIT + 200, yh + 200)))
    router.drawn.append((nr, box(axis - XO_EXIT - 200, yh - 200, axis - XO_EXIT + 200, yh + 200)))


def band(row, router, r, devices, net):
    """A load's bottom head and the collector bars of its devices (flipped,
    bar down) joined on Metal1 from the VEE rail's spacing up to the top of
    the low band."""
    lo = row.b.vee_y + BAND_UP
    hi = row.b.low[1]
    head = r["bot"]
    xs = [q["x"] for q in devices] + [head.left, head.right]
    strip = row.m1(min(xs) - 400, lo, max(xs) + 400, hi)
    router.metal1.append((net, strip))
    for q in devices:
        if not q["flip"]:
            raise RouteError(f"{CELL}: {q['dev']} must be flipped to reach the band")
        router.metal1.append((net, row.m1(q["x"] - 400, lo, q["x"] + 400, q["C"].top)))


def keep_out(router, xo):
    """No riser of the router's runs in the crossover's columns: the pins of
    the storage devices keep only their lanes outside it."""
    for pins in router.pins.values():
        for p in pins:
            lanes = tuple(x for x in p.lanes if not xo.left - 150 <= x <= xo.right + 150)
            if lanes == p.lanes:
                continue
            if not lanes:
                raise RouteError(f"{CELL}: {p.dev} has no lane outside the crossover")
            inner = p.draw
            p.lanes = lanes
            p.draw = lambda yt, inner=inner, lanes=lanes: [
                alt for alt in inner(yt) if alt[0][1].center().x in lanes]


def draw(t):
    row = Row(t, CELL)
    devs = t.cell(CELL)["devices"]
    twin = {**TWIN, **{b: a for a, b in TWIN.items()}}
    conn = schematic.read(CELL, devs)
    d = half_plan(row, COLUMNS, UNITS)
    width = site_width(t, 2 * d["edge"])
    axis = width // 2
    row.cv.rails_and_strip(width)
    rw = row.b.ring_w
    router = Router(row, axis)
    flips = dict(c for c in COLUMNS if isinstance(c, tuple))
    qs = {}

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
                qs[dev] = q
                for term in ("C", "B", "E"):
                    if dev in STORAGE and term == "B":
                        continue
                    if term == "C" and any(dev in c for c in LOADED.values()):
                        continue
                    router.hbt(conn[dev][term], q, term)
            else:
                x1, _ = span(d[left], row.res_w(dev))
                r = row.res(dev, x1, first="left" if s < 0 else "right")
                a, b = conn[dev]["a"], conn[dev]["b"]
                bot, top = (b, a) if a == "VCC" else (a, b)
                router.res(bot, r, "bot")
                router.res(top, r, "top")
                if dev in LOADED:
                    band(row, router, r, [qs[q] for q in LOADED[dev]], bot)
        for left in UNITS:
            rc, qt, re = (name(dev) for dev in left)
            x1, _ = span(d[left[1]], row.tail_unit_w(rc, re))
            unit = row.tail_unit(rc, qt, re, x1, rc_left=s > 0)
            router.res(unit_output(CELL, conn, rc, qt, re), unit["rc"], "top")

    xo = crossover_box(row, axis)
    keep_out(router, xo)
    nets = tuple(conn[dev]["B"] for dev in STORAGE)
    draw_crossover(row, router, qs, nets, axis)
    # nothing of the router's may come into the box, and no other track
    # may run through it
    keep = ("(crossover)", xo)
    router.drawn.append(keep)
    _, yh = _crossover_y(row)
    for y in router.tracks:
        if y == yh:
            router.used[y].append((axis - XO_HALF + 450, axis + XO_HALF - 450))
        elif y - 100 - 210 < xo.top and y + 100 + 210 > xo.bottom:
            router.used[y].append((xo.left, xo.right))

    mirror = {}
    lefts = [c[0] if isinstance(c, tuple) else c for c in COLUMNS] + [dev for u in UNITS for dev in u]
    for dev in lefts:
        for k, v in conn[dev].items():
            w = conn[twin[dev]][k]
            if v != w:
                mirror[v] = w
    router.route(mirror=mirror, ports=PORTS)
    router.drawn.remove(keep)
    router.check()
    return row.cv
