"""Primitives drawn with klayout.db from the rule table, without PCells. The
npn13G2 is the kit's fixed cell, placed unmodified as SG13G2 Layout Rules,
Section 6.1 requires: it is never drawn, flattened or renamed."""
from __future__ import annotations

import klayout.db as db

from gripe.geometry import box, snap

# The kit's npn13G2 as placed at R0 about its origin (read off the kit's cell
# and checked against it by tests/test_primitives.py): pin metal, TRANS and
# the substrate ring's pSD extent.
NPN_R0 = {
    "C": ("Metal1", box(-925, 1010, 925, 1250)),
    "B": ("Metal1", box(-975, -1260, 975, -1020)),
    "E": ("Metal2", box(-925, -785, 925, 770)),
    "TRANS": ("TRANS", box(-2450, -2430, 2450, 2880)),
    "ring": ("pSD", box(-3350, -3330, 3350, 3780)),
}


def _mx(b: db.Box) -> db.Box:
    return box(b.left, -b.top, b.right, -b.bottom)


class Canvas:
    """One top cell being drawn, with the table's layers."""

    def __init__(self, table, name: str):
        self.t = table
        self.ly = db.Layout()
        self.ly.dbu = table.kit["dbu_um"]
        self.top = self.ly.create_cell(name)
        self.name = name
        self._npn = None
        self.devices = {}  # schematic name -> placement record

    # ---- plain shapes
    def li(self, layer: str, purpose: int | None = None) -> int:
        return self.ly.layer(*self.t.layer(layer, purpose))

    def rect(self, layer: str, b: db.Box) -> db.Box:
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {b}")
        self.top.shapes(self.li(layer)).insert(b)
        return b

    def label(self, layer: str, text: str, x: int, y: int):
        """A port label on the metal's label purpose (the kit's cells use it)."""
        t = db.Text(text, db.Trans(x, y))
        t.size = 200
        self.top.shapes(self.li(layer, self.t.kit["label_purpose"])).insert(t)

    def pin(self, layer: str, b: db.Box, net: str):
        """Metal, its pin-purpose copy and its label at the box centre."""
        self.rect(layer, b)
        self.top.shapes(self.li(layer, self.t.kit["pin_purpose"])).insert(b)
        c = b.center()
        self.label(layer, net, c.x, c.y)

    def boundary(self, width: int, height: int):
        self.rect("prBoundary", box(0, 0, width, height))

    # ---- the kit's HBT
    def npn_cell(self) -> db.Cell:
        if self._npn is None:
            kit = db.Layout()
            kit.read(str(self.t.hbt_gds()))
            name = self.t.kit["hbt_cell"]
            src = kit.cell(name)
            if src is None:
                raise RuntimeError(f"{self.t.hbt_gds()}: no cell {name}")
            self._npn = self.ly.create_cell(name)
            self._npn.copy_tree(src)
            if self._npn.name != name:
                raise RuntimeError(f"the kit's {name} was renamed to {self._npn.name}")
        return self._npn

    def npn(self, dev: str, x: int, y: int, flip: bool = False) -> dict:
        """Place the kit's npn13G2 with its origin at (x, y); flip = MX (C below B).
        Returns its pins, TRANS and ring boxes in the top cell's coordinates."""
        cell = self.npn_cell()
        tr = db.Trans(db.Trans.M0 if flip else db.Trans.R0, x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), tr))
        rec = {"dev": dev, "x": x, "y": y, "flip": flip}
        for k, (layer, b) in NPN_R0.items():
            bb = _mx(b) if flip else b
            rec[k] = bb.moved(x, y)
        self.devices[dev] = rec
        return rec

    # ---- contacts and vias
    def cont_row(self, x1: int, x2: int, y: int):
        """Cont squares centred in [x1, x2] with bottom edge y, at Cnt.a/Cnt.b."""
        a, s = self.t.rule("Cnt.a"), self.t.rule("Cnt.b")
        n = max(1, (x2 - x1 + s) // (a + s))
        span = n * a + (n - 1) * s
        x = x1 + snap((x2 - x1 - span) // 2, self.t.kit["grid"])
        for i in range(n):
            self.rect("Cont", box(x + i * (a + s), y, x + i * (a + s) + a, y + a))

    def via(self, n: int, x: int, y: int, metal_ext: int | None = None) -> db.Box:
        """Via1 (n=1) or Via2 (n=2) centred at (x, y), with metal pads on both
        sides that cover it with the endcap enclosure. Returns the via box."""
        a = self.t.rule("V1.a")
        # pads of 0.4 um square meet M1.d and Mn.d (0.09 and 0.144 um2)
        e = max(self.t.rule("V1.c1"), 105) if metal_ext is None else metal_ext
        h = a // 2
        v = box(x - h, y - h, x + h, y + h)
        lower, upper = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3")}[n]
        self.rect(f"Via{n}", v)
        self.rect(lower, v.enlarged(e, e))
        self.rect(upper, v.enlarged(e, e))
        return v

    # ---- resistors
    def rppd(self, dev: str, x: int, y: int, w: int, l: int) -> dict:
        """A straight vertical rppd body: GatPoly w wide, SalBlock body from y
        to y + l, contact heads above and below (SG13G2 Layout Rules, 6.3).
        Returns the head Metal1 boxes 'top' and 'bot' and the outline."""
        return self._res(dev, "rppd", x, y, w, l)

    def rsil(self, dev: str, x: int, y: int, w: int, l: int) -> dict:
        """A straight vertical rsil body: RES over GatPoly from y to y + l
        (SG13G2 Layout Rules, 6.2)."""
        return self._res(dev, "rsil", x, y, w, l)

    def _res(self, dev, kind, x, y, w, l):
        t = self.t
        ca, cd = t.rule("Cnt.a"), t.rule("Cnt.d")
        if w < t.rule("Rppd.a"):
            raise ValueError(f"{dev}: width {w} under Rppd.a/Rsil.a")
        gap = t.rule("Rppd.c") if kind == "rppd" else t.rule("Rsil.b")
        head = gap + ca + cd  # body edge to GatPoly end
        poly = box(x, y - head, x + w, y + l + head)
        self.rect("GatPoly", poly)
        self.rect("PolyRes", box(x, y, x + w, y + l))
        if kind == "rppd":
            sal = t.rule("Sal.c")
            self.rect("SalBlock", box(x - sal, y, x + w + sal, y + l))
            enc = t.rule("Rppd.b")
            self.rect("pSD", poly.enlarged(enc, enc))
            ext = t.rule("Rppd.d")
        else:
            self.rect("RES", box(x, y, x + w, y + l))
            ext = t.rule("Rsil.e")
        outline = poly.enlarged(ext, ext)
        self.rect("EXTBlock", outline)
        m1e = t.rule("M1.c1")
        heads = {}
        for k, cy in (("top", y + l + gap), ("bot", y - gap - ca)):
            self.cont_row(x + cd, x + w - cd, cy)
            heads[k] = self.rect("Metal1", box(x + cd - m1e + 20, cy - m1e - 20,
                                               x + w - cd + m1e - 20, cy + ca + m1e + 20))
        rec = {"dev": dev, "kind": kind, "x": x, "y": y, "w": w, "l": l,
               "outline": outline, "poly": poly, **heads}
        self.devices[dev] = rec
        return rec

    @staticmethod
    def res_extent(t, w: int, l: int) -> tuple[int, int]:
        """(below, above): how far a resistor's outline reaches below its body
        start y and above its body end y + l."""
        head = t.rule("Rppd.c") + t.rule("Cnt.a") + t.rule("Cnt.d")
        return head + t.rule("Rppd.d"), head + t.rule("Rppd.d")

    # ---- template pieces
    def rails_and_strip(self, width: int):
        """VCC and VEE rails across the cell, the ptap1 strip under VEE, the
        bias rail on its track, and the boundary."""
        tp = self.t.template
        h = tp["height"]
        for net, r in tp["rails"].items():
            y1, y2 = (0, r["width"]) if r["edge"] == "bottom" else (h - r["width"], h)
            self.pin(r["layer"], box(0, y1, width, y2), net)
        s = tp["ptap_strip"]
        side = tp["side"]["activ_in"]
        self.rect("Activ", box(side, s["activ_bottom"], width - side, s["activ_top"]))
        self.rect("pSD", box(0, 0, width, s["psd_top"]))
        self.rect("Substrate", box(side, s["activ_bottom"], width - side, s["activ_top"]))
        # contact row centred on the cell, so a cell and its reflection agree
        ca, pitch = self.t.rule("Cnt.a"), s["cont_pitch"]
        room = width - 2 * (side + self.t.rule("Cnt.c"))
        n = (room - ca) // pitch + 1
        x = (width - (n - 1) * pitch - ca) // 2
        for i in range(n):
            self.rect("Cont", box(x + i * pitch, s["cont_bottom"], x + i * pitch + ca, s["cont_bottom"] + ca))
        br = tp["bias_rail"]
        yc = br["offset"] + br["track"] * br["pitch"]
        self.pin(br["layer"], box(0, yc - br["width"] // 2, width, yc + br["width"] // 2), br["net"])
        self.boundary(width, h)

    def write(self, path):
        self.ly.write(str(path))
