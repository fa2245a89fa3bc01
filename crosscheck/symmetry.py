from __future__ import annotations

import argparse
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import gdstk
import yaml

RULE = "SYM.a"
NEEDED = ("prBoundary", "TRANS", "GatPoly", "PolyRes", "SalBlock", "pSD", "nSD", "RES")
TOLERANCE = 1e-6


class CannotRun(Exception):
    """The recomputation cannot run (exit 2); str() is one line."""


def whole(value, what) -> int:
    n = round(value)
    if abs(value - n) > TOLERANCE:
        raise CannotRun(f"{what}: {value!r} is not a whole number of dbu")
    return int(n)


def box_text(box) -> str:
    return "[" + ", ".join(str(v) for v in box) + "]"


# TABLE
def load_table(path: Path, cell: str | None):
    try:
        data = yaml.load(path.read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))
    except OSError as e:
        raise CannotRun(f"{path}: cannot read the table: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise CannotRun(f"{path}: the table is not YAML: {str(e).splitlines()[0]}") from None
    try:
        kit, cells = data["kit"], data["cells"]
        layers, hbt_cell, dbu_um = kit["layers"], kit["hbt_cell"], kit["dbu_um"]
    except (TypeError, KeyError) as e:
        raise CannotRun(f"{path}: the table has no kit.layers, kit.hbt_cell, kit.dbu_um "
                        f"or cells ({e})") from None
    if not isinstance(layers, dict):
        raise CannotRun(f"{path}: kit.layers is not a map of layer names")
    for name in NEEDED:
        if name not in layers:
            raise CannotRun(f"{path}: the table has no layer {name}")
    for name, spec in layers.items():
        if (not isinstance(spec, list) or len(spec) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and v >= 0 for v in spec)):
            raise CannotRun(f"{path}: kit.layers.{name} is not [gds layer, datatype]")
    if cell is not None and cell not in (cells or {}):
        raise CannotRun(f"{path}: cell {cell} is not in the table")
    return {"layers": {n: tuple(v) for n, v in layers.items()}, "hbt_cell": hbt_cell,
            "dbu_um": dbu_um, "cells": cells}


def members(cdef: dict, side: str) -> set:
    """The schematic's names that one side of a pair may hold: its devices,
    or its group's, with the series bodies of a segmented resistor."""
    out = set()
    for dev in (cdef.get("groups") or {}).get(side, [side]):
        d = (cdef.get("devices") or {}).get(dev) or {}
        n = d.get("segments", 1)
        out |= {dev} if d.get("type") == "npn13G2" or n == 1 else {f"{dev}_{i + 1}" for i in range(n)}
    return out


# FINDINGS
def load_rule(path: Path, cell: str, rule: str) -> dict:
    """One rule's record of the deck's findings of a cell."""
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise CannotRun(f"{path}: cannot read the findings: {e.strerror}") from None
    except ValueError as e:
        raise CannotRun(f"{path}: the findings are not JSON: {e}") from None
    if not isinstance(data, dict) or not isinstance(data.get("rules"), dict):
        raise CannotRun(f"{path}: the findings have no rules")
    if data.get("cell") != cell:
        raise CannotRun(f"{path}: the findings are of cell {data.get('cell')!r}, not {cell}")
    record = data["rules"].get(rule)
    if not isinstance(record, dict):
        raise CannotRun(f"{path}: the findings have no {rule}")
    return record


