"""The only reader of the rule table rules/gripe.yaml. Lengths are integers in
dbu on the kit's drawing grid, voltages integers in mV."""
from __future__ import annotations

import os
from pathlib import Path

import yaml

KIT_NAME = "ihp-sg13g2"
DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "gripe.yaml"


class TableError(Exception):
    """A table that cannot be used; str() is one line: 'FILE: KEY: cause'."""


# ---- leaf kinds -------------------------------------------------------------
# A schema is a dict of key -> kind (all keys required unless listed under
# OPTIONAL), a ("list", kind), a ("map", kind) for free keys, or a leaf name.

def _is_int(v):
    return isinstance(v, int) and not isinstance(v, bool)


def _leaf(kind, value, key, ctx):
    """Check one leaf; return the value. ctx has the grid and the layer names."""
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise ctx.err(key, f"expected a non-empty string, got {value!r}")
    elif kind == "int":
        if not _is_int(value):
            raise ctx.err(key, f"expected an integer, got {value!r}")
    elif kind == "count":
        if not _is_int(value) or value < 1:
            raise ctx.err(key, f"expected a whole count of at least 1, got {value!r}")
    elif kind in ("dbu", "dbu0"):
        if not _is_int(value):
            raise ctx.err(key, f"expected an integer length in dbu, got {value!r}")
        if value < 0 or (kind == "dbu" and value == 0):
            raise ctx.err(key, f"length {value} dbu must be {'positive' if kind == 'dbu' else 'non-negative'}")
        if ctx.grid and value % ctx.grid:
            raise ctx.err(key, f"{value} dbu is off the {ctx.grid} dbu drawing grid")
    elif kind == "mv":
        if not _is_int(value) or value < 0:
            raise ctx.err(key, f"expected a non-negative integer voltage in mV, got {value!r}")
    elif kind == "layerpair":
        if (not isinstance(value, list) or len(value) != 2
                or not all(_is_int(v) and v >= 0 for v in value)):
            raise ctx.err(key, f"expected [gds_layer, datatype], got {value!r}")
        value = tuple(value)
    elif kind == "layer":
        if value not in ctx.layers:
            raise ctx.err(key, f"unknown layer {value!r} (not in kit.layers)")
    elif kind == "edge":
        if value not in ("top", "bottom"):
            raise ctx.err(key, f"expected top or bottom, got {value!r}")
    elif kind == "direction":
        if value not in ("INPUT", "OUTPUT", "INOUT"):
            raise ctx.err(key, f"expected INPUT, OUTPUT or INOUT, got {value!r}")
    elif kind == "devtype":
        if value not in ("npn13G2", "rppd", "rsil"):
            raise ctx.err(key, f"unknown device type {value!r} (npn13G2, rppd, rsil)")
    elif kind == "axis":
        if value != "centre" and not _is_int(value):
            raise ctx.err(key, f"an axis is 'centre' or an x in dbu, got {value!r}")
        if _is_int(value) and ctx.grid and value % ctx.grid:
            raise ctx.err(key, f"{value} dbu is off the {ctx.grid} dbu drawing grid")
    elif kind == "level":
        if not isinstance(value, str) or not value.strip().startswith("vdd"):
            raise ctx.err(key, f"a level is relative to VCC ('vdd - 0.4'), got {value!r}")
    else:  # pragma: no cover - a schema error of ours
        raise AssertionError(kind)
    return value


class _Ctx:
    def __init__(self, path):
        self.path = path
        self.grid = None
        self.layers = {}

    def err(self, key, msg):
        return TableError(f"{self.path}: {key}: {msg}")


