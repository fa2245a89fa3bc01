"""python -m gripe qa: runs the table's rules on drawn cells and writes, per
cell, the findings as JSON, a Markdown table and a KLayout marker database."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb_mod

from gripe.qa import QaError, RuleRun, declared, hbt_intact, matching, nx, ptap, rails, spacing, spans, symmetry
from gripe.qa.layout import CellLayout

MODULES = {"SYM.a": symmetry, "SYM.b": spans, "MAT.a": matching, "NX.a": nx, "HBT.a": hbt_intact, "RAIL.a": rails,
           "PTAP.a": ptap, "SPC.a": spacing}
RULES = {rule: m.run for rule, m in MODULES.items()}
NAMED = ("SYM.a", "MAT.a", "NX.a", "SPC.a")     # rules that need LVS's names of the devices


def each_rule(table, gds, cell, rules, judge, layout=None) -> list:
    """Every rule asked for on one cell, judged by judge(cl, rule, limit); a
    rule that cannot run carries its error."""
    try:
        cl = CellLayout(table, gds, cell, layout=layout)
    except QaError as e:
        return [RuleRun(r, cell, table.limits.get(r), error=str(e)) for r in rules]
    out = []
    for rule in rules:
        limit = table.limits.get(rule)
        try:
            if limit is None and getattr(MODULES[rule], "JUDGED", True):
                raise QaError(f"the table has no limit {rule}")
            rr = judge(cl, rule, limit)
            for r in rr.results:
                r.examined = f"{rr.examined} {MODULES[rule].EXAMINES}"
        except QaError as e:
            rr = RuleRun(rule, cell, limit, error=str(e))
        out.append(rr)
    return out


def run_cell(table, gds, cell, rules=None) -> list:
    """Every rule asked for, on one of our cells."""
    cdef = table.cell(cell)
    naming = {}

    def judge(cl, rule, limit):
        if rule in NAMED:
            if not naming:
                try:
                    missing, mismatched = cl.name_devices(rule=rule)
                    naming["lvs"] = {"missing": missing, "mismatched": mismatched}
                    declared.check_names(cl, cdef, mismatched)
                except QaError as e:
                    naming["error"] = str(e)
            if "error" in naming:
                raise QaError(naming["error"])
        rr = RULES[rule](cl, cdef, limit)
        if rule in NAMED:
            rr.extra["lvs"] = naming["lvs"]
        return rr

    return each_rule(table, gds, cell, rules or list(RULES), judge)


def exit_code(runs) -> int:
    if any(r.status == "error" for r in runs):
        return 2
    return 1 if any(r.status == "fail" for r in runs) else 0


def summary(rr) -> str:
    if rr.status == "error":
        return f"{rr.rule} {rr.cell}: could not run: {rr.error}"
    if rr.status == "no subject":
        return f"{rr.rule} {rr.cell}: no subject ({rr.subject})"
    bad = sum(1 for r in rr.results if not r.passed)
    return (f"{rr.rule} {rr.cell}: {rr.status}, {bad} finding(s) in {len(rr.results)} result(s), "
            f"{rr.examined} {MODULES[rr.rule].EXAMINES} examined")


# ---- outputs
def to_json(gds, cell, runs) -> dict:
    rules = {}
    for rr in runs:
        rules[rr.rule] = {
            "status": rr.status, "limit": rr.limit, "examined": rr.examined,
            "error": rr.error, "subject": rr.subject,
            "results": [{"objects": r.objects, "layer": r.layer, "figure": r.figure, "unit": r.unit,
                         "limit": r.limit, "passed": r.passed, "line": r.line()} for r in rr.results],
            **rr.extra,
        }
    return {"cell": cell, "gds": str(gds), "dbu_um": 0.001, "exit": exit_code(runs), "rules": rules}


def to_markdown(cell, runs, generator) -> str:
    lines = [f"<!-- written by {generator}; do not edit -->", f"# QA findings: {cell}", "",
             "| rule | status | examined | findings |", "|---|---|---|---|"]
    for rr in runs:
        bad = sum(1 for r in rr.results if not r.passed)
        note = rr.error or rr.subject or ""
        lines.append(f"| {rr.rule} | {rr.status}{': ' + note if note else ''} | "
                     f"{rr.examined} {MODULES[rr.rule].EXAMINES} | {bad} |")
    for rr in runs:
        if not rr.results:
            continue
        lines += ["", f"## {rr.rule}", ""]
        if rr.rule == "SYM.a":
            lines += ["Every layer of the table is judged on its drawing purpose; the kit cell's "
                      "Metal1 pin shape (8/2) is not symmetric about the device and is not judged.", ""]
            for w in rr.extra.get("windows", []):
                for xo in w["crossover"]:
                    lines += [f"Pair {w['pair']} has a crossover {xo['box']} (dbu), inside which "
                              f"{xo['swap'][0]} is judged against the mirror image of {xo['swap'][1]} "
                              "and the reverse.", ""]
        if rr.rule == "SYM.b":
            for sp in rr.extra.get("spans", []):
                swaps = "".join(f"; inside {xo['box']} {xo['swap'][0]} is judged against the mirror image of "
                                f"{xo['swap'][1]} and the reverse" for xo in sp["crossover"])
                lines += [f"Span {sp['span']}: x {sp['range'][0]}..{sp['range'][1]} about x = "
                          f"{spacing.half(sp['axis_x2'])} (dbu){swaps}.", ""]
        if rr.rule == "SPC.a" and rr.extra.get("storage"):
            boxes = ", ".join(f"{c['device']} {c['box']}" for c in rr.extra["storage"]["collectors"])
            lines += ["Reported for information, not judged: the storage pair's collector bars "
                      f"(Metal1 of the kit's npn13G2, dbu) are {boxes or 'not found'}.", ""]
        lines += ["| objects | result | limit | |", "|---|---|---|---|"]
        rows = {}
        for r in rr.results:
            rows.setdefault(r.objects, []).append(r)
        for objects, rs in rows.items():
            if rr.rule in ("SYM.a", "SYM.b"):
                xor = [r for r in rs if r.layer]
                worst = max(xor, key=lambda r: r.figure) if xor else None
                text = "; ".join(r.detail for r in rs if not r.layer)
                if worst is not None:
                    text = "; ".join(t for t in (text, f"XOR 0 on all {len(xor)} layers" if not worst.figure
                                                 else f"largest XOR {worst.figure} dbu² ({worst.layer}) of "
                                                 f"{len(xor)} layers") if t)
                elif not text:
                    text = "no result"
            else:
                text = "; ".join(r.detail or str(r.figure) for r in rs)
            ok = all(r.passed for r in rs)
            verdict = "FINDING" if not ok else "reported" if rr.status == "reported" else "pass"
            lines.append(f"| {objects} | {text} | {rs[0].limit} | {verdict} |")
        lvs = rr.extra.get("lvs")
        if lvs and (lvs["missing"] or lvs["mismatched"]):
            lines += ["", "The comparison with the schematic left unnamed: "
                      f"{', '.join(lvs['missing']) or 'none'}; paired with a mismatch: "
                      f"{', '.join(lvs['mismatched']) or 'none'}."]
    for rr in runs:
        whole = rr.extra.get("whole_cell")
        if rr.rule == "SYM.a" and whole:
            odd = {n: a for n, a in whole["areas"].items() if a}
            text = ("XOR 0 on every layer" if not odd else
                    "XOR " + ", ".join(f"{a} dbu² on {n}" for n, a in odd.items()))
            swapped = (", with the crossovers of the pairs on the centre line swapped"
                       if whole.get("crossover") else "")
            lines += ["", "## The whole cell against its reflection", "",
                      f"For information, not judged{swapped}: {text}."]
    finds = [r for rr in runs for r in rr.results if not r.passed]
    lines += ["", "## Findings", ""]
    lines += [f"- `{r.line()}`" for r in finds] or ["None."]
    return "\n".join(lines) + "\n"


def to_lyrdb(path, gds, top, runs_by_cell: dict, dbu):
    """One marker database: a category a rule, an item a finding, under the
    cell it was found in."""
    rdb = rdb_mod.ReportDatabase("gripe qa")
    rdb.original_file = str(gds)
    rdb.top_cell_name = top
    to_um = db.CplxTrans(dbu)
    cats = {}
    for cell, runs in runs_by_cell.items():
        rc = rdb.create_cell(cell)
        for rr in runs:
            if rr.rule not in cats:
                cats[rr.rule] = rdb.create_category(rr.rule)
            cat = cats[rr.rule]
            if rr.error:
                item = rdb.create_item(rc.rdb_id(), cat.rdb_id())
                item.add_value(f"could not run: {rr.error}")
            for r in rr.results:
                if r.passed and rr.status != "reported":
                    continue
                item = rdb.create_item(rc.rdb_id(), cat.rdb_id())
                item.add_value(r.line())
                for m in r.markers:
                    item.add_value(m.to_dtype(dbu) if isinstance(m, db.Box) else to_um * m)
    rdb.save(str(path))


def write(run_dir, gds, cell, runs, generator):
    d = Path(run_dir)
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{cell}.findings.json").write_text(json.dumps(to_json(gds, cell, runs), indent=1) + "\n")
    (d / f"{cell}.findings.md").write_text(to_markdown(cell, runs, generator))
    to_lyrdb(d / f"{cell}.lyrdb", gds, cell, {cell: runs}, 0.001)


def main(args, table) -> int:
    """One run over the GDS files given, or over a kit library; returns the
    exit code."""
    rules = args.rule or None
    for r in rules or []:
        if r not in RULES:
            raise QaError(f"unknown rule {r} (one of {', '.join(RULES)})")
    if args.library:
        if args.gds or args.cell:
            raise QaError("--library takes no GDS and no --cell")
        return library_main(args.library, table, args.run_dir, rules)
    if not args.gds:
        raise QaError("no GDS given (or --library NAME)")
    everything = []
    for gds in args.gds:
        cells = [args.cell] if args.cell else _tops(gds)
        for cell in cells:
            if cell not in table.cells:
                raise QaError(f"{gds}: cell {cell} is not in the table")
            runs = run_cell(table, gds, cell, rules)
            write(args.run_dir, gds, cell, runs, "python -m gripe qa")
            for rr in runs:
                for r in rr.results:
                    if not r.passed or rr.status == "reported":
                        print(r.line())
                print(summary(rr))
            everything += runs
    code = exit_code(everything)
    print(f"gripe qa: exit {code}")
    return code


def _tops(gds):
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise QaError(f"{gds}: cannot read the GDS: {str(e).splitlines()[0]}") from None
    return [c.name for c in ly.top_cells()]


# ---- kit libraries, report mode
LIBRARY_RUNS = {
    "SYM.a": symmetry.run_library,
    "MAT.a": matching.run_library,
    "RAIL.a": rails.run_library,
    "PTAP.a": lambda cl, lib, limit: ptap.run(cl, None, limit, lib["tie_net"]),
    "HBT.a": lambda cl, lib, limit: hbt_intact.run(cl, None, limit),
}


def library_cells(ly, lib, gds) -> list:
    """The library's cells: the top cells, or the children of its `top`."""
    if "top" not in lib:
        return sorted(c.name for c in ly.top_cells())
    top = ly.cell(lib["top"])
    if top is None:
        raise QaError(f"{gds}: no cell {lib['top']}")
    return sorted(ly.cell(ci).name for ci in top.each_child_cell())


