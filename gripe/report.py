"""python -m gripe report: the per-cell figure table of a sign-off run."""
from __future__ import annotations

import bisect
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
          "dlatch": "gripe_dlatch_1", "div2": "gripe_div2_1", "slice": SLICE}
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_4", "sg13g2_dlhq_1", "sg13g2_dfrbp_1")
KIT_PAIRS = {"gripe_efbuf_1": ("sg13g2_buf_1", "sg13g2_buf_4"),
             "gripe_chef_1": ("sg13g2_buf_1", "sg13g2_buf_4"),
             "gripe_dlatch_1": ("sg13g2_dlhq_1",), "gripe_div2_1": ("sg13g2_dfrbp_1",)}
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Every delay and energy, ours and the kit's, is read at this one point, which lies
# inside our grid (5 to 40 ps, 2 to 30 fF) and the kit's (18.6 ps to 2.5 ns, 1 to
# 300 fF). A table that does not hold it stops the report instead of being extrapolated.
COMMON_SLEW_PS = 20.0
COMMON_LOAD_FF = 10.0
TOGGLE_RATE_HZ = 1e9
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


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


def pending_reason(report, name, where):
    """The open item's reason that sign-off gave a failed spec row, or ''."""
    for item in report["checks"].get("spec", {}).get("items", []):
        if item.get("name") == name and "pending" in item:
            if not isinstance(item["pending"], str) or not item["pending"].strip():
                raise ReportError(f"{where}: spec item {name}: pending is not a reason")
            return item["pending"]
    return ""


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
    values: list = field(default_factory=list)   # every Value of the row, in the file's order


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
    return RowFigures(row, cell, worst, least, status, reason, list(values))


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


def slew_thresholds(lib, where):
    """Lower and upper slew thresholds in %, rising then falling, with None where
    the library states none."""
    out = []
    for edge in ("rise", "fall"):
        for bound in ("lower", "upper"):
            name = f"slew_{bound}_threshold_pct_{edge}"
            text = lib.attrs.get(name)
            try:
                out.append(None if text is None else float(text))
            except ValueError:
                raise ReportError(f"{where}: {name} {text!r} is not a number") from None
    return tuple(out)


def threshold_text(thresholds):
    def pair(lower, upper):
        return "not stated" if lower is None or upper is None else f"{g(lower)} to {g(upper)} %"
    rising, falling = pair(*thresholds[:2]), pair(*thresholds[2:])
    return rising if rising == falling else f"{rising} rising and {falling} falling"


def leakage_watts(cell, units, where):
    """cell_leakage_power of a cell group in watts."""
    name = cell.args[0] if cell.args else "?"
    if "leakage" not in units:
        raise ReportError(f"{where}: no leakage_power_unit")
    text = cell.attrs.get("cell_leakage_power")
    if text is None:
        raise ReportError(f"{where}: cell {name}: no cell_leakage_power")
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"{where}: line {cell.line}: cell {name}: cell_leakage_power {text!r} "
                          f"is not a power")
    return value * units["leakage"]


def read_table(lib, group, where):
    """A table's values with its indexes, its own or its template's, and the
    template's variables. The kit has 1-D and scalar tables as well as 2-D ones."""
    try:
        rows, idx = liberty.table_values(group, where)
    except liberty.LibertyError as e:
        raise ReportError(str(e)) from None
    variables = {}
    if group.args and group.args[0] != "scalar":
        templates = [t for t in lib.groups if t.kind in ("lu_table_template", "power_lut_template")
                     and t.args and t.args[0] == group.args[0]]
        if not templates:
            raise ReportError(f"{where}: line {group.line}: no template {group.args[0]}")
        for i in ("index_1", "index_2"):
            if i not in idx and i in templates[0].complex:
                try:
                    idx[i] = liberty.floats(templates[0].complex[i][0][0], where)
                except liberty.LibertyError as e:
                    raise ReportError(str(e)) from None
        variables = {i: templates[0].attrs.get(f"variable_{i[-1]}") for i in ("index_1", "index_2")}
    return rows, idx, variables