def load_windows(path: Path, cell: str):
    windows = load_rule(path, cell, RULE).get("windows")
    if windows is None:
        return None
    if not isinstance(windows, list):
        raise CannotRun(f"{path}: {RULE} windows is not a list")
    for w in windows:
        try:
            ok = (isinstance(w["pair"], str) and _is_int(w["axis_x2"])
                  and all(isinstance(u["a"], str) and isinstance(u["b"], str)
                          and _is_box(u["window_a"]) and _is_box(u["window_b"]) for u in w["units"])
                  and all(isinstance(u["device"], str) and _is_box(u["window"]) for u in w["unpaired"])
                  and isinstance(w.get("missing", []), list)
                  and all(isinstance(n, str) for n in w.get("missing", []))
                  and isinstance(w.get("wrong", []), list)
                  and all(isinstance(n, str) and ": " in n for n in w.get("wrong", []))
                  and isinstance(w.get("crossover", []), list)
                  and all(_is_crossover(x) for x in w.get("crossover", [])))
        except (TypeError, KeyError):
            ok = False
        if not ok:
            raise CannotRun(f"{path}: a {RULE} window is garbled: {json.dumps(w)[:120]}")
    return windows


def _is_int(v):
    return isinstance(v, int) and not isinstance(v, bool)


def _is_box(v):
    return isinstance(v, list) and len(v) == 4 and all(_is_int(x) for x in v) and v[0] < v[2] and v[1] < v[3]


def _is_crossover(v):
    return (isinstance(v, dict) and set(v) == {"box", "swap"} and _is_box(v["box"])
            and isinstance(v["swap"], list) and len(v["swap"]) == 2
            and all(isinstance(n, str) for n in v["swap"]) and v["swap"][0] != v["swap"][1])


# LAYOUT
def load_cell(path: Path, cell: str | None, dbu_um):
    if not path.is_file():
        raise CannotRun(f"{path}: no such GDS")

    # gdstk's reader writes its messages to fd 2 itself: they are caught so
    # that the reason comes out as the one line of a failed run
    saved = os.dup(2)
    with tempfile.TemporaryFile() as sink:
        os.dup2(sink.fileno(), 2)
        try:
            _, precision = gdstk.gds_units(str(path))
            lib = gdstk.read_gds(str(path), unit=1e-9)
            error = None
        except (OSError, RuntimeError, ValueError) as e:
            error = str(e)
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        sink.seek(0)
        said = sink.read().decode(errors="replace").strip().splitlines()
    if error is not None:
        raise CannotRun(f"{path}: cannot read the GDS: {said[0] if said else error}")
    if abs(precision - dbu_um * 1e-6) > 1e-15:
        raise CannotRun(f"{path}: database unit {precision * 1e6} um, not the table's {dbu_um}")
    if cell is None:
        tops = lib.top_level()
        if len(tops) != 1:
            raise CannotRun(f"{path}: {len(tops)} top cells; name one with --cell")
        return tops[0]
    found = [c for c in lib.cells if c.name == cell]
    if not found:
        raise CannotRun(f"{path}: no cell {cell}")
    return found[0]


def bbox_of(polygons):
    xs = [x for p in polygons for x in p.points[:, 0]]
    ys = [y for p in polygons for y in p.points[:, 1]]
    return (min(xs), min(ys), max(xs), max(ys))


def area(polygons) -> float:
    return sum(p.area() for p in polygons)


def mirrored(polygons, axis2: int):
    out = []
    for p in polygons:
        pts = p.points.copy()
        pts[:, 0] = axis2 - pts[:, 0]
        out.append(gdstk.Polygon(pts))
    return out


def rect(box):
    return gdstk.rectangle((box[0], box[1]), (box[2], box[3]))


def mirror_box(box, axis2: int):
    return [axis2 - box[2], box[1], axis2 - box[0], box[3]]


class Flat:
    """The cell's layers, flattened and merged, by table name."""

    def __init__(self, cell, layers):
        self.cell, self.layers, self._merged = cell, layers, {}

    def __getitem__(self, name):
        if name not in self._merged:
            layer, datatype = self.layers[name]
            shapes = self.cell.get_polygons(depth=None, layer=layer, datatype=datatype)
            self._merged[name] = gdstk.boolean(shapes, [], "or")
        return self._merged[name]


