"""NX.a: the emitters of the two devices of each declared HBT pair.

A device's emitters are summed over every npn13G2 wired as it is (the
parallel units LVS names, and any it cannot name), counting EmWind regions
inside each TRANS. A group that is its own mirror compares each unit with
its mirror partner."""
from __future__ import annotations

from gripe.qa import Result, RuleRun
from gripe.qa import declared

RULE = "NX.a"
EXAMINES = "npn13G2 units"


def compare(cell, objects, counts, limit, markers=()) -> Result:
    """Emitter counts of the two sides: the difference against the limit."""
    a, b = counts
    diff = abs(a - b)
    return Result(RULE, cell, objects, diff, limit, "", diff <= limit,
                  detail=f"emitters {a} / {b}, difference {diff}", markers=list(markers))


def run(cl, cdef, limit) -> RuleRun:
    rr = RuleRun(RULE, cl.cell, limit)
    devs = cdef["devices"]
    hbt_pairs = [p for p in cdef["pairs"]
                 if all(devs[m]["type"] == "npn13G2"
                        for s in p["devices"] for m in cdef.get("groups", {}).get(s, [s]))]
    rr.results += declared.loose_results(RULE, cl, cdef, "npn13G2")
    if not hbt_pairs and not rr.results:
        rr.subject = "no HBT pair is declared"
        return rr
    for pair in hbt_pairs:
        axis2 = cl.axis2(pair["axis"], RULE)
        sides, pairs, unpaired = declared.units(cl, cdef, pair, axis2)
        rr.results += declared.missing_results(RULE, cl, cdef, f"pair {declared.label(pair)}", pair["devices"])
        if len(sides) == 2:
            counts = [sum(h.emitters for h in s) for s in sides]
            rr.examined += len(sides[0]) + len(sides[1])
            rr.results.append(compare(cl.cell, f"pair {declared.label(pair)}", counts, limit,
                                      [h.trans for s in sides for h in s]))
            continue
        rr.examined += len(sides[0])
        # a group's members carry arbitrary names, so its units go by position
        for a, b in pairs:
            rr.results.append(compare(cl.cell, f"pair {declared.label(pair)} units at x {a.trans.center().x}"
                                      f"/{b.trans.center().x}", (a.emitters, b.emitters), limit,
                                      [a.trans, b.trans]))
        for u in unpaired:
            rr.results.append(compare(cl.cell, f"pair {declared.label(pair)} unit at x {u.trans.center().x} "
                                      "without a mirror partner", (u.emitters, 0), limit, [u.trans]))
    return rr
