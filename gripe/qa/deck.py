"""python -m gripe qa: runs the table's rules on drawn cells and writes, per
cell, the findings as JSON, a Markdown table and a KLayout marker database."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb_mod

from gripe.qa import QaError, RuleRun, declared, hbt_intact, matching, nx, symmetry
from gripe.qa.layout import CellLayout

MODULES = {"SYM.a": symmetry, "MAT.a": matching, "NX.a": nx, "HBT.a": hbt_intact}
RULES = {rule: m.run for rule, m in MODULES.items()}
NAMED = ("SYM.a", "MAT.a", "NX.a")     # rules that need LVS's names of the devices


def run_cell(table, gds, cell, rules=None) -> list:
    """Every rule asked for, on one cell; a rule that cannot run carries its error."""
    rules = rules or list(RULES)
    cdef = table.cell(cell)
    out = []
    naming, naming_error = None, None
    try:
        cl = CellLayout(table, gds, cell)
    except QaError as e:
        return [RuleRun(r, cell, table.limits.get(r), error=str(e)) for r in rules]
    for rule in rules:
        limit = table.limits.get(rule)
        rr = RuleRun(rule, cell, limit)
        try:
            if limit is None:
                raise QaError(f"the table has no limit {rule}")
            if rule in NAMED:
                if naming is None and naming_error is None:
                    try:
                        missing, mismatched = cl.name_devices(rule=rule)
                        naming = {"missing": missing, "mismatched": mismatched}
                        declared.check_names(cl, cdef, missing, mismatched)
                    except QaError as e:
                        naming_error = str(e)
                if naming_error:
                    raise QaError(naming_error)
            rr = RULES[rule](cl, cdef, limit)
            for r in rr.results:
                r.examined = f"{rr.examined} {MODULES[rule].EXAMINES}"
            if rule in NAMED:
                rr.extra["lvs"] = naming
        except QaError as e:
            rr.error = str(e)
        out.append(rr)
    return out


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
        lines += ["| objects | result | limit | |", "|---|---|---|---|"]
        rows = {}
        for r in rr.results:
            rows.setdefault(r.objects, []).append(r)
        for objects, rs in rows.items():
            if rr.rule == "SYM.a":
                worst = max(rs, key=lambda r: r.figure)
                text = (f"XOR 0 on all {len(rs)} layers" if not worst.figure else
                        f"largest XOR {worst.figure} dbu² ({worst.layer}) of {len(rs)} layers")
            else:
                text = "; ".join(r.detail or str(r.figure) for r in rs)
            ok = all(r.passed for r in rs)
            lines.append(f"| {objects} | {text} | {rs[0].limit} | {'pass' if ok else 'FINDING'} |")
        lvs = rr.extra.get("lvs")
        if lvs and (lvs["missing"] or lvs["mismatched"]):
            lines += ["", "The comparison with the schematic left unnamed: "
                      f"{', '.join(lvs['missing']) or 'none'}; paired with a mismatch: "
                      f"{', '.join(lvs['mismatched']) or 'none'}."]
    finds = [r for rr in runs for r in rr.results if not r.passed]
    lines += ["", "## Findings", ""]
    lines += [f"- `{r.line()}`" for r in finds] or ["None."]
    return "\n".join(lines) + "\n"


def to_lyrdb(path, gds, cell, runs, dbu):
    rdb = rdb_mod.ReportDatabase("gripe qa")
    rdb.original_file = str(gds)
    rdb.top_cell_name = cell
    rc = rdb.create_cell(cell)
    to_um = db.CplxTrans(dbu)
    for rr in runs:
        cat = rdb.create_category(rr.rule)
        if rr.error:
            item = rdb.create_item(rc.rdb_id(), cat.rdb_id())
            item.add_value(f"could not run: {rr.error}")
        for r in rr.results:
            if r.passed:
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
    to_lyrdb(d / f"{cell}.lyrdb", gds, cell, runs, 0.001)


def main(args, table) -> int:
    """One run over the GDS files given; returns the exit code."""
    rules = args.rule or None
    for r in rules or []:
        if r not in RULES:
            raise QaError(f"unknown rule {r} (one of {', '.join(RULES)})")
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
                    if not r.passed:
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
