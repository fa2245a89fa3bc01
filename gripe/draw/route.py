"""Net routing inside a row cell: each net on one Metal3 track, each pin on a
Metal2 riser of a lane that belongs to that pin alone."""
from __future__ import annotations

from dataclasses import dataclass

from gripe.draw.primitives import NPN_R0
from gripe.geometry import box, snap

LANE = 1500      # an HBT's emitter and reverse lanes, from its centre
RISER = 150      # half-width of a Metal2 riser
TRACK = 100      # half-width of a Metal3 track (Mn.a), a Via2 inside it by Vn.c
END = 200        # a riser or track beyond its last via's centre
SUPPLY = ("VCC", "VEE", "VB")


class RouteError(Exception):
    pass


@dataclass
class Pin:
    net: str
    dev: str
    kind: str          # "centre", "emitter", "head"
    lanes: tuple       # x of the lane(s) it may rise on
    y: int             # where its riser starts
    draw: object       # draw(y_track) -> the shapes from the pin to the track
    up: bool = True    # a centre pin: whether it leaves its bar upwards
    low: object = None  # its Metal1 in the low band (a bottom head, a strip leaving downwards)


def tracks(row):
    """Metal3 track centres of the template, bottom to top."""
    br = row.t.template["bias_rail"]
    st = row.t.template["signal_tracks"]
    wide = row.t.rule("Mn.e")     # the VB rail is a wide line
    vb_lo = row.b.vb_y - br["width"] // 2
    vb_hi = row.b.vb_y + br["width"] // 2
    out = []
    y = st["first"]
    while y + TRACK + wide <= vb_lo:
        out.append(y)
        y += st["pitch"]
    out.append(vb_hi + wide + TRACK)
    return out