def run_library_cell(table, lib, gds, ly, cell, rules) -> list:
    def judge(cl, rule, limit):
        if lib["subjects"][rule] == "no subject":
            return RuleRun(rule, cell, limit, subject="the library entry gives it no subject")
        return LIBRARY_RUNS[rule](cl, lib, limit)

    return each_rule(table, gds, cell, rules, judge, layout=ly)


def library_markdown(name, lib, cells, runs_by_cell, generator) -> str:
    rules = list(next(iter(runs_by_cell.values()))) if runs_by_cell else []
    rails_text = "; ".join(f"{n} on {r['layer']}, centre {r['centre']}, width {r['width']} dbu"
                           for n, r in lib["rails"].items())
    lines = [f"<!-- written by {generator}; do not edit -->", f"# QA findings: {name}", "",
             f"The decks in report mode on the kit's {name} ({lib['gds']} under the kit root), "
             f"{len(cells)} cells. A finding here fails nothing; a rule that could not run fails the run.",
             "", "| rule | subject in this library |", "|---|---|"]
    for rule, subject in lib["subjects"].items():
        extra = f": {rails_text}; row height {lib['row_height']} dbu" if rule == "RAIL.a" else ""
        extra = f" (ties on {lib['tie_net']})" if rule == "PTAP.a" else extra
        lines.append(f"| {rule} | {subject}{extra} |")
    lines += ["", "## Summary", "", "| cell | " + " | ".join(rules) + " |",
              "|---|" + "---|" * len(rules)]
    for cell in cells:
        row = []
        for rule in rules:
            rr = runs_by_cell[cell][rule]
            bad = sum(1 for r in rr.results if not r.passed)
            row.append({"pass": "pass", "reported": "reported", "no subject": "no subject",
                        "error": "ERROR"}.get(rr.status, f"{bad} finding{'s' if bad != 1 else ''}"))
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    reasons = {}
    for cell in cells:
        for rule in rules:
            rr = runs_by_cell[cell][rule]
            if rr.status == "no subject":
                reasons[(rule, rr.subject)] = reasons.get((rule, rr.subject), 0) + 1
    if reasons:
        lines += ["", "No subject: " + "; ".join(f"{rule} in {n} cells ({why})"
                                                 for (rule, why), n in reasons.items()) + "."]
    lines += ["", "## Findings", ""]
    for cell in cells:
        found = [r.line() for rr in runs_by_cell[cell].values() for r in rr.results if not r.passed]
        errors = [f"{rr.rule} {cell}: could not run: {rr.error}" for rr in runs_by_cell[cell].values()
                  if rr.error]
        if found or errors:
            lines += [f"### {cell}", ""] + [f"- `{l}`" for l in errors + found] + [""]
    if lines[-1] == "## Findings" or lines[-2] == "## Findings":
        lines += ["None."]
    return "\n".join(lines).rstrip("\n") + "\n"


