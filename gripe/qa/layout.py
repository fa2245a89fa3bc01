"""A drawn cell as the decks see it: flat layers, its HBTs and resistor bodies
with their nets, and the schematic's names of them, found the way LVS finds
them (klayout.db extracts the nets, NetlistComparer pairs the devices)."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from gripe.qa import QaError
from gripe.spice import netlist as netlib

ROOT = Path(__file__).resolve().parents[2]
METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
TERMINALS = ("C", "B", "E")
RESISTORS = ("rppd", "rsil")


@dataclass
class Hbt:
    index: int
    trans: db.Box                 # bounding box of its TRANS region
    footprint: db.Box             # the kit cell's extent about that TRANS
    emitters: int                 # EmWind regions inside TRANS
    nets: dict = field(default_factory=dict)    # terminal -> layout net name
    name: str = ""                # the schematic's name, once compared
    points: dict = field(default_factory=dict)  # terminal -> the kit cell's label positions

    @property
    def kind(self):
        return "npn13G2"


@dataclass
class Body:
    index: int
    kind: str                     # rppd or rsil
    body: db.Box                  # the resistive body
    footprint: db.Box             # its GatPoly with both heads, and its SalBlock, EXTBlock, pSD, RES
    w: int
    l: int
    orientation: str              # 'vertical' or 'horizontal': the current's direction
    nets: tuple = ()              # (net of one head, net of the other)
    name: str = ""
    points: list = field(default_factory=list)  # a point inside each head
    marked: bool = True           # PolyRes covers the body


@lru_cache(maxsize=2)
def kit_layout(path: str) -> db.Layout:
    """The kit's primitive library, read once."""
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise QaError(f"{path}: cannot read the kit's library: {str(e).splitlines()[0]}") from None
    return ly


def _centre_inside(poly: db.Polygon) -> db.Point:
    c = poly.bbox().center()
    if not poly.inside(c):
        raise QaError(f"a head at {poly.bbox()} is not convex enough to probe at its centre")
    return c


