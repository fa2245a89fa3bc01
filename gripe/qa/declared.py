"""The table's declared devices, groups and pairs, found in a named layout."""
from __future__ import annotations

import klayout.db as db

from gripe.qa import QaError, Result


def body_names(dev: str, d: dict) -> list:
    """The schematic's names of a table device: itself, or its series bodies."""
    n = d.get("segments", 1)
    return [dev] if d["type"] == "npn13G2" or n == 1 else [f"{dev}_{i + 1}" for i in range(n)]


def check_names(cl, cdef, mismatched):
    """Stops the named rules where LVS's names cannot be used: a table device
    that the schematic lacks, or a comparison that named none of the
    layout's devices. A declared body that the comparison paired with a
    layout device of another type, or of a size the table contradicts (a
    miswired layout lets it name devices it cannot tell), is unnamed and
    kept in cl.wrong; like a declared device that the layout lacks, each
    rule reports it on its pair or group (absent(), wrong()). Only the names
    paired with a mismatch are held to the table: a matched body of another
    size is MAT.a's to judge."""
    schematic = cl.sch_names
    for dev, d in cdef["devices"].items():
        for n in body_names(dev, d):
            if n.upper() not in schematic:
                raise QaError(f"{cl.cell}: the table declares {n}, which the schematic does not have")
    names = _by_name(cl)
    drawn = len(cl.hbts()) + len(cl.bodies())
    if drawn and not names:
        raise QaError(f"{cl.cell}: the comparison with the schematic named none of the layout's "
                      f"{drawn} devices")
    owner = {n.upper(): (dev, n) for dev, d in cdef["devices"].items() for n in body_names(dev, d)}
    cl.wrong = {}
    for key in (m.upper() for m in mismatched):
        got = names.get(key)
        if key not in owner or got is None:
            continue
        dev, n = owner[key]
        d = cdef["devices"][dev]
        where = f"at ({got.footprint.center().x}, {got.footprint.center().y})"
        if got.kind != d["type"]:
            said = f"an {got.kind} {where}, not an {d['type']}"
        elif got.kind != "npn13G2" and (got.w, got.l) != (d["w"], d["l"]):
            said = f"a {got.w} x {got.l} body {where}, not {d['w']} x {d['l']}"
        else:
            continue
        cl.wrong[key] = f"{n}: {said}"
        got.name = ""


def _by_name(cl):
    out = {}
    for dev in list(cl.hbts()) + list(cl.bodies()):
        if dev.name:
            out[dev.name.upper()] = dev
    return out


def found(cl, cdef, dev: str) -> list:
    """The layout devices of one table device (an HBT or all of a resistor's
    bodies); [] when LVS found none of them."""
    names = _by_name(cl)
    return [names[n.upper()] for n in body_names(dev, cdef["devices"][dev]) if n.upper() in names]


def side(cl, cdef, name: str) -> list:
    """The layout devices of one side of a pair: a device or a group, with
    every unnamed layout device wired in parallel to one of them (a unit the
    schematic does not have). [] when the layout has none of them."""
    members = cdef.get("groups", {}).get(name, [name])
    out = []
    for dev in members:
        out += found(cl, cdef, dev)
    if not out:
        return out
    pool = cl.hbts() if out[0].kind == "npn13G2" else cl.bodies()
    keys = {_wiring(d) for d in out}
    out += [d for d in pool if not d.name and d.kind == out[0].kind and _wiring(d) in keys]
    return out


def absent(cl, cdef, devices) -> list:
    """The schematic's names, among those of the table devices or groups
    given, that LVS found no layout device for: an HBT, or one body of a
    resistor. Of parallel members that are wired alike, the comparer
    chooses which names it leaves. A name paired with a wrong body is not
    absent (wrong())."""
    names = _by_name(cl)
    out = []
    for name in devices:
        for dev in cdef.get("groups", {}).get(name, [name]):
            out += [n for n in body_names(dev, cdef["devices"][dev])
                    if n.upper() not in names and n.upper() not in cl.wrong]
    return out


def wrong(cl, cdef, devices) -> list:
    """'NAME: what it was paired with' of the schematic's names, among those
    of the table devices or groups given, that the comparison paired with a
    layout device the table contradicts."""
    out = []
    for name in devices:
        for dev in cdef.get("groups", {}).get(name, [name]):
            out += [cl.wrong[n.upper()] for n in body_names(dev, cdef["devices"][dev])
                    if n.upper() in cl.wrong]
    return out