def clip(shapes, window):
    l, b, r, t = bbox_of(window)
    near = []
    for p in shapes:
        (pl, pb), (pr, pt) = p.bounding_box()
        if pl < r and pr > l and pb < t and pt > b:
            near.append(p)
    return gdstk.boolean(near, window, "and") if near else []


def xor_left(shapes, window, axis2: int, image=None) -> float:
    """Area of the XOR of the window's shapes against the mirror image of
    `image` (by default the same shapes) about x = axis2 / 2, left of that
    line."""
    l, b, r, t = bbox_of(window)
    inside = clip(shapes, window)
    source = inside if image is None else clip(image, window)
    if not inside and not source:
        return 0.0
    x = gdstk.boolean(inside, mirrored(source, axis2), "xor")
    if not x:
        return 0.0
    return area(gdstk.boolean(x, rect((l - 1, b - 1, axis2 / 2, t + 1)), "and"))


def swapped_image(flat, name, crossovers):
    """What a layer is compared with, before the mirror: itself outside the
    crossover boxes, and inside a box that swaps it, the box's other layer.
    None where no box swaps it."""
    if not any(name in swap for _, swap in crossovers):
        return None
    boxes = [rect(box) for box, _ in crossovers]
    out = gdstk.boolean(flat[name], boxes, "not")
    for box, swap in crossovers:
        source = flat[swap[1] if name == swap[0] else swap[0]] if name in swap else flat[name]
        out += gdstk.boolean(source, [rect(box)], "and")
    return out


def boundary(cell, flat) -> list:
    """The prBoundary's box, or the cell's when it has none."""
    pr = flat["prBoundary"]
    if pr:
        l, b, r, t = bbox_of(pr)
    else:
        (l, b), (r, t) = cell.bounding_box()
    return [whole(v, f"{cell.name}: boundary") for v in (l, b, r, t)]


# DEVICES
def _compose(outer, inner):
    """(origin, rotation, magnification, x_reflection) of inner placed by outer."""
    (ox, oy), rot, mag, refl = outer
    (ix, iy), irot, imag, irefl = inner
    if refl:
        iy = -iy
    c, s = math.cos(rot), math.sin(rot)
    origin = (ox + mag * (c * ix - s * iy), oy + mag * (s * ix + c * iy))
    return origin, rot + (-irot if refl else irot), mag * imag, refl != irefl


def hbt_references(cell, hbt_cell: str, outer=((0.0, 0.0), 0.0, 1.0, False)):
    """Every placement of the kit's HBT cell at any depth, as a reference in
    the top cell's frame with its composed (origin, rotation, magnification,
    reflection)."""
    for ref in cell.references:
        if isinstance(ref.cell, str):
            raise CannotRun(f"{cell.name}: a reference to {ref.cell}, which the GDS does not hold")
        instance = ref.copy()
        for one in [instance] + instance.apply_repetition():
            where = _compose(outer, (one.origin, one.rotation, one.magnification, one.x_reflection))
            if one.cell.name == hbt_cell:
                yield gdstk.Reference(one.cell, where[0], rotation=where[1], magnification=where[2],
                                      x_reflection=where[3]), where
            else:
                yield from hbt_references(one.cell, hbt_cell, where)


def placements(cell, hbt_cell: str, trans_layer):
    """Every placement of the kit's HBT cell at any depth: (its TRANS
    polygons, its bounding box, its origin)."""
    out = []
    for placed, where in hbt_references(cell, hbt_cell):
        (l, b), (r, t) = placed.bounding_box()
        trans = placed.get_polygons(depth=None, layer=trans_layer[0], datatype=trans_layer[1])
        out.append((trans, (l, b, r, t), where[0]))
    return out


