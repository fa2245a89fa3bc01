"""python -m gripe report: the per-cell figure table of a sign-off run."""
from __future__ import annotations

import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gripe.views import liberty


class ReportError(ValueError):
    """An input of the report is missing or cannot be read; str() names the file."""


SPEC = "signoff/gripe.toml"
SLICE = "Routed slice chain"
OWNERS = {"bias": "gripe_bias_1", "efbuf": "gripe_efbuf_1", "chef": "gripe_chef_1",
          "dlatch": "gripe_dlatch_1", "slice": SLICE}
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_dlhq_1", "sg13g2_dfrbp_1")
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# SPECIFICATION

def read_spec(root: Path, path=SPEC):
    """The [[spec]] rows, [[corner]] entries and [library] of the configuration
    and the files it includes, which are read first as signoff does."""
    whole = {"spec": [], "corner": [], "library": {}}

    def load(name, parents):
        if name in parents:
            raise ReportError(f"{name}: it includes itself")
        try:
            data = tomllib.loads((root / name).read_text())
        except OSError as e:
            raise ReportError(f"{name}: cannot read: {e.strerror}") from None
        except tomllib.TOMLDecodeError as e:
            raise ReportError(f"{name}: {e}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            load(other, parents + (name,))
        for key, value in data.get("library", {}).items():
            whole["library"].setdefault(key, value)
        for entry in data.get("spec", []):
            whole["spec"].append(dict(entry, source=name))
        for entry in data.get("corner", []):
            named = [c for c in whole["corner"] if c["name"] == entry.get("name")]
            if named:
                named[0].setdefault("lib", entry.get("lib", []))
            else:
                whole["corner"].append(dict(entry))

    load(path, ())
    seen = set()
    for row in whole["spec"]:
        name = row.get("name")
        if not isinstance(name, str):
            raise ReportError(f"{row['source']}: a [[spec]] row has no name")
        if name in seen:
            raise ReportError(f"{row['source']}: spec row {name} is given twice")
        seen.add(name)
        for bar in ("min", "max"):
            if bar in row and not is_number(row[bar]):
                raise ReportError(f"{row['source']}: spec row {name}: {bar} is not a number")
    if not whole["library"].get("cells"):
        raise ReportError(f"{path}: the specification has no [library] cells")
    for corner in whole["corner"]:
        libs = corner.get("lib", [])
        corner["lib"] = [libs] if isinstance(libs, str) else list(libs)
    return whole


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def owner(row, cells):
    stem = row["name"].split("_")[0]
    if "_" not in row["name"] or stem not in OWNERS:
        raise ReportError(f"{row['source']}: spec row {row['name']}: the prefix {stem}_ "
                          f"belongs to no cell of the report")
    if OWNERS[stem] != SLICE and OWNERS[stem] not in cells:
        raise ReportError(f"{row['source']}: spec row {row['name']}: its cell {OWNERS[stem]} "
                          f"is not in the [library] cells")
    return OWNERS[stem]


def margin(row, value):
    bars = [value - row["min"]] if "min" in row else []
    bars += [row["max"] - value] if "max" in row else []
    return min(bars, default=0.0)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"at least {row['min']:g}{unit}"] if "min" in row else []
    parts += [f"at most {row['max']:g}{unit}"] if "max" in row else []
    return ", ".join(parts) or "no limit"


# RUN

@dataclass
class Value:
    number: float
    where: str
    netlist: str