def missing_results(rule, cl, cdef, objects, devices) -> list:
    """Findings of the declared devices (or resistor bodies) that the layout
    lacks, and of those paired with a wrong body, each figure a count
    against a limit of 0; [] when there is none."""
    first = cdef.get("groups", {}).get(devices[0], [devices[0]])[0]
    hbt = cdef["devices"][first]["type"] == "npn13G2"     # a pair or group is of one type
    out = []
    for names, what, joint in ((absent(cl, cdef, devices), "missing", ", "),
                               (wrong(cl, cdef, devices), "paired with a wrong body", "; ")):
        if not names:
            continue
        noun = ("device" if hbt else "resistor body") if len(names) == 1 else \
            ("devices" if hbt else "resistor bodies")
        out.append(Result(rule, cl.cell, objects, len(names), 0, "", False,
                          detail=f"{len(names)} declared {noun} {what} ({joint.join(names)})"))
    return out


def loose(cdef, kind: str) -> list:
    """The table devices of a type ('npn13G2', or any resistor) that are in
    no declared pair and no matched group. No rule judges them, so NX.a (for
    an HBT) and MAT.a (for a resistor) report them when the layout lacks
    them."""
    groups = cdef.get("groups", {})
    covered = {m for p in cdef["pairs"] for s in p["devices"] for m in groups.get(s, [s])}
    covered |= {d for g in cdef.get("matched", []) for d in g}
    hbt = kind == "npn13G2"
    return [dev for dev, d in cdef["devices"].items()
            if dev not in covered and (d["type"] == "npn13G2") == hbt]


def loose_results(rule, cl, cdef, kind: str) -> list:
    """Findings of the loose devices of a type that the layout lacks or
    that were paired with a wrong body."""
    out = []
    for dev in loose(cdef, kind):
        out += missing_results(rule, cl, cdef, f"device {dev} (in no pair or group)", [dev])
    return out


def _wiring(dev):
    if dev.kind == "npn13G2":
        return tuple(dev.nets[t] for t in ("C", "B", "E"))
    return tuple(sorted(dev.nets))


def label(pair: dict) -> str:
    return "/".join(pair["devices"])


def mirror(axis2: int) -> db.Trans:
    """x -> axis2 - x."""
    return db.Trans(db.Trans.M90, axis2, 0)


def mirror_partners(left: list, right: list, axis2: int):
    """Units paired by mirror position: each device of `left` with the
    device of `right` whose footprint centre is nearest its mirror image,
    nearest first. Returns (pairs, unpaired)."""
    tr = mirror(axis2)
    cand = []
    for i, a in enumerate(left):
        ma = a.footprint.transformed(tr).center()
        for j, b in enumerate(right):
            c = b.footprint.center()
            cand.append((abs(ma.x - c.x) + abs(ma.y - c.y), i, j))
    cand.sort()
    used_l, used_r, pairs = set(), set(), []
    for _, i, j in cand:
        if i in used_l or j in used_r:
            continue
        used_l.add(i)
        used_r.add(j)
        pairs.append((left[i], right[j]))
    unpaired = [d for i, d in enumerate(left) if i not in used_l]
    unpaired += [d for j, d in enumerate(right) if j not in used_r]
    return pairs, unpaired


def units(cl, cdef, pair: dict, axis2: int):
    """(sides, unit pairs, unpaired units) of a declared pair. A group that
    is its own mirror pairs its units left of the axis with those right."""
    sides = [side(cl, cdef, s) for s in pair["devices"]]
    if len(sides) == 2:
        pairs, unpaired = mirror_partners(sides[0], sides[1], axis2)
    else:
        devs = sides[0]
        x2 = {id(d): d.footprint.left + d.footprint.right for d in devs}
        left = [d for d in devs if x2[id(d)] < axis2]
        right = [d for d in devs if x2[id(d)] > axis2]
        pairs, unpaired = mirror_partners(left, right, axis2)
        unpaired += [d for d in devs if x2[id(d)] == axis2]
    return sides, pairs, unpaired


def box_list(b: db.Box) -> list:
    return [b.left, b.bottom, b.right, b.top]