class CellLayout:
    """One cell of a GDS, flattened, on the table's layers."""

    def __init__(self, table, gds, cell: str, layout: db.Layout | None = None):
        self.table, self.cell, self.gds = table, cell, Path(gds)
        self.ly = layout or db.Layout()
        if layout is None:
            try:
                self.ly.read(str(gds))
            except RuntimeError as e:
                raise QaError(f"{gds}: cannot read the GDS: {str(e).splitlines()[0]}") from None
        self.top = self.ly.cell(cell)
        if self.top is None:
            raise QaError(f"{gds}: no cell {cell}")
        if abs(self.ly.dbu - table.kit["dbu_um"]) > 1e-9:
            raise QaError(f"{gds}: database unit {self.ly.dbu} um, not the table's {table.kit['dbu_um']}")
        self._regions = {}
        self._hbts = None
        self._bodies = None
        self._l2n = None
        self.wrong = {}         # schematic name -> what the comparison paired it with

    # ---- layers
    def layer_index(self, name, purpose=None, rule=""):
        if name not in self.table.kit["layers"]:
            raise QaError(f"the table has no layer {name}{', which ' + rule + ' needs' if rule else ''}")
        return self.ly.layer(*self.table.layer(name, purpose))

    def region(self, name, rule="", purpose=None) -> db.Region:
        key = (name, purpose)
        if key not in self._regions:
            li = self.layer_index(name, purpose, rule)
            r = db.Region(self.top.begin_shapes_rec(li))
            r.merge()
            self._regions[key] = r
        return self._regions[key]

    def texts(self, name, rule=""):
        li = self.layer_index(name, None, rule)
        out = []
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tx = s.text.transformed(it.trans())
                out.append((tx.string, db.Point(tx.trans.disp.x, tx.trans.disp.y)))
            it.next()
        return out

    def boundary(self, rule="") -> db.Box:
        r = self.region("prBoundary", rule)
        if r.is_empty():
            raise QaError(f"{self.cell}: no prBoundary, so the cell has no centre line")
        return r.bbox()

    def axis2(self, axis, rule="") -> int:
        """Twice the x of a pair's axis ('centre' or an x in dbu), so that the
        mirror of x is axis2 - x in integers."""
        if axis == "centre":
            b = self.boundary(rule)
            return b.left + b.right
        if isinstance(axis, int) and not isinstance(axis, bool):
            return 2 * axis
        raise QaError(f"axis {axis!r} is neither 'centre' nor an x in dbu")

    # ---- devices
    def kit_margin(self) -> int:
        """How far the kit's npn13G2 reaches beyond its own TRANS, at most."""
        kit = kit_layout(str(self.table.hbt_gds()))
        cell = kit.cell(self.table.kit["hbt_cell"])
        if cell is None:
            raise QaError(f"{self.table.hbt_gds()}: no cell {self.table.kit['hbt_cell']}")
        tr = db.Region(cell.begin_shapes_rec(kit.layer(*self.table.layer("TRANS")))).bbox()
        bb = cell.bbox()
        return max(tr.left - bb.left, bb.right - tr.right, tr.bottom - bb.bottom, bb.top - tr.top)

    def hbts(self, rule="") -> list:
        if self._hbts is None:
            trans = self.region("TRANS", rule)
            emw = self.region("EmWind", rule)
            labels = [(s, p) for s, p in self.texts("TEXT", rule) if s in TERMINALS]
            margin = self.kit_margin()
            out = []
            for i, poly in enumerate(trans.each()):
                one = db.Region(poly)
                h = Hbt(i, poly.bbox(), poly.bbox().enlarged(margin, margin),
                        emw.inside(one).count())
                for s, p in labels:
                    if poly.inside(p):
                        h.points.setdefault(s, []).append(p)
                out.append(h)
            self._hbts = out
        return self._hbts

    def bodies(self, rule="") -> list:
        """Resistor bodies: resistor poly under SalBlock and pSD for rppd,
        under RES for rsil. The poly is GatPoly, or PolyRes where no GatPoly
        lies under it, as some of the kit's own cells draw it. The heads are
        the GatPoly outside SalBlock and RES that touches a body. A body
        records whether PolyRes marks it, which the kit's LVS deck needs."""
        if self._bodies is None:
            r = {n: self.region(n, rule) for n in ("GatPoly", "PolyRes", "pSD", "SalBlock", "nSD", "RES")}
            poly = r["GatPoly"] + r["PolyRes"].not_overlapping(r["GatPoly"])
            heads = r["GatPoly"] - r["SalBlock"] - r["RES"]
            kinds = (("rppd", (poly & r["SalBlock"] & r["pSD"]) - r["nSD"] - r["RES"]),
                     ("rsil", (poly & r["RES"]) - r["pSD"] - r["SalBlock"] - r["nSD"]))
            out = []
            for kind, reg in kinds:
                for poly in reg.each():
                    b = poly.bbox()
                    if not poly.is_box():
                        raise QaError(f"{self.cell}: {kind} body at {b} is not a straight rectangle")
                    one = db.Region(poly)
                    ends = list(heads.interacting(one).each())
                    if len(ends) != 2:
                        raise QaError(f"{self.cell}: {kind} body at {b} has {len(ends)} heads, not 2")
                    e1, e2 = (e.bbox() for e in ends)
                    vertical = (min(e1.bottom, e2.bottom) < b.bottom and max(e1.top, e2.top) > b.top)
                    w, l = (b.width(), b.height()) if vertical else (b.height(), b.width())
                    foot = b
                    for n in ("GatPoly", "PolyRes", "SalBlock", "EXTBlock", "pSD", "RES"):
                        foot += self.region(n, rule).interacting(one).bbox()
                    body = Body(len(out), kind, b, foot, w, l, "vertical" if vertical else "horizontal",
                                marked=(one - r["PolyRes"]).is_empty())
                    body.points = [_centre_inside(e) for e in ends]
                    out.append(body)
            self._bodies = out
        return self._bodies

    # ---- nets
    def extract(self, rule=""):
        """Nets over Cont, the metals and vias (with the port labels) and the
        resistor heads; every device terminal gets its net's name."""
        if self._l2n is not None:
            return
        hbts, bodies = self.hbts(rule), self.bodies(rule)
        # extracted flat: a hierarchical netlist names nets per circuit, and
        # names from a subcell's circuit collide with the top's
        flat = db.Layout()
        flat.dbu = self.ly.dbu
        top = flat.create_cell(self.top.name)
        top.copy_tree(self.top)
        top.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        lay = {}
        present = [n for n in METALS if n in self.table.kit["layers"]]
        for n in present + ["Cont", "GatPoly", "SalBlock", "RES", "Activ"]:
            self.layer_index(n, None, rule)
            lay[n] = l2n.make_layer(flat.layer(*self.table.layer(n)), n)
        heads = lay["GatPoly"] - lay["SalBlock"] - lay["RES"]
        l2n.register(heads, "heads")
        # diffusion contacts and gates mark a net that reaches more than resistors
        lay["diffusion contacts"] = lay["Cont"] & lay["Activ"]
        lay["gates"] = heads & lay["Activ"]
        l2n.register(lay["diffusion contacts"], "diffusion contacts")
        l2n.register(lay["gates"], "gates")
        l2n.connect(lay["diffusion contacts"], lay["Cont"])
        l2n.connect(lay["gates"], heads)
        for n in present:
            l2n.connect(lay[n])
        # a metal joins the next only through the via between them
        for a, b in zip(METALS, METALS[1:]):
            if a in lay and b in lay:
                l2n.connect(lay[a], lay[b])
        l2n.connect(heads)
        l2n.connect(heads, lay["Cont"])
        l2n.connect(lay["Cont"], lay["Metal1"])
        lbl = self.table.kit["label_purpose"]
        for n in present:
            if n.startswith(("Metal", "TopMetal")):
                tl = l2n.make_text_layer(flat.layer(*self.table.layer(n, lbl)), f"{n}.label")
                l2n.connect(lay[n], tl)
        l2n.extract_netlist()
        self._l2n = l2n
        self._lay = lay
        floating = iter(range(10 ** 9))

        def probe(region, p):
            net = l2n.probe_net(region, p)
            return net.expanded_name() if net is not None else f"$floating{next(floating)}"

        for h in hbts:
            for term in TERMINALS:
                pts = h.points.get(term, [])
                if len(pts) != 1:
                    raise QaError(f"{self.cell}: the HBT at {h.trans} has {len(pts)} '{term}' "
                                  "terminal labels of the kit cell, not 1")
                h.nets[term] = probe(lay["Metal1"], pts[0])
        for b in bodies:
            b.nets = tuple(probe(heads, p) for p in b.points)

    def loaded_nets(self, rule="") -> set:
        """Names of the nets that carry a label, a diffusion contact or a gate."""
        self.extract(rule)
        out = set()
        for circuit in self._l2n.netlist().each_circuit():
            for net in circuit.each_net():
                name = net.expanded_name()
                if net.name or any(not self._l2n.shapes_of_net(net, self._lay[k], True).is_empty()
                                   for k in ("diffusion contacts", "gates")):
                    out.add(name)
        return out

    def net_at(self, layer: str, point: db.Point, rule=""):
        """The name of the net on a metal at a point, or None where the
        metal is absent."""
        self.extract(rule)
        net = self._l2n.probe_net(self._lay[layer], point)
        return net.expanded_name() if net is not None else None

    # ---- names
    def name_devices(self, schematic=None, rule=""):
        """Pairs every layout device with a schematic device, as LVS does and
        without merging parallel or series devices. Returns the schematic's
        names that found no layout device and the names paired with a
        Mismatch."""
        self.extract(rule)
        path = Path(schematic) if schematic else ROOT / "cells" / f"{self.cell}.spice"
        try:
            subs = netlib.read(path)
        except netlib.NetlistError as e:
            raise QaError(str(e)) from None
        sub = subs.get(self.cell.lower())
        if sub is None:
            raise QaError(f"{path}: no .subckt {self.cell}")
        lay_nl, lay_dev = self._netlist_of_layout()
        sch_nl = _netlist_of_schematic(sub, path, self.cell)
        xref = db.NetlistCrossReference()
        cmp = db.NetlistComparer()
        # ports pinned by their labels: parallel units otherwise take names across the axis
        lay_c, sch_c = lay_nl.circuit_by_name(self.cell.upper()), sch_nl.circuit_by_name(self.cell.upper())
        for port in sub.ports:
            a, b = lay_c.net_by_name(port), sch_c.net_by_name(port.upper())
            if a is not None and b is not None:
                cmp.same_nets(a, b)
        cmp.compare(lay_nl, sch_nl, xref)
        missing, mismatched = [], []
        for cp in xref.each_circuit_pair():
            for dp in xref.each_device_pair(cp):
                a, b = dp.first(), dp.second()
                if b is None:
                    continue
                if a is None:
                    missing.append(b.name)
                    continue
                lay_dev[a.name].name = b.name
                if dp.status() != db.NetlistCrossReference.Match:
                    mismatched.append(b.name)
        self.sch_names = {el.name[1:].upper() for el in sub.body}
        return missing, mismatched

    def _netlist_of_layout(self):
        nl = db.Netlist()
        nl.case_sensitive = False
        classes = _classes(nl)
        circ = db.Circuit()
        circ.name = self.cell.upper()
        nl.add(circ)
        nets = {}

        def net(name):
            if name not in nets:
                nets[name] = circ.create_net(name)
            return nets[name]

        devs = {}
        for h in self.hbts():
            d = circ.create_device(classes["npn13G2"], f"H{h.index}")
            for term in TERMINALS:
                d.connect_terminal(term, net(h.nets[term]))
            devs[d.name] = h
        for b in self.bodies():
            d = circ.create_device(classes[b.kind], f"R{b.index}")
            d.connect_terminal("A", net(b.nets[0]))
            d.connect_terminal("B", net(b.nets[1]))
            devs[d.name] = b
        for port in self.table.cell(self.cell)["ports"]:
            if port in nets:
                pin = circ.create_pin(port)
                circ.connect_pin(pin, nets[port])
        return nl, devs