def _check(schema, value, key, ctx):
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise ctx.err(key, f"expected a mapping, got {type(value).__name__}")
        for k in value:
            if k not in schema:
                raise ctx.err(f"{key}.{k}" if key else k, "unknown key")
        out = {}
        opt = schema.get("__optional__", ())
        for k, sub in schema.items():
            if k == "__optional__":
                continue
            sk = f"{key}.{k}" if key else k
            if k not in value:
                if k in opt:
                    continue
                raise ctx.err(sk, "missing key")
            out[k] = _check(sub, value[k], sk, ctx)
        return out
    if isinstance(schema, tuple) and schema[0] == "list":
        if not isinstance(value, list):
            raise ctx.err(key, f"expected a list, got {type(value).__name__}")
        return [_check(schema[1], v, f"{key}[{i}]", ctx) for i, v in enumerate(value)]
    if isinstance(schema, tuple) and schema[0] == "map":
        if not isinstance(value, dict):
            raise ctx.err(key, f"expected a mapping, got {type(value).__name__}")
        return {k: _check(schema[1], v, f"{key}.{k}", ctx) for k, v in value.items()}
    return _leaf(schema, value, key, ctx)


KIT = {
    "name": "str", "dbu_um": None, "grid": "count", "hbt_gds": "str", "hbt_cell": "str",
    "layers": ("map", "layerpair"), "pin_purpose": "int", "label_purpose": "int",
}
TEMPLATE = {
    "site": {"name": "str", "width": "dbu"},
    "height": "dbu",
    "rails": ("map", {"layer": "layer", "width": "dbu", "edge": "edge"}),
    "ptap_strip": {"net": "str", "activ_bottom": "dbu", "activ_top": "dbu", "psd_top": "dbu",
                   "cont_bottom": "dbu", "cont_pitch": "dbu"},
    "bias_rail": {"net": "str", "layer": "layer", "pitch": "dbu", "offset": "dbu0",
                  "track": "int", "width": "dbu"},
    "hbt_ring_bottom": "dbu",
    "hbt_pitch": "dbu",
    "signal_tracks": {"first": "dbu", "pitch": "dbu"},
    "pin_grid": {"layer": "layer", "pitch": "dbu", "offset": "dbu0"},
    "side": {"activ_in": "dbu", "psd_in_min": "dbu", "extblock_in": "dbu", "metal_in": "dbu"},
}
DEVICE_NPN = {"type": "devtype", "nx": "count", "role": "str"}
DEVICE_RES = {"type": "devtype", "w": "dbu", "l": "dbu", "segments": "count", "role": "str"}
# A crossover is a box (x1, y1, x2, y2 in dbu, about the pair's axis) inside which
# the pair's mirror image also swaps the two wiring layers of `swap`.
CROSSOVER = {"box": ("list", "dbu0"), "swap": ("list", "layer")}
PAIR = {"devices": ("list", "str"), "axis": "axis", "__optional__": ("crossover",),
        "crossover": ("list", CROSSOVER)}
# A mirror span is an x range (x1, x2 in dbu) judged against its mirror image
# about its axis, with the crossovers of its own wiring; the string 'whole' is
# the cell's boundary about its centre line.
SPAN = {"range": ("list", "dbu0"), "axis": "axis", "__optional__": ("crossover",),
        "crossover": ("list", CROSSOVER)}
CELL = {
    "ports": ("list", "str"),
    "directions": ("map", "direction"),
    "devices": ("map", "str"),  # checked per type in load()
    "groups": ("map", ("list", "str")),
    "pairs": ("list", PAIR),
    "matched": ("list", ("list", "str")),
    "levels": ("map", "str"),
    "storage": ("list", "str"),
    "mirror": None,     # checked in load()
    "__optional__": ("groups", "storage", "mirror"),
}
LEVEL = {"high": "level", "low": "level", "__optional__": ("high", "low")}
BLOCK = {"name": "str", "verilog": "str", "levels": ("map", "str")}
LIMITS = {
    "SYM.a": "int", "SYM.b": "int", "MAT.a": "int", "NX.a": "int", "HBT.a": "int", "RAIL.a": "int", "PTAP.a": "dbu",
    "vce_max_mv": "mv", "vce_max_high_supply_mv": "mv", "vce_min_mv": "mv", "conducting_ua": "int", "vee_drop_mv": "mv",
}
RUNS = {"delay_grid": {"slew_ps": ("list", "count"), "load_ff": ("list", "count")},
        "bisection_steps": "count",
        "toggle": {"settle_cycles": "count", "judged_cycles": "count",
                   "search_ghz": ("list", "count"), "swing_ghz": "count"}}