def point_text():
    return f"{COMMON_SLEW_PS:g} ps, {COMMON_LOAD_FF:g} fF"


def lookup(lib, group, units, where, what):
    """A table's value at the common point, found as OpenSTA finds it: linear in
    each index between the two entries that bracket the point."""
    rows, idx, variables = read_table(lib, group, where)
    table = f"{where}: line {group.line}: {what}"
    if variables.get("index_2") and not variables.get("index_1"):
        raise ReportError(f"{table}: its template has a variable_2 but no variable_1")

    axes = []
    for i in ("index_1", "index_2"):
        variable = variables.get(i)
        if variable is None:
            continue
        if variable in SLEW_VARIABLES:
            axis = ("slew", COMMON_SLEW_PS * 1e-12 / units["time"], units["time"] / 1e-12, "ps")
        elif variable == LOAD_VARIABLE:
            axis = ("load", COMMON_LOAD_FF * 1e-15 / units["cap"], units["cap"] / 1e-15, "fF")
        else:
            raise ReportError(f"{table}: it is indexed by {variable}, not by input slew and load")
        if any(axis[0] == other[0] for other, _ in axes):
            raise ReportError(f"{table}: both its indexes are the {axis[0]}")
        if i not in idx:
            raise ReportError(f"{table}: no {i}")
        axes.append((axis, idx[i]))

    if len(axes) == 1:
        rows = [[v] for v in rows[0]] if len(rows) == 1 else []
    shape = [len(index) for _, index in axes] + [1] * (2 - len(axes))
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        raise ReportError(f"{table}: its values are not {shape[0]} by {shape[1]}")

    weights = []
    for (name, x, scale, unit), index in axes:
        if any(b <= a for a, b in zip(index, index[1:])):
            raise ReportError(f"{table}: its {name} index does not rise")
        slack = 1e-9 * max(abs(index[0]), abs(index[-1]))
        if not index[0] - slack <= x <= index[-1] + slack:
            raise ReportError(f"{table}: the common point ({point_text()}) is outside its {name} "
                              f"index, {g(index[0] * scale)} to {g(index[-1] * scale)} {unit}")
        if len(index) == 1:
            weights.append([(0, 1.0)])
            continue
        k = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
        t = min(max((x - index[k]) / (index[k + 1] - index[k]), 0.0), 1.0)
        weights.append([(k, 1 - t), (k + 1, t)])
    weights += [[(0, 1.0)]] * (2 - len(weights))
    return sum(w1 * w2 * rows[i][j] for i, w1 in weights[0] for j, w2 in weights[1])


@dataclass
class Arc:
    name: str
    rise_ps: float | None
    fall_ps: float | None


def cell_figures(libs, cell):
    """The combinational arcs of one of our cells at the common point and its
    standing power in mW, or None when no library of the corner holds the cell."""
    for lib, shown in libs:
        found = lib.find("cell", cell)
        if not found:
            continue
        units = library_units(lib, shown)
        power_mw = leakage_watts(found[0], units, shown) / 1e-3
        to_ps = units["time"] / 1e-12
        arcs = []
        for pin in found[0].find("pin"):
            for timing in pin.find("timing"):
                related = timing.attrs.get("related_pin")
                if not related:
                    raise ReportError(f"{shown}: line {timing.line}: a timing group with no "
                                      f"related_pin")
                if timing.attrs.get("timing_type", "combinational") != "combinational":
                    continue
                name = f"{related} to {pin.args[0]}"
                if any(a.name == name for a in arcs):
                    raise ReportError(f"{shown}: line {timing.line}: a second arc from {related} "
                                      f"to {pin.args[0]}")
                delays = {}
                for kind in ("cell_rise", "cell_fall"):
                    tables = timing.find(kind)
                    if tables:
                        delays[kind] = lookup(lib, tables[0], units, shown,
                                              f"cell {cell} {name} {kind}") * to_ps
                if not delays:
                    raise ReportError(f"{shown}: cell {cell} {name}: no cell_rise or cell_fall")
                arcs.append(Arc(name, delays.get("cell_rise"), delays.get("cell_fall")))
        return arcs, power_mw
    return None