def bodies(flat):
    """Resistor bodies: (kind, polygon, bounding box). The resistor poly is
    GatPoly, or PolyRes where no GatPoly lies under it."""
    gat = flat["GatPoly"]
    lone = [p for p in flat["PolyRes"] if area(gdstk.boolean([p], gat, "and")) == 0]
    poly = gdstk.boolean(gat, lone, "or")
    rppd = gdstk.boolean(gdstk.boolean(poly, flat["SalBlock"], "and"), flat["pSD"], "and")
    rppd = gdstk.boolean(rppd, flat["nSD"] + flat["RES"], "not")
    rsil = gdstk.boolean(gdstk.boolean(poly, flat["RES"], "and"),
                         flat["pSD"] + flat["SalBlock"] + flat["nSD"], "not")
    return [(kind, p, bbox_of([p])) for kind, reg in (("rppd", rppd), ("rsil", rsil)) for p in reg]


def inside(box, window) -> bool:
    return (box[0] >= window[0] - TOLERANCE and box[1] >= window[1] - TOLERANCE
            and box[2] <= window[2] + TOLERANCE and box[3] <= window[3] + TOLERANCE)


def devices_in(window, hbts, resistors, what):
    """(outcome, detail) of one unit window: it must hold exactly one device,
    wholly inside it."""
    win = [rect(window)]

    def overlaps(polygons):
        l, b, r, t = bbox_of(polygons)
        if l >= window[2] or r <= window[0] or b >= window[3] or t <= window[1]:
            return False
        return whole(area(gdstk.boolean(polygons, win, "and")), what) > 0

    held = []
    for trans, box, origin in hbts:
        if trans and overlaps(trans):
            held.append((f"npn13G2 at ({origin[0]:.0f}, {origin[1]:.0f})", box))
    for kind, poly, box in resistors:
        if overlaps([poly]):
            held.append((f"{kind} body {box_text([round(v) for v in box])}", box))
    if not held:
        return False, f"{what} {box_text(window)} holds no device"
    if len(held) > 1:
        return False, f"{what} {box_text(window)} holds {len(held)} devices: {', '.join(h[0] for h in held)}"
    name, box = held[0]
    if not inside(box, window):
        return False, f"{what} {box_text(window)}: {name} reaches outside it"
    return True, f"{what} {box_text(window)} holds {name}"


# RUN
def table_crossovers(table_path, name, owner, entries, layers) -> list:
    """[(box, (layer A, layer B))] of a pair's or a span's crossovers in the table."""
    out = []
    for xo in entries or []:
        if not _is_crossover(xo):
            raise CannotRun(f"{table_path}: cells.{name}: crossover {xo!r} of {owner} is not a box and two layers")
        for n in xo["swap"]:
            if n not in layers:
                raise CannotRun(f"{table_path}: the crossover {box_text(xo['box'])} of "
                                f"{owner} swaps {n}, which the table has no layer of")
        out.append((list(xo["box"]), tuple(xo["swap"])))
    return out


def overlapping(crossovers) -> tuple | None:
    """The first two boxes of a list that overlap, or None."""
    for i, (a, _) in enumerate(crossovers):
        for b, _ in crossovers[:i]:
            if not (a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1]):
                return a, b
    return None


def pair_axis2(axis, box) -> int:
    """Twice the x of an axis of the table ('centre' of the boundary box, or an x)."""
    return box[0] + box[2] if axis == "centre" else 2 * axis