# What each rule judges in a kit library; 'no subject' is always allowed.
SUBJECTS = {"SYM.a": ("whole cell",), "SYM.b": (), "MAT.a": ("resistors by type and W",), "NX.a": (),
            "HBT.a": ("every HBT",), "RAIL.a": ("rails",), "PTAP.a": ("every HBT",), "SPC.a": ()}
LIBRARY = {"gds": "str", "top": "str", "row_height": "dbu", "tie_net": "str",
           "rails": ("map", {"layer": "layer", "centre": "dbu0", "width": "dbu"}),
           "subjects": ("map", "str"), "__optional__": ("top",)}
TOP = {"kit": None, "drawing": ("map", "dbu"), "template": TEMPLATE, "levels": ("map", LEVEL),
       "block": BLOCK, "cells": None, "limits": LIMITS, "runs": RUNS, "libraries": ("map", LIBRARY)}


class Table:
    """The validated table. Attributes mirror its sections."""

    def __init__(self, path, data):
        self.path = Path(path)
        self.kit = data["kit"]
        self.drawing = data["drawing"]
        self.template = data["template"]
        self.cells = data["cells"]
        self.limits = data["limits"]
        self.runs = data["runs"]
        self.levels = data["levels"]
        self.block = data["block"]
        self.libraries = data["libraries"]

    def layer(self, name, purpose=None):
        """(gds_layer, datatype) of a kit layer; purpose overrides the datatype."""
        try:
            lay, dt = self.kit["layers"][name]
        except KeyError:
            raise TableError(f"{self.path}: kit.layers.{name}: unknown layer") from None
        return (lay, dt if purpose is None else purpose)

    def rule(self, rid):
        try:
            return self.drawing[rid]
        except KeyError:
            raise TableError(f"{self.path}: drawing.{rid}: missing key") from None

    def level_offset(self, level, side) -> float:
        """A level's high or low as volts from VCC ('vdd - 0.33' is -0.33)."""
        import re
        try:
            text = self.levels[level][side]
        except KeyError:
            raise TableError(f"{self.path}: levels.{level}.{side}: missing key") from None
        m = re.fullmatch(r"\s*vdd\s*(?:([+-])\s*(\d+(?:\.\d+)?))?\s*", text)
        if not m:
            raise TableError(f"{self.path}: levels.{level}.{side}: cannot read {text!r} as vdd +- volts")
        return 0.0 if not m.group(1) else float(m.group(1) + m.group(2))

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise TableError(f"{self.path}: cells.{name}: unknown cell") from None

    def hbt_gds(self):
        """The kit's primitive library that holds the fixed npn13G2 cell."""
        return self.kit_file("kit.hbt_gds", self.kit["hbt_gds"])

    def library(self, name):
        try:
            return self.libraries[name]
        except KeyError:
            raise TableError(f"{self.path}: libraries.{name}: unknown library") from None

    def kit_file(self, key, rel):
        """A file under $PDK_ROOT."""
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise TableError(f"{self.path}: {key}: PDK_ROOT is not set")
        p = Path(root) / rel
        if not p.is_file():
            raise TableError(f"{self.path}: {key}: missing kit file {p}")
        return p