# KIT

@dataclass
class KitFigures:
    cell: str
    corner: str
    area: float
    arc: str
    rise_ps: float | None
    fall_ps: float | None
    leakage_uw: float
    energy_fj: float | None         # one output cycle, rise_power plus fall_power

    @property
    def power_mw(self):
        if self.energy_fj is None:
            return None
        return (self.energy_fj * 1e-15 * TOGGLE_RATE_HZ + self.leakage_uw * 1e-6) / 1e-3


def kit_figures(lib, cell, corner, where):
    found = lib.find("cell", cell)
    if not found:
        raise ReportError(f"{where}: no cell {cell}")
    c = found[0]
    units = library_units(lib, where)
    leakage = leakage_watts(c, units, where)
    try:
        area = float(c.attrs["area"])
    except KeyError:
        raise ReportError(f"{where}: cell {cell}: no area") from None
    except ValueError:
        raise ReportError(f"{where}: cell {cell}: area is not a number") from None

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
    delays = {}
    for table in ("cell_rise", "cell_fall"):
        groups = timing.find(table)
        if groups:
            delays[table] = lookup(lib, groups[0], units, where, f"cell {cell} {arc} {table}") * \
                units["time"] / 1e-12
    if not delays:
        raise ReportError(f"{where}: cell {cell} {arc}: no cell_rise or cell_fall")

    # The table values are energies in capacitive_load_unit x voltage_unit squared, so a
    # library in pF and V gives pJ.
    energy = None
    powers = [group for group in pin.find("internal_power")
              if group.attrs.get("related_pin") == related and "when" not in group.attrs]
    if powers:
        total = 0.0
        for table in ("rise_power", "fall_power"):
            groups = powers[0].find(table)
            if not groups:
                raise ReportError(f"{where}: cell {cell} pin {pin.args[0]}: internal_power "
                                  f"from {related} has no {table}")
            total += lookup(lib, groups[0], units, where,
                            f"cell {cell} pin {pin.args[0]} internal_power from {related} {table}")
        energy = total * units["voltage"] ** 2 * units["cap"] / 1e-15

    return KitFigures(cell, corner, area, arc, delays.get("cell_rise"), delays.get("cell_fall"),
                      leakage / 1e-6, energy)


@dataclass
class BreakEven:
    cell: str
    kit_cell: str
    corner: str
    ours_mw: float
    rate_hz: float | None           # None when the arc has no positive energy


def break_even(cell, ours_mw, kit: KitFigures):
    """The rate at which the kit cell draws as much as our standing power, or 0
    when its leakage alone does."""
    if kit.energy_fj is None or kit.energy_fj <= 0:
        return BreakEven(cell, kit.cell, kit.corner, ours_mw, None)
    rate = max(ours_mw * 1e-3 - kit.leakage_uw * 1e-6, 0.0) / (kit.energy_fj * 1e-15)
    return BreakEven(cell, kit.cell, kit.corner, ours_mw, rate)


# FIGURES

@dataclass
class CellSection:
    name: str
    rows: list = field(default_factory=list)
    area: float | None = None
    arcs: dict = field(default_factory=dict)      # corner -> [Arc], or None: no Liberty entry
    power: dict = field(default_factory=dict)     # corner -> standing power in mW, or None