def mirror_spans(table_path, name, cdef, box, declared, layers) -> list:
    """[(span name, x1, x2, axis2, crossovers)] of a cell's mirror spans: 'whole'
    is the boundary about its centre line, and a span takes the crossovers
    of every pair on its axis besides its own."""
    spans = cdef.get("mirror") or []
    if not isinstance(spans, list):
        raise CannotRun(f"{table_path}: cells.{name}.mirror is not a list of spans")
    out = []
    for s in spans:
        if s == "whole":
            label, x1, x2, axis, own = "whole", box[0], box[2], "centre", []
        elif (isinstance(s, dict) and isinstance(s.get("range"), list) and len(s["range"]) == 2
              and all(_is_int(v) for v in s["range"]) and (s.get("axis") == "centre" or _is_int(s.get("axis")))):
            (x1, x2), axis, own = s["range"], s["axis"], s.get("crossover") or []
            label = f"{x1}..{x2}"
        else:
            raise CannotRun(f"{table_path}: cells.{name}.mirror: {s!r} is not 'whole' or a range and an axis")
        axis2 = pair_axis2(axis, box)
        if x1 + x2 != axis2:
            raise CannotRun(f"{table_path}: the mirror span {label} of {name} is not symmetric about its "
                            f"axis (x1 + x2 = {x1 + x2}, twice the axis {axis2})")
        crossovers = table_crossovers(table_path, name, f"span {label}", own, layers)
        for p in declared.values():
            if pair_axis2(p["axis"], box) == axis2:
                crossovers += p["crossover"]
        out.append((label, x1, x2, axis2, crossovers))
    return out