def _crossovers(crossovers, key, ctx):
    for j, xo in enumerate(crossovers):
        xkey = f"{key}.crossover[{j}]"
        b = xo["box"]
        if len(b) != 4 or b[0] >= b[2] or b[1] >= b[3]:
            raise ctx.err(f"{xkey}.box", f"expected [x1, y1, x2, y2] with x1 < x2 and y1 < y2, got {b!r}")
        if len(xo["swap"]) != 2 or xo["swap"][0] == xo["swap"][1]:
            raise ctx.err(f"{xkey}.swap", f"expected two different layers, got {xo['swap']!r}")


def _spans(spans, key, ctx) -> list:
    """The mirror spans, each as {range: 'whole' or [x1, x2], axis, crossover}."""
    if not isinstance(spans, list) or not spans:
        raise ctx.err(key, "expected a list of spans ('whole' or {range, axis, crossover})")
    out = []
    for j, s in enumerate(spans):
        skey = f"{key}[{j}]"
        if s == "whole":
            out.append({"range": "whole", "axis": "centre", "crossover": []})
            continue
        if not isinstance(s, dict):
            raise ctx.err(skey, f"expected 'whole' or a mapping, got {s!r}")
        s = _check(SPAN, s, skey, ctx)
        r = s["range"]
        if len(r) != 2 or r[0] >= r[1]:
            raise ctx.err(f"{skey}.range", f"expected [x1, x2] with x1 < x2, got {r!r}")
        s.setdefault("crossover", [])
        _crossovers(s["crossover"], skey, ctx)
        out.append(s)
    return out


