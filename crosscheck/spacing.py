from __future__ import annotations

import json
import sys
from pathlib import Path

from symmetry import (CannotRun, _is_box, box_text, command, hbt_references, load_cell, load_rule,
                      load_table, whole)

RULE = "SPC.a"


# FINDINGS
def load_storage(path: Path, cell: str):
    """The deck's storage record: devices, missing names and collector boxes
    (never a distance). None when the deck found no subject."""
    record = load_rule(path, cell, RULE).get("storage")
    if record is None:
        return None
    try:
        ok = (isinstance(record["devices"], list) and all(isinstance(d, str) for d in record["devices"])
              and isinstance(record["missing"], list) and all(isinstance(d, str) for d in record["missing"])
              and all(isinstance(c["device"], str) and _is_box(c["box"]) for c in record["collectors"]))
    except (TypeError, KeyError):
        ok = False
    if not ok:
        raise CannotRun(f"{path}: the {RULE} storage record is garbled: {json.dumps(record)[:120]}")
    return record


# LAYOUT
def collector_bars(cell, hbt_cell: str, metal, text):
    """Every placement of the kit's HBT cell at any depth: its origin, the
    count of its own C labels and its Metal1 polygons under them."""
    out = []
    for placed, where in hbt_references(cell, hbt_cell):
        labels = [lb.origin for lb in placed.get_labels(depth=None, layer=text[0], texttype=text[1])
                  if lb.text == "C"]
        bars = [p for p in placed.get_polygons(depth=None, layer=metal[0], datatype=metal[1])
                if any(p.contain(xy) for xy in labels)]
        out.append({"origin": where[0], "labels": len(labels), "bars": bars})
    return out


def bar_box(polygon, what):
    """The bar as [x1, y1, x2, y2] in whole dbu, or None when it is not a
    rectangle."""
    (l, b), (r, t) = polygon.bounding_box()
    box = [whole(v, what) for v in (l, b, r, t)]
    if abs(polygon.area() - (box[2] - box[0]) * (box[3] - box[1])) > 0.5:
        return None
    return box


# DISTANCES
def gap(a, b):
    return max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3])


def centres(a, b):
    return abs(a[0] + a[2] - b[0] - b[2]), abs(a[1] + a[3] - b[1] - b[3])


def um(dx: int, dy: int, scale: int = 1) -> float:
    return round((dx * dx + dy * dy) ** 0.5 / scale / 1000, 3)


# RUN
def run(table_path: Path, findings_path: Path, gds_path: Path, cell_name: str | None) -> dict:
    table = load_table(table_path, cell_name)
    for n in ("Metal1", "TEXT"):
        if n not in table["layers"]:
            raise CannotRun(f"{table_path}: the table has no layer {n}")
    cell = load_cell(gds_path, cell_name, table["dbu_um"])
    name = cell.name
    if name not in (table["cells"] or {}):
        raise CannotRun(f"{table_path}: cell {name} is not in the table")
    cdef = table["cells"][name] or {}
    storage = cdef.get("storage")
    if storage is not None and not (isinstance(storage, list) and len(storage) == 2
                                    and all(isinstance(d, str) for d in storage)):
        raise CannotRun(f"{table_path}: cells.{name}.storage: {storage!r} is not two devices")
    record = load_storage(findings_path, name)
    out = {"cell": name, "gds": str(gds_path), "findings": str(findings_path), "storage": None, "checks": []}
    if storage is None:
        if record is not None:
            raise CannotRun(f"{findings_path}: a {RULE} storage record, but the table declares no "
                            f"storage pair for {name}")
        out["exit"] = 0
        return out
    if record is None:
        raise CannotRun(f"{findings_path}: no {RULE} storage record for the storage pair of {name}")
    if record["devices"] != storage:
        raise CannotRun(f"{findings_path}: the storage pair {'/'.join(record['devices'])}, not the "
                        f"table's {'/'.join(storage)}")
    label = "/".join(storage)

    def check(kind, passed, detail):
        out["checks"].append({"check": f"{kind} {label}", "passed": passed, "detail": detail})

    # names
    for dev in record["missing"]:
        check("names", dev in storage, f"storage {label}: missing device {dev} "
                                       f"{'is' if dev in storage else 'is not'} of the pair")
    for c in record["collectors"]:
        check("names", c["device"] in storage, f"storage {label}: collector of {c['device']} "
                                               f"{'is' if c['device'] in storage else 'is not'} of the pair")

    # each box is the whole C bar of one placement of the kit cell
    placements = collector_bars(cell, table["hbt_cell"], table["layers"]["Metal1"], table["layers"]["TEXT"])
    matched = []
    for c in record["collectors"]:
        hits = []
        for i, p in enumerate(placements):
            if p["labels"] != 1 or len(p["bars"]) != 1:
                continue
            if bar_box(p["bars"][0], f"{name} collector bar") == c["box"]:
                hits.append(i)
        where = ", ".join("({:.0f}, {:.0f})".format(*placements[i]["origin"]) for i in hits)
        check("collector", len(hits) == 1,
              f"storage {label}: {c['device']} box {box_text(c['box'])} is the C bar of "
              f"{len(hits)} npn13G2 placements{' at ' + where if where else ''}")
        matched += hits[:1]
    if len(matched) == 2:
        check("collector", matched[0] != matched[1],
              f"storage {label}: the two boxes are the C bars of "
              f"{'two placements' if matched[0] != matched[1] else 'one placement'}")

    # a pair with a device missing has nothing to measure
    if record["missing"] or len(record["collectors"]) != 2:
        check("measured", False, f"storage {label}: not measured: the deck found "
                                 f"{len(record['collectors'])} of its devices in the layout "
                                 f"(missing: {', '.join(record['missing']) or 'none listed'})")
        out["exit"] = 1
        return out

    a, b = (c["box"] for c in record["collectors"])
    if len(matched) == 2:
        a, b = (bar_box(placements[i]["bars"][0], f"{name} collector bar") for i in matched)
    dx, dy = gap(a, b)
    cx2, cy2 = centres(a, b)
    out["storage"] = {
        "devices": storage,
        "collectors": [{"device": c["device"], "box": box} for c, box in zip(record["collectors"], (a, b))],
        "edge": {"dx": dx, "dy": dy, "um": um(dx, dy)},
        "centre": {"dx_x2": cx2, "dy_x2": cy2, "um": um(cx2, cy2, 2)},
    }
    out["exit"] = 0 if all(c["passed"] for c in out["checks"]) else 1
    return out


def main(argv=None) -> int:
    return command(RULE, "crosscheck/spacing.py", run, argv)


if __name__ == "__main__":
    sys.exit(main())