def run(table_path: Path, findings_path: Path, gds_path: Path, cell_name: str | None) -> dict:
    table = load_table(table_path, cell_name)
    cell = load_cell(gds_path, cell_name, table["dbu_um"])
    name = cell.name
    if name not in (table["cells"] or {}):
        raise CannotRun(f"{table_path}: cell {name} is not in the table")
    cdef = table["cells"][name] or {}
    declared = {}
    for p in cdef.get("pairs") or []:
        ok = (isinstance(p, dict) and isinstance(p.get("devices"), list) and p["devices"]
              and all(isinstance(d, str) for d in p["devices"])
              and (p.get("axis") == "centre" or _is_int(p.get("axis"))))
        if not ok:
            raise CannotRun(f"{table_path}: cells.{name}.pairs: {p!r} is not devices and an axis")
        p = {**p, "crossover": table_crossovers(table_path, name, "/".join(p["devices"]), p.get("crossover"),
                                                 table["layers"])}
        declared["/".join(p["devices"])] = p
    if not isinstance(cdef.get("groups") or {}, dict):
        raise CannotRun(f"{table_path}: cells.{name}.groups is not a map")
    windows = load_windows(findings_path, name)
    if windows is None:
        if declared:
            raise CannotRun(f"{findings_path}: no {RULE} windows for the declared pairs of {name}")
        windows = []
    listed = [w["pair"] for w in windows]
    if sorted(listed) != sorted(declared):
        raise CannotRun(f"{findings_path}: {RULE} windows of {', '.join(listed) or 'no pair'}, "
                        f"not of the table's {', '.join(declared) or 'no pair'}")

    flat = Flat(cell, table["layers"])
    layers = list(table["layers"])

    # whole cell, with the crossovers of the pairs on its centre line
    box = boundary(cell, flat)
    axis2 = box[0] + box[2]
    if axis2 % 2:
        raise CannotRun(f"{name}: the centre line of {box_text(box)} is off the dbu grid")
    centre = [x for p in declared.values() if pair_axis2(p["axis"], box) == axis2 for x in p["crossover"]]
    win = [rect(box)]
    out = {"cell": name, "gds": str(gds_path), "findings": str(findings_path),
           "whole_cell": {"window": box, "axis_x2": axis2,
                          "areas": {n: whole(xor_left(flat[n], win, axis2, swapped_image(flat, n, centre)),
                                             f"{name} whole cell {n}") for n in layers}},
           "spans": [], "pairs": [], "checks": []}

    def check(kind, pair, passed, detail):
        out["checks"].append({"check": f"{kind} {pair}", "passed": passed, "detail": detail})

    # SYM.b: each mirror span over the boundary's height and the cell's
    (left, y1), (right, y2) = cell.bounding_box()
    left, y1 = (min(b, whole(v, f"{name}: extent")) for b, v in ((box[0], left), (box[1], y1)))
    right, y2 = (max(b, whole(v, f"{name}: extent")) for b, v in ((box[2], right), (box[3], y2)))
    spans = mirror_spans(table_path, name, cdef, box, declared, table["layers"])
    for label, x1, x2, span2, crossovers in spans:
        for xo, swap in crossovers:
            check("span", label, xo[0] + xo[2] == span2,
                  f"span {label}: crossover {box_text(xo)} ({swap[0]} with {swap[1]}): x1 + x2 = "
                  f"{xo[0] + xo[2]}, axis_x2 {span2}")
        both = overlapping(crossovers)
        check("span", label, both is None, f"span {label}: crossovers " +
              (f"{box_text(both[0])} and {box_text(both[1])} overlap" if both else "apart"))
        window = [rect((x1, y1, x2, y2))]
        out["spans"].append({
            "span": label, "range": [x1, x2], "axis_x2": span2,
            "crossover": [{"box": x, "swap": list(swap)} for x, swap in crossovers],
            "areas": {n: whole(xor_left(flat[n], window, span2, swapped_image(flat, n, crossovers)),
                               f"{name} span {label} {n}") for n in layers}})
    if spans:
        covered = sorted((x1, x2) for _, x1, x2, _, _ in spans)
        bare, at = 0, left
        for x1, x2 in covered:
            bare += max(0, min(x1, right) - at)
            at = max(at, x2)
        bare += max(0, right - at)
        out["spans_uncovered"] = bare

    hbts = placements(cell, table["hbt_cell"], table["layers"]["TRANS"])
    resistors = bodies(flat)

    for w in windows:
        label, axis2 = w["pair"], w["axis_x2"]
        if axis2 % 2:
            raise CannotRun(f"{findings_path}: the axis of {label} is off the dbu grid")
        pair = declared[label]

        # axis
        want = pair_axis2(pair["axis"], box)
        if pair["axis"] == "centre" and not flat["prBoundary"]:
            check("axis", label, False, f"pair {label}: axis 'centre', but {name} has no prBoundary")
        else:
            check("axis", label, axis2 == want,
                  f"pair {label}: axis_x2 {axis2}, the table's {pair['axis']!r} is {want}")

        # crossovers of the table, each its own mirror image
        crossovers = pair["crossover"]
        written = [(x["box"], tuple(x["swap"])) for x in w.get("crossover", [])]
        if crossovers or written:
            check("crossover", label, written == crossovers,
                  f"pair {label}: the findings' crossovers {written}, the table's {crossovers}")
        for i, (box_x, swap) in enumerate(crossovers):
            check("crossover", label, box_x[0] + box_x[2] == axis2,
                  f"pair {label}: crossover {box_text(box_x)} ({swap[0]} with {swap[1]}): x1 + x2 = "
                  f"{box_x[0] + box_x[2]}, axis_x2 {axis2}")
            for other, _ in crossovers[:i]:
                apart = (box_x[2] <= other[0] or other[2] <= box_x[0]
                         or box_x[3] <= other[1] or other[3] <= box_x[1])
                check("crossover", label, apart,
                      f"pair {label}: crossover {box_text(box_x)} against {box_text(other)}: "
                      f"{'apart' if apart else 'they overlap'}")

        # mirror images
        for u in w["units"]:
            image = mirror_box(u["window_a"], axis2)
            check("mirror", label, image == u["window_b"],
                  f"pair {label} unit {u['a']}/{u['b']}: window_b {box_text(u['window_b'])}, "
                  f"the mirror image of window_a is {box_text(image)}")

        # names
        sides = [members(cdef, s) for s in pair["devices"]]
        a_side, b_side = sides[0], sides[-1]
        for u in w["units"]:
            for dev, allowed in ((u["a"], a_side), (u["b"], b_side)):
                check("names", label, dev.startswith("unnamed") or dev in allowed,
                      f"pair {label}: unit device {dev} {'is' if dev in allowed else 'is not'} "
                      f"of {' or '.join(sorted(allowed))}")
        for u in w["unpaired"]:
            dev = u["device"]
            ok = dev.startswith("unnamed") or dev in a_side | b_side
            check("names", label, ok,
                  f"pair {label}: unpaired device {dev} {'is' if ok else 'is not'} of the pair")
        for dev in w.get("missing", []):
            ok = dev in a_side | b_side
            check("names", label, ok, f"pair {label}: missing device {dev} {'is' if ok else 'is not'} of the pair")
        for said in w.get("wrong", []):
            dev = said.split(": ")[0]
            ok = dev in a_side | b_side
            check("names", label, ok, f"pair {label}: wrongly paired device {dev} {'is' if ok else 'is not'} "
                                      "of the pair")

        # a pair with none of its devices in the layout has no window to judge
        if not w["units"] and not w["unpaired"]:
            gone = ", ".join(w.get("missing", []) + [n.split(": ")[0] for n in w.get("wrong", [])]) or "none listed"
            check("window", label, False, f"pair {label}: not judged: the deck found none of its devices "
                                          f"in the layout (missing: {gone}), so it has no window")
            continue

        # devices
        boxes = []
        for u in w["units"]:
            for side in ("a", "b"):
                box_u = u[f"window_{side}"]
                boxes.append(box_u)
                check("device", label, *devices_in(box_u, hbts, resistors, f"pair {label} {u[side]} window"))
        for u in w["unpaired"]:
            boxes.append(u["window"])
            check("device", label, *devices_in(u["window"], hbts, resistors,
                                               f"pair {label} unpaired {u['device']} window"))

        # XOR
        units = [rect(b) for b in boxes]
        window = gdstk.boolean(units + mirrored(units, axis2) + [rect(x) for x, _ in crossovers], [], "or")
        out["pairs"].append({
            "pair": label, "axis_x2": axis2, "window": [round(v) for v in bbox_of(window)],
            "crossover": [{"box": x, "swap": list(swap)} for x, swap in crossovers],
            "areas": {n: whole(xor_left(flat[n], window, axis2, swapped_image(flat, n, crossovers)),
                               f"{name} pair {label} {n}") for n in layers},
        })
    out["exit"] = 0 if all(c["passed"] for c in out["checks"]) else 1
    return out