@dataclass
class Figures:
    intro: str
    corners: list
    sections: list
    kit: list
    kit_note: str
    misses: list
    break_even: list = field(default_factory=list)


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
            found = cell_figures(libs[corner], cell)
            sections[cell].arcs[corner], sections[cell].power[corner] = found or (None, None)

    # kit cells
    kit, paired, thresholds = [], [], []
    for corner in config["corner"]:
        if corner["name"] not in kit_libs:
            continue
        path = Path(kit_libs[corner["name"]])
        lib = read_liberty(path, str(path))
        kit_name = lib.args[0] if lib.args else path.name
        paired.append(f"{kit_name} for {corner['name']} "
                      f"(ours at {corner.get('vdd', '?')} V, {corner.get('temp', '?')} C)")
        kit_thresholds = slew_thresholds(lib, str(path))
        for ours, shown in libs[corner["name"]]:
            thresholds.append((shown, slew_thresholds(ours, shown), kit_name, kit_thresholds))
        for cell in kit_cells:
            kit.append(kit_figures(lib, cell, corner["name"], str(path)))
    kit_note = ("The kit has no library at our supply, so each of our corners is compared with "
                "the nearest of the kit's corners: " + ", and ".join(paired) + ".")
    unpaired = [c for c in corners if c not in kit_libs]
    if unpaired:
        kit_note += f" No kit library is paired with {', '.join(unpaired)}."
    unlike = [f"{shown} gives {threshold_text(ours)} and {kit_name} {threshold_text(theirs)}"
              for shown, ours, kit_name, theirs in thresholds if ours != theirs]
    if unlike:
        kit_note += (" Note that the slew thresholds differ, so an input slew of the same number "
                     "is a different edge in the two tables: " + ", and ".join(unlike) + ".")
    elif thresholds:
        kit_note += (f" Our Liberty and the kit's both measure slews from "
                     f"{threshold_text(thresholds[0][1])} of the swing.")

    rates = [break_even(cell, sections[cell].power[k.corner], k)
             for cell in cells for kit_cell in KIT_PAIRS.get(cell, ())
             for k in kit if k.cell == kit_cell and sections[cell].power.get(k.corner) is not None]

    misses = []
    for name, section in sections.items():
        for f in section.rows:
            if f.status in ("met", "measured"):
                continue
            why = pending_reason(report, f.row["name"], report_path)
            misses.append(f"{f.row['name']} ({name}): {f.status}, {miss_reason(f)}"
                          + (f"; open in signoff/pending: {why}" if why else ""))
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
    return Figures(intro, corners, list(sections.values()), kit, kit_note, misses, rates)


def miss_reason(f: RowFigures):
    if f.margin is None or f.margin >= 0:
        return f.reason
    corner = min(f.worst, key=lambda c: margin(f.row, f.worst[c].number))
    v = f.worst[corner]
    there = [u.number for u in f.values if u.where == v.where]
    several = (f"; the worst of {len(there)} values there, in the bench's order "
               f"{', '.join(g(n) for n in there)}") if len(there) > 1 else ""
    return (f"{quantity(v.number, f.row)} at {v.where} against {limit_text(f.row)} "
            f"(margin {quantity(f.margin, f.row)}{several})") + (f", {f.reason}" if f.reason else "")


# MARKDOWN

def g(v, digits=5):
    if v is None:
        return "none"
    text = f"{v:.{digits}g}"
    return "0" if text == "-0" else text


def quantity(v, row):
    return f"{g(v)} {row['unit']}" if row.get("unit") else g(v)


def is_built(section, corners):
    return (section.area is not None or any(section.arcs[c] is not None for c in corners)
            or any(f.worst for f in section.rows))