def _classes(nl):
    out = {}
    npn = db.DeviceClassBJT3Transistor()
    npn.name = "NPN13G2"
    nl.add(npn)
    out["npn13G2"] = npn
    for k in RESISTORS:
        c = db.DeviceClassResistor()
        c.name = k.upper()
        nl.add(c)
        out[k] = c
    return out


def _netlist_of_schematic(sub, path, cell):
    nl = db.Netlist()
    nl.case_sensitive = False
    classes = _classes(nl)
    circ = db.Circuit()
    circ.name = cell.upper()
    nl.add(circ)
    nets = {}

    def net(name):
        key = name.upper()
        if key not in nets:
            nets[key] = circ.create_net(key)
        return nets[key]

    kinds = {"npn13g2": "npn13G2", "rppd": "rppd", "rsil": "rsil"}
    for el in sub.body:
        kind = kinds.get((el.model or "").lower())
        if el.kind != "x" or kind is None:
            raise QaError(f"{path}: line {el.line}: {el.name} is not an npn13G2, rppd or rsil")
        d = circ.create_device(classes[kind], el.name[1:].upper())
        if kind == "npn13G2":
            if len(el.nodes) < 4:
                raise QaError(f"{path}: line {el.line}: {el.name} has too few nodes")
            for term, node in zip(TERMINALS, el.nodes[:3]):
                d.connect_terminal(term, net(node))
        else:
            if len(el.nodes) < 3:
                raise QaError(f"{path}: line {el.line}: {el.name} has too few nodes")
            d.connect_terminal("A", net(el.nodes[0]))
            d.connect_terminal("B", net(el.nodes[1]))
    for port in sub.ports:
        pin = circ.create_pin(port.upper())
        circ.connect_pin(pin, net(port))
    return nl