def command(rule, prog, run_fn, argv=None) -> int:
    """The command line of a recomputation: run_fn(table, findings, gds, cell)
    returns its JSON with the checks and the exit code."""
    ap = argparse.ArgumentParser(
        prog=prog,
        description=f"{rule} recomputed with gdstk. Failed checks and errors go to stderr, one line each.")
    ap.add_argument("--table", required=True, type=Path, help="the rule table (rules/gripe.yaml)")
    ap.add_argument("--findings", required=True, type=Path, help="the deck's CELL.findings.json")
    ap.add_argument("--cell", help="the cell (default: the GDS's only top cell)")
    ap.add_argument("--out", type=Path, help="write the JSON here (default: stdout)")
    ap.add_argument("gds", type=Path)
    args = ap.parse_args(argv)
    try:
        out = run_fn(args.table, args.findings, args.gds, args.cell)
    except CannotRun as e:
        print(f"crosscheck {rule}: cannot run: {e}", file=sys.stderr)
        return 2
    # a crash is a run that could not be made, never a failed check
    except Exception as e:
        print(f"crosscheck {rule}: cannot run: {type(e).__name__}: {e}", file=sys.stderr)
        return 2
    text = json.dumps(out, indent=1) + "\n"
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    else:
        sys.stdout.write(text)
    for c in out["checks"]:
        if not c["passed"]:
            print(f"crosscheck {rule} {out['cell']} {c['check']}: {c['detail']}", file=sys.stderr)
    return out["exit"]


def main(argv=None) -> int:
    return command(RULE, "crosscheck/symmetry.py", run, argv)


if __name__ == "__main__":
    sys.exit(main())