def markdown(figures: Figures) -> str:
    out = ["# GRIPE figures", "", figures.intro]
    corners = figures.corners
    point = point_text()
    for section in figures.sections:
        out += ["", f"## {section.name}", ""]
        built = section.name == SLICE or is_built(section, corners)
        if not built:
            out += ["Nothing of this cell is in the run yet: report.json has no area for it, our "
                    "Liberty has no entry for it and none of its rows has a value.", ""]
        elif section.name != SLICE:
            out.append("No area: report.json has none for this cell." if section.area is None
                       else f"Area {g(section.area, 7)} um2 (the drawn layout, at every corner).")
            powers = [f"{g(section.power[c])} mW at {c}" for c in corners
                      if section.power.get(c) is not None]
            if powers:
                out.append(f"Standing power {' and '.join(powers)} (cell_leakage_power of our "
                           f"Liberty, drawn whether the cell switches or not).")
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
        if section.name == SLICE or not built:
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
            out += [f"Liberty delay of each arc at {COMMON_SLEW_PS:g} ps input slew and "
                    f"{COMMON_LOAD_FF:g} fF load:", "",
                    f"| Arc | Corner | Rise at {point} (ps) | Fall at {point} (ps) |",
                    "|---|---|---|---|"]
            for c, a in sorted(arcs, key=lambda ca: (ca[1].name, corners.index(ca[0]))):
                out.append(f"| {a.name} | {c} | {ps(a.rise_ps)} | {ps(a.fall_ps)} |")

    rate = f"{g(TOGGLE_RATE_HZ / 1e9)} GHz"
    out += ["", "## Kit cells for comparison", "", figures.kit_note, "",
            f"Every delay and internal energy of this report, ours and the kit's, is read at an "
            f"input slew of {COMMON_SLEW_PS:g} ps and a load of {COMMON_LOAD_FF:g} fF, a point "
            f"inside both grids. Each table is interpolated there as OpenSTA does, linearly in "
            f"slew and in load between the two entries that bracket the point. The internal "
            f"energy is rise_power plus fall_power of the output pin for the arc. Each of these "
            f"is the energy of one output transition, in the kit's capacitive_load_unit times "
            f"voltage_unit squared (shown here in fJ), so their sum is the energy of one output "
            f"cycle. The toggle "
            f"rate counts output cycles per second, each one rise and one fall (a buffer that "
            f"passes a clock of that frequency). OpenSTA counts transitions instead, so its "
            f"activity density is twice the toggle rate and it takes the mean of the two "
            f"energies. Power at {rate} is the internal energy times {rate} plus the leakage "
            f"(cell_leakage_power in the kit's leakage_power_unit), without the power that "
            f"charges the load itself.", "",
            f"| Cell | Corner | Area (um2) | Arc | Rise at {point} (ps) | Fall at {point} (ps) "
            f"| Leakage (uW) | Internal energy at {point} (fJ) | Power at {rate} (mW) |",
            "|---" * 9 + "|"]
    for k in figures.kit:
        out.append(f"| {k.cell} | {k.corner} | {g(k.area, 7)} | {k.arc} | {ps(k.rise_ps)} | "
                   f"{ps(k.fall_ps)} | {g(k.leakage_uw, 4)} | {g(k.energy_fj, 4)} | "
                   f"{g(k.power_mw, 4)} |")
    out += ["", "Toggle rate at which the paired kit cell would draw as much as our cell's "
            "standing power:", ""]
    out += [f"- {line}" for line in break_even_lines(figures)]

    out += ["", "## Misses", ""]
    out += [f"- {m}" for m in figures.misses] or ["None."]
    return "\n".join(out) + "\n"


def rate_text(rate):
    if rate is None:
        return "no rate (the kit's Liberty gives no positive internal energy for the arc)"
    return "rest (its leakage alone)" if rate == 0 else f"{g(rate / 1e9, 4)} GHz"


def break_even_lines(figures: Figures):
    lines = []
    for section in figures.sections:
        if section.name == SLICE:
            continue
        powers = [f"{g(section.power[c])} mW at {c}" for c in figures.corners
                  if section.power.get(c) is not None]
        kit_cells = KIT_PAIRS.get(section.name, ())
        if not kit_cells:
            drawn = f"draws {' and '.join(powers)} but " if powers else ""
            lines.append(f"{section.name} {drawn}has no logic function, so no kit cell is "
                         f"paired with it.")
            continue
        if not powers:
            lines.append(f"{section.name} is paired with {' and '.join(kit_cells)}, but our "
                         f"Liberty has no entry for it yet, so there is no standing power to "
                         f"compare.")
            continue
        said = []
        for kit_cell in kit_cells:
            rates = [b for b in figures.break_even
                     if b.cell == section.name and b.kit_cell == kit_cell]
            if rates:
                said.append(f"{kit_cell} would draw as much at " + " and ".join(
                    f"{rate_text(b.rate_hz)} at {b.corner}" for b in rates))
        if not said:
            said = [f"its kit cells ({' and '.join(kit_cells)}) were not read"]
        lines.append(f"{section.name} draws {' and '.join(powers)}. " +
                     ", and ".join(said) + ".")
    return lines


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