def load(path=DEFAULT_PATH) -> Table:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise TableError(f"{path}: (file): cannot read: {e.strerror}") from None
    try:
        raw = yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "(file)"
        raise TableError(f"{path}: {where}: garbled YAML: {getattr(e, 'problem', e)}") from None
    ctx = _Ctx(path)
    if not isinstance(raw, dict):
        raise ctx.err("(file)", "the table is not a mapping")
    for k in raw:
        if k not in TOP:
            raise ctx.err(k, "unknown key")
    for k in TOP:
        if k not in raw:
            raise ctx.err(k, "missing key")

    # kit first: it sets the grid and the layer names for the rest.
    kit = raw["kit"]
    if not isinstance(kit, dict):
        raise ctx.err("kit", "expected a mapping")
    for k in kit:
        if k not in KIT:
            raise ctx.err(f"kit.{k}", "unknown key")
    for k in KIT:
        if k not in kit:
            raise ctx.err(f"kit.{k}", "missing key")
    if kit["name"] != KIT_NAME:
        raise ctx.err("kit.name", f"this library is drawn for {KIT_NAME}, not {kit['name']!r}")
    if kit["dbu_um"] != 0.001:
        raise ctx.err("kit.dbu_um", f"expected 0.001 (1 dbu = 1 nm), got {kit['dbu_um']!r}")
    out_kit = {k: _check(v, kit[k], f"kit.{k}", ctx) for k, v in KIT.items() if v is not None}
    out_kit["dbu_um"] = 0.001
    ctx.grid = out_kit["grid"]
    ctx.layers = out_kit["layers"]

    data = {"kit": out_kit}
    for k in ("drawing", "template", "levels", "block", "limits", "runs", "libraries"):
        data[k] = _check(TOP[k], raw[k], k, ctx)
    for name, lib in data["libraries"].items():
        key = f"libraries.{name}.subjects"
        for rule in lib["subjects"]:
            if rule not in SUBJECTS:
                raise ctx.err(f"{key}.{rule}", "unknown key")
        for rule, allowed in SUBJECTS.items():
            subject = lib["subjects"].get(rule)
            if subject is None:
                raise ctx.err(f"{key}.{rule}", "missing key")
            if subject != "no subject" and subject not in allowed:
                raise ctx.err(f"{key}.{rule}", f"{subject!r} is not one of "
                              f"{', '.join(repr(a) for a in allowed + ('no subject',))}")

    cells = raw["cells"]
    if not isinstance(cells, dict) or not cells:
        raise ctx.err("cells", "expected a non-empty mapping of cells")
    data["cells"] = {}
    for name, c in cells.items():
        key = f"cells.{name}"
        devs = c.get("devices") if isinstance(c, dict) else None
        if not isinstance(c, dict):
            raise ctx.err(key, "expected a mapping")
        if "devices" not in c:
            raise ctx.err(f"{key}.devices", "missing key")
        cell = _check({k: v for k, v in CELL.items() if k != "mirror"},
                      {**{k: v for k, v in c.items() if k != "mirror"}, "devices": {}}, key, ctx)
        if not isinstance(devs, dict):
            raise ctx.err(f"{key}.devices", "expected a mapping of devices ({} for a filler)")
        cell["devices"] = {}
        for dn, d in devs.items():
            dkey = f"{key}.devices.{dn}"
            if not isinstance(d, dict) or "type" not in d:
                raise ctx.err(dkey, "a device needs a type")
            t = _leaf("devtype", d["type"], f"{dkey}.type", ctx)
            cell["devices"][dn] = _check(DEVICE_NPN if t == "npn13G2" else DEVICE_RES, d, dkey, ctx)
        groups = cell.setdefault("groups", {})
        for g, members in groups.items():
            if g in cell["devices"]:
                raise ctx.err(f"{key}.groups.{g}", "a group is named like a device")
            if len(members) < 2:
                raise ctx.err(f"{key}.groups.{g}", "a group has two devices or more")
            for dn in members:
                if dn not in cell["devices"]:
                    raise ctx.err(f"{key}.groups.{g}", f"undeclared device {dn}")
            if len({cell["devices"][dn]["type"] for dn in members}) != 1:
                raise ctx.err(f"{key}.groups.{g}", "a group's devices are of one type")
        for i, p in enumerate(cell["pairs"]):
            sides = p["devices"]
            if len(sides) not in (1, 2) or (len(sides) == 1 and sides[0] not in groups):
                raise ctx.err(f"{key}.pairs[{i}].devices", "a pair has two devices or groups, "
                              "or one group that is its own mirror")
            kinds = set()
            for dn in sides:
                if dn not in cell["devices"] and dn not in groups:
                    raise ctx.err(f"{key}.pairs[{i}].devices", f"undeclared device {dn}")
                kinds |= {cell["devices"][m]["type"] for m in groups.get(dn, [dn])}
            if len(kinds) != 1:
                raise ctx.err(f"{key}.pairs[{i}].devices", "a pair's devices are of one type")
            _crossovers(p.get("crossover", []), f"{key}.pairs[{i}]", ctx)
        if "mirror" in c:
            cell["mirror"] = _spans(c["mirror"], f"{key}.mirror", ctx)
        if "storage" in cell:
            st = cell["storage"]
            if len(st) != 2 or len(set(st)) != 2:
                raise ctx.err(f"{key}.storage", f"expected two different devices, got {st!r}")
            for dn in st:
                if cell["devices"].get(dn, {}).get("type") != "npn13G2":
                    raise ctx.err(f"{key}.storage", f"{dn} is not a declared npn13G2")
        for i, grp in enumerate(cell["matched"]):
            for dn in grp:
                if dn not in cell["devices"] or cell["devices"][dn]["type"] == "npn13G2":
                    raise ctx.err(f"{key}.matched[{i}]", f"{dn} is not a declared resistor")
        for what in ("directions", "levels"):
            for p in cell[what]:
                if p not in cell["ports"]:
                    raise ctx.err(f"{key}.{what}.{p}", "not a port of the cell")
        for p, lv in cell["levels"].items():
            if lv not in data["levels"]:
                raise ctx.err(f"{key}.levels.{p}", f"unknown level {lv!r}")
        data["cells"][name] = cell
    for p, lv in data["block"]["levels"].items():
        if lv not in data["levels"]:
            raise ctx.err(f"block.levels.{p}", f"unknown level {lv!r}")
    return Table(path, data)
