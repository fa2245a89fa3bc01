"""MAT.a: the resistors of each matched group alike in W, L, segment count
and orientation.

A device is the chain of bodies LVS names for it, grown through any net that
joins exactly two body heads and nothing else, so a segment the schematic
lacks is counted too."""
from __future__ import annotations

from collections import Counter

from gripe.qa import Result, RuleRun
from gripe.qa import declared

RULE = "MAT.a"
EXAMINES = "resistor bodies"


def chain(cl, cdef, dev: str) -> list:
    bodies = declared.found(cl, cdef, dev)
    if not bodies:
        return bodies
    degree = Counter()
    for h in cl.hbts():
        degree.update(h.nets.values())
    for b in cl.bodies():
        degree.update(b.nets)
    ports = set(cl.table.cell(cl.cell)["ports"])
    grown = True
    while grown:
        grown = False
        ends = Counter(n for b in bodies for n in b.nets)
        for net, k in ends.items():
            if k != 1 or degree[net] != 2 or net in ports:
                continue
            nxt = [b for b in cl.bodies() if net in b.nets and all(b is not c for c in bodies)]
            if len(nxt) == 1:
                bodies.append(nxt[0])
                grown = True
                break
    return bodies


def spread(values) -> int:
    """The greatest less the least."""
    return max(values) - min(values)


def judge(cell, objects, devices: dict, limit) -> list:
    """devices: name -> list of (w, l, orientation) of its bodies."""
    bodies = [b for v in devices.values() for b in v]
    ws, ls = [b[0] for b in bodies], [b[1] for b in bodies]
    counts = {n: len(v) for n, v in devices.items()}
    orients = Counter(b[2] for b in bodies)
    out = []
    for what, vals in (("W", ws), ("L", ls)):
        d = spread(vals)
        out.append(Result(RULE, cell, objects, d, limit, "dbu", d <= limit,
                          detail=f"{what} {min(vals)}..{max(vals)}, difference {d}"))
    same = len(set(counts.values())) == 1
    out.append(Result(RULE, cell, objects, " ".join(str(counts[n]) for n in devices), "equal", "",
                      same, detail="segments " + " ".join(f"{n}={counts[n]}" for n in devices)))
    out.append(Result(RULE, cell, objects, len(orients), "equal", "", len(orients) == 1,
                      detail="orientation " + ", ".join(f"{o} x{k}" for o, k in sorted(orients.items()))))
    return out


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    rr.results += declared.loose_results(RULE, cl, cdef, "resistor")
    if not cdef["matched"] and not rr.results:
        rr.subject = "no matched group is declared"
        return rr
    for group in cdef["matched"]:
        chains = {dev: chain(cl, cdef, dev) for dev in group}
        objects = "group " + "/".join(group)
        rr.examined += sum(len(c) for c in chains.values())
        for gone in declared.missing_results(RULE, cl, cdef, objects, group):
            gone.markers = [b.body for c in chains.values() for b in c]
            rr.results.append(gone)
        if not any(chains.values()):
            continue
        results = judge(cl.cell, objects, {d: [(b.w, b.l, b.orientation) for b in c]
                                           for d, c in chains.items()}, limit)
        marks = [b.body for c in chains.values() for b in c]
        for r in results:
            if not r.passed:
                r.markers = marks
        rr.results += results
    return rr


def series(cl) -> list:
    """Every resistor device of a cell as a chain of bodies, joined through
    nets that meet exactly two body heads and carry no label, diffusion
    contact or gate."""
    bodies = cl.bodies(RULE)
    cl.extract(RULE)
    loaded = cl.loaded_nets(RULE)
    heads = Counter(n for b in bodies for n in b.nets)
    parent = list(range(len(bodies)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    by_net = {}
    for i, b in enumerate(bodies):
        for n in b.nets:
            by_net.setdefault(n, []).append(i)
    for net, ids in by_net.items():
        if heads[net] == 2 and len(ids) == 2 and net not in loaded:
            parent[root(ids[0])] = root(ids[1])
    chains = {}
    for i, b in enumerate(bodies):
        chains.setdefault(root(i), []).append(b)
    return sorted(chains.values(), key=lambda c: (c[0].body.left, c[0].body.bottom))


def run_library(cl, lib, limit) -> RuleRun:
    """Bodies grouped by type and W only, so that L, segment count and
    orientation can differ within a group and are reported."""
    rr = RuleRun(RULE, cl.cell, limit)
    bodies = cl.bodies(RULE)
    if not bodies:
        rr.subject = "the cell has no resistor"
        return rr
    device_of = {}
    for k, chain_ in enumerate(series(cl)):
        for b in chain_:
            device_of[b.index] = k
    groups = {}
    for b in bodies:
        groups.setdefault((b.kind, b.w), []).append(b)
    for (kind, w), members in sorted(groups.items()):
        rr.examined += len(members)
        per_device = Counter(device_of[b.index] for b in members)
        segments = Counter(per_device.values())
        ls = [b.l for b in members]
        orients = Counter(b.orientation for b in members)
        unmarked = sum(1 for b in members if not b.marked)
        objects = f"{kind} W {w}: {len(members)} bodies in {len(per_device)} devices"
        marks = [b.body for b in members]
        rr.results += [
            Result(RULE, cl.cell, objects, spread(ls), limit, "dbu", spread(ls) <= limit,
                   detail=f"L {min(ls)}..{max(ls)}, difference {spread(ls)}"),
            Result(RULE, cl.cell, objects, len(segments), "equal", "", len(segments) == 1,
                   detail="segments " + ", ".join(f"{n} x{k}" for n, k in sorted(segments.items()))),
            Result(RULE, cl.cell, objects, len(orients), "equal", "", len(orients) == 1,
                   detail="orientation " + ", ".join(f"{o} x{k}" for o, k in sorted(orients.items()))),
            # the kit's LVS deck derives a resistor from its PolyRes marker
            Result(RULE, cl.cell, objects, unmarked, 0, "", unmarked == 0,
                   detail=f"bodies without PolyRes {unmarked}"),
        ]
        for r in rr.results[-4:]:
            if not r.passed:
                r.markers = marks
    return rr