def read_run(run: Path):
    path = run / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as e:
        raise ReportError(f"{path}: cannot read: {e.strerror}") from None
    except ValueError as e:
        raise ReportError(f"{path}: not JSON: {e}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a sign-off report")
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise ReportError(f"{path}: no {key}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise ReportError(f"{path}: figures and checks must be tables")
    return report, path


def read_values(path: Path, rows, corners):
    """{row name: [Value]} in the order of the file."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ReportError(f"{path}: cannot read: {e.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{path}: line 1: the header is not row,where,value,unit,netlist")
    out = {}
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise ReportError(f"{path}: line {n}: {len(fields)} fields, not 5")
        name, where, number, unit, netlist = fields
        if name not in rows:
            raise ReportError(f"{path}: line {n}: {name} is no row of the specification")
        if not where or where.split()[0] not in corners:
            raise ReportError(f"{path}: line {n}: {where!r} is at no corner of the specification")
        try:
            value = float(number)
        except ValueError:
            raise ReportError(f"{path}: line {n}: {number!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {n}: {number!r} is not a number")
        if unit != rows[name].get("unit", ""):
            raise ReportError(f"{path}: line {n}: {name} is in {unit!r}, the specification "
                              f"gives {rows[name].get('unit', '')!r}")
        out.setdefault(name, []).append(Value(value, where, netlist))
    return out


def not_measured_reason(report, name):
    for item in report["checks"].get("spec", {}).get("items", []):
        if item.get("name") == name and item.get("text"):
            return item["text"]
    for note in report["checks"].get("spec", {}).get("notes", []):
        head = f"stretch row {name}, not measured: "
        if note.startswith(head):
            return note[len(head):]
    return "no value in values.csv"


@dataclass
class RowFigures:
    row: dict
    cell: str
    worst: dict                     # corner -> Value, the least margin at that corner
    margin: float | None
    status: str
    reason: str = ""


def judge(row, cell, values, corners, report, report_path, values_path):
    name = row["name"]
    expected = row.get("corners") or corners
    worst = {}
    for corner in corners:
        here = [v for v in values if v.where.split()[0] == corner]
        if here:
            worst[corner] = min(here, key=lambda v: margin(row, v.number))

    # figures of report.json come from the same values
    figure = report["figures"].get(f"spec.{name}", report["figures"].get(f"spec.{name}.schematic"))
    if values:
        first = min(values, key=lambda v: margin(row, v.number)).number
        if not is_number(figure) or not math.isclose(figure, first, rel_tol=1e-9, abs_tol=1e-15):
            raise ReportError(f"{report_path}: spec.{name} is {figure}, but the worst of "
                              f"{values_path} is {first:g}: not from the same run")
    elif figure is not None:
        raise ReportError(f"{report_path}: spec.{name} is {figure}, but {values_path} "
                          f"has no value of {name}")

    stretch = " (stretch)" if row.get("stretch") else ""
    limited = "min" in row or "max" in row
    least = min((margin(row, v.number) for v in worst.values()), default=None) if limited else None
    lacking = [c for c in expected if c not in worst]
    if not values:
        return RowFigures(row, cell, worst, None, "not measured" + stretch,
                          not_measured_reason(report, name))
    if least is not None and least < 0:
        status, reason = "missed" + stretch, ""
    elif lacking:
        status, reason = "not measured" + stretch, f"no value at {', '.join(lacking)}"
    else:
        status, reason = ("met" if limited else "measured"), ""
    if any(v.netlist != "layout" for v in values):
        status += " on the schematic"
        reason = reason or "no layout was measured"
    return RowFigures(row, cell, worst, least, status, reason)


# LIBERTY

def unit_scale(text, base, where):
    """The size in SI units of a Liberty unit such as 1ns, 1pW or 1V."""
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([kmunpf]?)" + base + r"\s*", text or "")
    if not m:
        raise ReportError(f"{where}: cannot read the unit {text!r}")
    return float(m[1]) * PREFIXES[m[2]]


def library_units(lib, where):
    """Seconds, farads, volts and watts of one unit of the library."""
    attrs = lib.attrs
    for name in ("time_unit", "voltage_unit"):
        if name not in attrs:
            raise ReportError(f"{where}: no {name}")
    cap = lib.complex.get("capacitive_load_unit")
    if not cap or len(cap[0]) != 2:
        raise ReportError(f"{where}: no capacitive_load_unit")
    size, unit = cap[0]
    unit = unit.strip().lower()
    if not re.fullmatch(r"[kmunpf]?f", unit):
        raise ReportError(f"{where}: cannot read the capacitive_load_unit ({size}, {unit})")
    try:
        farads = float(size) * PREFIXES[unit[:-1]]
    except ValueError:
        raise ReportError(f"{where}: cannot read the capacitive_load_unit ({size}, {unit})") \
            from None
    units = {"time": unit_scale(attrs["time_unit"], "s", where),
             "voltage": unit_scale(attrs["voltage_unit"], "V", where), "cap": farads}
    if "leakage_power_unit" in attrs:
        units["leakage"] = unit_scale(attrs["leakage_power_unit"], "W", where)
    return units


def read_liberty(path: Path, shown):
    if not path.is_file():
        raise ReportError(f"{shown}: there is no such Liberty file")
    try:
        return liberty.read(path)
    except liberty.LibertyError as e:
        raise ReportError(str(e).replace(str(path), shown, 1)) from None


@dataclass
class Arc:
    name: str
    slew_ps: float
    load_ff: float
    rise_ps: float | None
    fall_ps: float | None


def middle(values, index_1, index_2, where):
    try:
        return liberty.middle(values, index_1, index_2, where)
    except liberty.LibertyError as e:
        raise ReportError(str(e)) from None


def cell_arcs(libs, cell):
    """The arcs of one of our cells at the middle table point, or None when no
    library of the corner holds the cell."""
    for lib, shown in libs:
        if not lib.find("cell", cell):
            continue
        units = library_units(lib, shown)
        to_ps, to_ff = units["time"] / 1e-12, units["cap"] / 1e-15
        try:
            tables = liberty.arc_tables(lib, cell, shown)
        except liberty.LibertyError as e:
            raise ReportError(str(e)) from None
        arcs = []
        for (out, related), kinds in tables.items():
            point, delays = None, {}
            for kind in ("cell_rise", "cell_fall"):
                if kind not in kinds:
                    continue
                rows, index_1, index_2 = kinds[kind]
                value, slew, load = middle(rows, index_1, index_2,
                                           f"{shown}: cell {cell} {related} to {out} {kind}")
                if point not in (None, (slew, load)):
                    raise ReportError(f"{shown}: cell {cell} {related} to {out}: cell_rise and "
                                      f"cell_fall have other indexes")
                point, delays[kind] = (slew, load), value * to_ps
            if point is None:
                raise ReportError(f"{shown}: cell {cell} {related} to {out}: no cell_rise "
                                  f"or cell_fall")
            arcs.append(Arc(f"{related} to {out}", point[0] * to_ps, point[1] * to_ff,
                            delays.get("cell_rise"), delays.get("cell_fall")))
        return arcs
    return None


# KIT

@dataclass
class KitFigures:
    cell: str
    corner: str
    area: float
    arc: str
    slew_ps: float
    load_ff: float
    rise_ps: float | None
    fall_ps: float | None
    leakage_uw: float
    energy_fj: float | None
    energy_point: tuple | None = None      # (slew ps, load fF) when not the delay's point


def kit_table(lib, group, where):
    """A table's values with its indexes, its own or its template's, and the
    template's variables. The kit has 1-D and scalar tables, which
    liberty.arc_tables does not read."""
    rows, idx = liberty.table_values(group, where)
    variables = {}
    if group.args and group.args[0] != "scalar":
        templates = [g for g in lib.groups if g.kind in ("lu_table_template", "power_lut_template")
                     and g.args and g.args[0] == group.args[0]]
        if not templates:
            raise ReportError(f"{where}: line {group.line}: no template {group.args[0]}")
        for i in ("index_1", "index_2"):
            if i not in idx and i in templates[0].complex:
                idx[i] = liberty.floats(templates[0].complex[i][0][0], where)
        variables = {i: templates[0].attrs.get(f"variable_{i[-1]}") for i in ("index_1", "index_2")}
    return rows, idx, variables


def first_point(lib, group, slew_names, where):
    """The first entry of a 2-D table and its (slew, load) in library units."""
    rows, idx, variables = kit_table(lib, group, where)
    if variables.get("index_1") not in slew_names or \
            variables.get("index_2") != "total_output_net_capacitance":
        raise ReportError(f"{where}: line {group.line}: {group.kind} is not a table of slew "
                          f"and load")
    if not rows or not rows[0] or not idx.get("index_1") or not idx.get("index_2"):
        raise ReportError(f"{where}: line {group.line}: {group.kind} is empty")
    return rows[0][0], (idx["index_1"][0], idx["index_2"][0])


def kit_figures(lib, cell, corner, where):
    found = lib.find("cell", cell)
    if not found:
        raise ReportError(f"{where}: no cell {cell}")
    c = found[0]
    units = library_units(lib, where)
    if "leakage" not in units:
        raise ReportError(f"{where}: no leakage_power_unit")
    try:
        area = float(c.attrs["area"])
        leakage = float(c.attrs["cell_leakage_power"])
    except KeyError as e:
        raise ReportError(f"{where}: cell {cell}: no {e.args[0]}") from None
    except ValueError:
        raise ReportError(f"{where}: cell {cell}: area or cell_leakage_power is not "
                          f"a number") from None

    # first timing arc of the first output pin
    timing = pin = None
    for p in c.find("pin"):
        if p.attrs.get("direction") == "output" and p.find("timing"):
            pin, timing = p, p.find("timing")[0]
            break
    if timing is None:
        raise ReportError(f"{where}: cell {cell}: no output pin with a timing arc")
    related = timing.attrs.get("related_pin", "")
    kind = timing.attrs.get("timing_type", "combinational")
    arc = f"{related} to {pin.args[0]}" + (f" ({kind})" if kind != "combinational" else "")
    delays, point = {}, None
    for table in ("cell_rise", "cell_fall"):
        g = timing.find(table)
        if g:
            delays[table], point = first_point(lib, g[0], ("input_net_transition",), where)
    if point is None:
        raise ReportError(f"{where}: cell {cell} {arc}: no cell_rise or cell_fall")

    # The table values are energies in capacitive_load_unit x voltage_unit squared, so a
    # library in pF and V gives pJ.
    energy = energy_point = None
    powers = [g for g in pin.find("internal_power")
              if g.attrs.get("related_pin") == related and "when" not in g.attrs]
    if powers:
        total, points = 0.0, set()
        for table in ("rise_power", "fall_power"):
            g = powers[0].find(table)
            if not g:
                raise ReportError(f"{where}: cell {cell} pin {pin.args[0]}: internal_power "
                                  f"from {related} has no {table}")
            value, at = first_point(lib, g[0], ("input_transition_time", "input_net_transition"),
                                    where)
            total += value
            points.add(at)
        energy = total * units["voltage"] ** 2 * units["cap"] / 1e-15
        if points != {point}:
            energy_point = tuple(points)[0] if len(points) == 1 else None
            if energy_point is None:
                raise ReportError(f"{where}: cell {cell}: rise_power and fall_power have "
                                  f"other indexes")
            energy_point = (energy_point[0] * units["time"] / 1e-12,
                            energy_point[1] * units["cap"] / 1e-15)

    to_ps = units["time"] / 1e-12
    return KitFigures(cell, corner, area, arc, point[0] * to_ps, point[1] * units["cap"] / 1e-15,
                      delays["cell_rise"] * to_ps if "cell_rise" in delays else None,
                      delays["cell_fall"] * to_ps if "cell_fall" in delays else None,
                      leakage * units["leakage"] / 1e-6, energy, energy_point)


# FIGURES

@dataclass
class CellSection:
    name: str
    rows: list = field(default_factory=list)
    area: float | None = None
    arcs: dict = field(default_factory=dict)      # corner -> [Arc], or None: no Liberty entry


@dataclass
class Figures:
    intro: str
    corners: list
    sections: list
    kit: list
    kit_note: str
    misses: list


def git_state(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True)
    except OSError:
        return "no git commit (git cannot be run)"
    if head.returncode or status.returncode:
        return "no git commit (not a git work tree)"
    dirty = " plus uncommitted changes" if status.stdout.strip() else ""
    return f"commit {head.stdout.strip()}{dirty}"


def provenance(root, corners, report):
    """Whether the run read the Liberty files that are read here."""
    unread, changed = [], []
    for corner in corners:
        for name in corner["lib"]:
            recorded = report.get("inputs", {}).get(name)
            if recorded is None:
                unread.append(name)
            elif hashlib.sha256((root / name).read_bytes()).hexdigest() != recorded:
                changed.append(name)
    said = [f"the run did not read {' or '.join(unread)}"] if unread else []
    said += [f"{' and '.join(changed)} changed after the run"] if changed else []
    return said


def collect(root: Path, run: Path, kit_libs: dict, kit_cells=KIT_CELLS, spec=SPEC):
    root, run = Path(root), Path(run)
    config = read_spec(root, spec)
    cells = list(config["library"]["cells"])
    corners = [c["name"] for c in config["corner"]]
    if not corners:
        raise ReportError(f"{spec}: the specification has no [[corner]]")
    report, report_path = read_run(run)
    rows = {r["name"]: r for r in config["spec"]}
    owners = {name: owner(r, cells) for name, r in rows.items()}
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path, rows, corners)

    sections = {name: CellSection(name) for name in cells + [SLICE]}
    for name, r in rows.items():
        sections[owners[name]].rows.append(
            judge(r, owners[name], values.get(name, []), corners, report, report_path, values_path))

    # areas and Liberty of our cells
    libs = {}
    for corner in config["corner"]:
        if not corner["lib"]:
            raise ReportError(f"{spec}: corner {corner['name']} has no lib")
        libs[corner["name"]] = [(read_liberty(root / p, p), p) for p in corner["lib"]]
    for cell in cells:
        area = report["figures"].get(f"{cell}.area_um2")
        if area is not None and not is_number(area):
            raise ReportError(f"{report_path}: {cell}.area_um2 is not a number")
        sections[cell].area = area
        for corner in corners:
            sections[cell].arcs[corner] = cell_arcs(libs[corner], cell)

    # kit cells
    kit, paired = [], []
    for corner in config["corner"]:
        if corner["name"] not in kit_libs:
            continue
        path = Path(kit_libs[corner["name"]])
        lib = read_liberty(path, str(path))
        paired.append(f"{lib.args[0] if lib.args else path.name} for {corner['name']} "
                      f"(ours at {corner.get('vdd', '?')} V, {corner.get('temp', '?')} C)")
        for cell in kit_cells:
            kit.append(kit_figures(lib, cell, corner["name"], str(path)))
    kit_note = ("The kit has no library at our supply, so each of our corners is compared with "
                "the nearest of the kit's corners: " + ", and ".join(paired) + ".")
    unpaired = [c for c in corners if c not in kit_libs]
    if unpaired:
        kit_note += f" No kit library is paired with {', '.join(unpaired)}."

    misses = []
    for name, section in sections.items():
        for f in section.rows:
            if f.status in ("met", "measured"):
                continue
            misses.append(f"{f.row['name']} ({name}): {f.status}, {miss_reason(f)}")
    for cell in cells:
        absent = [c for c in corners if sections[cell].arcs[c] is None]
        if absent:
            misses.append(f"{cell}: no Liberty entry at {' or '.join(absent)}")

    mtime = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    intro = (f"These figures were read at {git_state(root)} from the sign-off run "
             f"{report['name']} of {mtime:%Y-%m-%d %H:%M} UTC (signoff {report['version']}), "
             f"whose verdict is {report['verdict']}.")
    said = provenance(root, config["corner"], report)
    if said:
        intro += " Note that " + ", and ".join(said) + ", so the Liberty figures are not the run's."
    return Figures(intro, corners, list(sections.values()), kit, kit_note, misses)


def miss_reason(f: RowFigures):
    if f.margin is None or f.margin >= 0:
        return f.reason
    corner = min(f.worst, key=lambda c: margin(f.row, f.worst[c].number))
    v = f.worst[corner]
    return (f"{quantity(v.number, f.row)} at {v.where} against {limit_text(f.row)} "
            f"(margin {quantity(f.margin, f.row)})") + (f", {f.reason}" if f.reason else "")


# MARKDOWN

def g(v, digits=5):
    if v is None:
        return "none"
    text = f"{v:.{digits}g}"
    return "0" if text == "-0" else text


def quantity(v, row):
    return f"{g(v)} {row['unit']}" if row.get("unit") else g(v)


def markdown(figures: Figures) -> str:
    out = ["# GRIPE figures", "", figures.intro]
    corners = figures.corners
    for section in figures.sections:
        out += ["", f"## {section.name}", ""]
        if section.name != SLICE:
            out.append("No area: report.json has none for this cell." if section.area is None
                       else f"Area {g(section.area, 7)} um2 (the drawn layout, at every corner).")
            out.append("")
        if section.rows:
            out.append("| Row | What | " + " | ".join(corners) + " | Limit | Margin | Status |")
            out.append("|---" * (len(corners) + 5) + "|")
            for f in section.rows:
                cells = []
                for c in corners:
                    v = f.worst.get(c)
                    text = "not measured" if v is None else quantity(v.number, f.row)
                    if v is not None and v.where != c:
                        text += f" ({v.where})"
                    cells.append(text)
                what = (f.row.get("about") or f.row["name"]).replace("|", r"\|")
                least = "" if f.margin is None else quantity(f.margin, f.row)
                out.append(f"| {f.row['name']} | {what} | " + " | ".join(cells) +
                           f" | {limit_text(f.row)} | {least} | {f.status} |")
        else:
            out.append("The specification has no row for this cell.")
        if section.name == SLICE:
            continue
        out.append("")
        absent = [c for c in corners if section.arcs[c] is None]
        arcs = [(c, a) for c in corners if section.arcs[c] for a in section.arcs[c]]
        if absent:
            out.append(f"No Liberty entry at {' or '.join(absent)}.")
        empty = [c for c in corners if section.arcs[c] == []]
        if empty:
            out.append(f"The Liberty entry has no timing arc at {' or '.join(empty)}.")
        if arcs:
            out += ["Liberty delay at the middle point of each table:", "",
                    "| Arc | Corner | Slew (ps) | Load (fF) | Rise (ps) | Fall (ps) |",
                    "|---|---|---|---|---|---|"]
            for c, a in sorted(arcs, key=lambda ca: (ca[1].name, corners.index(ca[0]))):
                out.append(f"| {a.name} | {c} | {g(a.slew_ps)} | {g(a.load_ff)} | "
                           f"{ps(a.rise_ps)} | {ps(a.fall_ps)} |")

    out += ["", "## Kit cells for comparison", "", figures.kit_note +
            " Delay and internal energy (rise_power plus fall_power of the output pin for the "
            "same arc) are at the first point of each table.", "",
            "| Cell | Corner | Area (um2) | Arc | Slew (ps) | Load (fF) | Rise (ps) | Fall (ps) "
            "| Leakage (uW) | Internal energy (fJ) |",
            "|---" * 10 + "|"]
    for k in figures.kit:
        energy = g(k.energy_fj, 4)
        if k.energy_point:
            energy += f" (at {g(k.energy_point[0])} ps, {g(k.energy_point[1])} fF)"
        out.append(f"| {k.cell} | {k.corner} | {g(k.area, 7)} | {k.arc} | {g(k.slew_ps)} | "
                   f"{g(k.load_ff)} | {ps(k.rise_ps)} | {ps(k.fall_ps)} | {g(k.leakage_uw, 4)} | "
                   f"{energy} |")

    out += ["", "## Misses", ""]
    out += [f"- {m}" for m in figures.misses] or ["None."]
    return "\n".join(out) + "\n"


def ps(v):
    return "none" if v is None else f"{v:.2f}"


# COMMAND

def main(args, root=None):
    root = Path(root or Path.cwd())
    kit_dir = args.kit_lib_dir
    if kit_dir is None:
        if not os.environ.get("PDK_ROOT"):
            raise ReportError("PDK_ROOT is not set and no --kit-lib-dir is given")
        kit_dir = Path(os.environ["PDK_ROOT"]) / KIT_DIR
    kit_libs = {corner: Path(kit_dir) / name for corner, name in KIT_FILES.items()}
    figures = collect(root, Path(args.run), kit_libs, KIT_CELLS)
    if args.misses:
        for m in figures.misses:
            print(f"- {m}")
        return 0
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(figures))
    print(f"gripe report: {out}: {len(figures.misses)} miss(es)")
    return 0