def library_main(name, table, run_dir, rules=None) -> int:
    lib = table.library(name)
    gds = table.kit_file(f"libraries.{name}.gds", lib["gds"])
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise QaError(f"{gds}: cannot read the GDS: {str(e).splitlines()[0]}") from None
    rules = rules or list(RULES)
    cells = library_cells(ly, lib, gds)
    runs_by_cell = {}
    everything = []
    for cell in cells:
        runs = run_library_cell(table, lib, gds, ly, cell, rules)
        runs_by_cell[cell] = {rr.rule: rr for rr in runs}
        everything += runs
        print(f"{cell}: " + ", ".join(f"{rr.rule} {rr.status}" for rr in runs))
        for rr in runs:
            if rr.error:
                print(summary(rr))
    d = Path(run_dir)
    d.mkdir(parents=True, exist_ok=True)
    generator = f"python -m gripe qa --library {name}"
    (d / f"{name}.md").write_text(library_markdown(name, lib, cells, runs_by_cell, generator))
    (d / f"{name}.findings.json").write_text(json.dumps(
        {"library": name, "gds": lib["gds"], "dbu_um": 0.001,
         "cells": {c: to_json(gds, c, list(runs_by_cell[c].values())) for c in cells}}, indent=1) + "\n")
    top = lib.get("top") or (cells[0] if len(cells) == 1 else name)
    to_lyrdb(d / f"{name}.lyrdb", gds, top, {c: list(runs_by_cell[c].values()) for c in cells}, 0.001)
    code = 2 if any(rr.status == "error" for rr in everything) else 0
    print(f"gripe qa --library {name}: {len(cells)} cells, exit {code}")
    return code