class Router:
    """The lanes of the right half mirror those of the left half, so a pair
    drawn as a device and its mirror routes as one. VCC, VEE and VB pins go
    straight to their rails."""

    def __init__(self, row, axis):
        self.row = row
        self.cv = row.cv
        self.axis = axis
        self.pins: dict[str, list[Pin]] = {}
        self.tracks = tracks(row)
        self.used: dict[int, list] = {y: [] for y in self.tracks}
        self.drawn: list = []      # (net, Metal2 box) of every riser, stub and jog
        self.vias: list = []       # (net, Via1 box) drawn by the router
        self.plates: list = []     # (net, Metal2 box) of every HBT's emitter plate
        self.metal1: list = []     # (net, Metal1 box) of pin bars, strips and heads

    # ---- geometry helpers
    def side(self, x):
        return -1 if x < self.axis else 1

    def via(self, n, x, y):
        a = self.row.t.rule("V1.a") // 2
        return (f"Via{n}", box(x - a, y - a, x + a, y + a))

    @staticmethod
    def m2(b):
        return ("Metal2", b)

    def riser(self, x, y1, y2):
        lo, hi = min(y1, y2) - END, max(y1, y2) + END
        if hi - lo < 500:
            hi = lo + 500
        return self.m2(box(x - RISER, lo, x + RISER, hi))

    # ---- pins
    def add(self, pin):
        self.pins.setdefault(pin.net, []).append(pin)

    def hbt(self, net, q, term):
        """A pin on an HBT: term is C, B or E."""
        s = self.side(q["x"])
        cx, tr = q["x"], q["TRANS"]
        if term == "E":
            self.plates.append((net, q["E"]))
        else:
            self.metal1.append((net, q[term]))
        if net in SUPPLY:
            return self._hbt_supply(net, q, term)
        if term == "E":
            e = q["E"]
            lane = cx + s * LANE    # the emitter lane: on the side away from the axis
            yc = snap(e.center().y, self.row.grid)

            def draw(yt, lane=lane, yc=yc):
                return [[self.riser(lane, yc, yt), self.via(2, lane, yt),
                         self.m2(box(min(e.left, lane - RISER), yc - RISER,
                                     max(e.right, lane + RISER), yc + RISER))]]
            self.add(Pin(net, q["dev"], "emitter", (lane,), yc, draw))
            return
        bar = q[term]
        up = bar.center().y > q["y"]           # the bar lies above the origin: it leaves upwards
        ey = tr.top + 300 if up else tr.bottom - 300
        ey = snap(ey, self.row.grid)
        # two reverse lanes: towards the axis, and beyond the emitter lane
        revs = (cx - s * LANE, cx + s * (LANE + 600))
        m1 = self.row.m1
        if up:
            strip = m1(cx - 300, bar.bottom, cx + 300, ey + 145)
        else:
            strip = m1(cx - 300, ey - 145, cx + 300, bar.top)
        self.metal1.append((net, strip))

        def draw(yt, cx=cx, ey=ey, up=up, revs=revs):
            """Alternatives: the centre lane, else either reverse lane."""
            if (yt >= ey) == up:
                return [[self.riser(cx, ey, yt), self.via(1, cx, ey), self.via(2, cx, yt)]]
            return [[self.riser(rev, ey, yt), self.via(1, cx, ey), self.via(2, rev, yt),
                     self.m2(box(min(cx, rev) - RISER, ey - RISER, max(cx, rev) + RISER, ey + RISER))]
                    for rev in revs]
        self.add(Pin(net, q["dev"], "centre", (cx,) + revs, ey, draw, up, None if up else strip))

    def _hbt_supply(self, net, q, term):
        up = q[term].center().y > q["y"]
        if net == "VCC" and term == "C" and up:
            self.row.c_up_to_vcc(q)
        elif net == "VB" and term == "B" and up:
            self.row.b_up_to_vb(q)
        else:
            raise RouteError(f"{self.cv.name}: {q['dev']}.{term} on {net} cannot reach its rail")

    def res(self, net, r, end):
        """A pin on a resistor's end: 'bot' (first body's bottom head) or 'top'."""
        if net in SUPPLY:
            if net == "VEE" and end == "bot":
                return self.row.head_to_vee(r)
            if net == "VCC" and end == "top":
                return self.row.head_to_vcc(r)
            raise RouteError(f"{self.cv.name}: {r['dev']}.{end} on {net} cannot reach its rail")
        body = r["bodies"][0] if end == "bot" else r["bodies"][-1]
        x1, x2 = body["x"], body["x"] + body["w"]
        s = self.side((x1 + x2) // 2)
        outer_left = s < 0
        # bottom end: the lane at the body's outer edge; top end: the inner edge
        at_left = outer_left if end == "bot" else not outer_left
        lane = x1 + RISER if at_left else x2 - RISER
        h = r[end]
        hy = snap(h.center().y, self.row.grid)
        self.metal1.append((net, h))

        def draw(yt, lane=lane, hy=hy):
            return [[self.riser(lane, hy, yt), self.via(1, lane, hy), self.via(2, lane, yt)]]
        low = h if h.bottom < self.row.b.low[1] else None   # a bottom head (rsil sits a little higher)
        self.add(Pin(net, r["dev"], "head", (lane,), hy, draw, low=low))

    # ---- tracks
    def _span(self, net):
        xs = [x for p in self.pins[net] for x in p.lanes]
        return min(xs) - RISER - END, max(xs) + RISER + END

    def _free(self, y, span):
        return all(span[1] + 300 <= a or span[0] >= b + 300 for a, b in self.used[y])

    def route(self, mirror=None, ports=()):
        """Give every net a track and draw it; mirror maps a left net to its
        right twin (both get one track). Port nets get a pin on one riser."""
        mirror = dict(mirror or {})
        mirror.update({v: k for k, v in list(mirror.items())})
        done = set()
        order = sorted(self.pins, key=lambda n: -(self._span(n)[1] - self._span(n)[0]))
        self.assigned = {}
        for net in order:
            if net in done:
                continue
            group = [net] + ([mirror[net]] if net in mirror and mirror[net] in self.pins else [])
            if len(self.pins[net]) < 2 and net not in ports:
                raise RouteError(f"{self.cv.name}: net {net} has one pin")
            straps = {n: self._strap(n) for n in group if n not in ports}
            if len(straps) == len(group) and all(straps.values()):
                for n in group:
                    self.cv.rect("Metal1", straps[n])
                    self.assigned[n] = "Metal1 low band"
                    done.add(n)
                continue
            spans = [self._span(n) for n in group]
            cands = []
            for y in self.tracks:
                if all(self._free(y, sp) for sp in spans):
                    cost = sum(self._cost(p, y) for n in group for p in self.pins[n])
                    cands.append((cost, y))
            for _, y in sorted(cands):
                plans = {n: self._plan(n, y) for n in group}
                if all(plans[n] is not None for n in group):
                    break
            else:
                raise RouteError(f"{self.cv.name}: no free track for {', '.join(group)}")
            for n, sp in zip(group, spans):
                self.used[y].append(sp)
                self.cv.rect("Metal3", box(sp[0] + END - 50, y - TRACK, sp[1] - END + 50, y + TRACK))
                for k, pl in enumerate(plans[n]):
                    for layer, b in pl:
                        self.cv.rect(layer, b)
                        if layer == "Metal2":
                            self.drawn.append((n, b))
                        elif layer == "Via1":
                            self.vias.append((n, b))
                    if k == 0 and n in ports:
                        self.cv.pin("Metal2", pl[0][1], n)
                self.assigned[n] = y
                done.add(n)
        return self.assigned


    def _strap(self, net, space=220):
        """A Metal1 strap along the low band that joins every pin of the net
        with no via, if all its pins lie in the low band and no other Metal1
        comes within `space` (M1.e) of the strap; else None."""
        pins = self.pins[net]
        if any(p.low is None for p in pins):
            return None
        own = [p.low for p in pins]
        lo = self.row.b.vee_y + space
        below_trans = self.row.b.cy_r0 + NPN_R0["TRANS"][1].bottom   # TRANS's band, either way up
        hi = max(min(b.top, below_trans - 30) for b in own)
        strap = box(min(b.left for b in own), lo, max(b.right for b in own), hi)
        probe = strap.enlarged(space, space)
        li = self.cv.li("Metal1")
        for sh in self.cv.top.shapes(li).each_overlapping(probe):
            b = sh.bbox()
            if b in own or b.top <= lo - space:     # the net's own pins; the VEE rail below
                continue
            if b.enlarged(space, space).overlaps(strap):
                return None
        return strap

    def _plan(self, net, y):
        """For each pin of the net, the first alternative that keeps clear of
        the other nets' Metal2 (and of the net's own other pins' lanes);
        None if a pin has none."""
        chosen = []
        for p in self.pins[net]:
            for alt in p.draw(y):
                if self._clear(net, alt) and self._clear(net, alt, extra=chosen, own=False):
                    chosen.append(alt)
                    break
            else:
                return None
        return chosen

    @staticmethod
    def _cost(p, y):
        """Riser length, and a long detour for a centre pin that must turn
        back across its own device (it takes a lane through TRANS)."""
        c = abs(y - p.y)
        if p.kind == "centre" and (y >= p.y) != p.up:
            c += 20000
        return c

    def _clear(self, net, shapes, space=210, extra=None, own=True):
        """No Metal2 piece of `net` comes within `space` of another net's
        (own=True), or of the pieces in `extra` (another pin of the net, which
        may touch it only on the track, so no riser runs along another)."""
        others = self.drawn + self.plates if own else \
            [(None, b) for alt in extra for l, b in alt if l == "Metal2"]
        for layer, a in shapes:
            if layer != "Metal2":
                continue
            for nb, b in others:
                if nb != net and a.enlarged(space, space).overlaps(b):
                    return False
        return True

    def check(self, space=210):
        """No Metal2 piece of one net touches or comes closer than `space`
        (Mn.b) to another net's piece or to the emitter plate of an HBT on
        another net, and every Via1 drawn here lands on Metal1 of its own net
        and on no pin bar, strip or head of another: a short or a spacing
        error here is a fault of the routing, caught before the kit's DRC
        and LVS."""
        items = sorted(self.drawn + self.plates, key=lambda nb: nb[1].left)
        for i, (na, a) in enumerate(items):
            for nb, b in items[i + 1:]:
                if b.left > a.right + space:
                    break
                if na != nb and a.enlarged(space, space).overlaps(b):
                    raise RouteError(f"{self.cv.name}: Metal2 of {na} {a} and of {nb} {b} are too close")
        for net, v in self.vias:
            under = [n for n, m in self.metal1 if m.overlaps(v)]
            if any(n != net for n in under):
                other = next(n for n in under if n != net)
                raise RouteError(f"{self.cv.name}: Via1 of {net} at {v.center()} lands on Metal1 of {other}")
            if not any(m.contains(v.p1) and m.contains(v.p2) for n, m in self.metal1 if n == net):
                raise RouteError(f"{self.cv.name}: Via1 of {net} at {v.center()} lands on no Metal1 of its net")
