"""Liberty of the GRIPE library: the writer of our files (times in ns to five
decimals, capacitances in fF to four) and a reader of any Liberty file."""
from __future__ import annotations

import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    """A Liberty file cannot be written or read; str() names the cause."""


# WRITING

@dataclass
class Table:
    """A delay or slew table: values[i][j] in ns at slew index_1[i] (ns) and
    load index_2[j] (fF)."""
    values: list


@dataclass
class Arc:
    related: str
    sense: str                      # positive_unate or negative_unate
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table


@dataclass
class Pin:
    name: str
    direction: str                  # input, output, inout
    capacitance: float | None = None
    function: str | None = None
    arcs: list = field(default_factory=list)
    comment: str | None = None


@dataclass
class Cell:
    name: str
    area: float                     # um2
    pins: list
    supplies: dict                  # pg_pin name -> primary_power / primary_ground
    leakage_uw: float | None = None
    comment: str | None = None


@dataclass
class Library:
    name: str
    first_line: str                 # the comment that names the command that wrote the file
    vdd: float
    temp: float
    slews_ns: list
    loads_ff: list
    cells: list
    supplies: dict                  # voltage_map: supply name -> volts
    notes: list = field(default_factory=list)


def _num(v, places):
    s = f"{v:.{places}f}"
    return "0." + "0" * places if s in ("-0." + "0" * places,) else s


def _row(vals, places):
    return ", ".join(_num(v, places) for v in vals)


def _table_text(kind, t: Table, ind):
    rows = ", \\\n".join(f'{ind}    "{_row(r, 5)}"' for r in t.values)
    return [f"{ind}{kind} (delay_template) {{", f"{ind}  values ( \\", rows + " \\",
            f"{ind}  );", f"{ind}}}"]


def write(lib: Library) -> str:
    """The text of one Liberty file."""
    one = lib.first_line
    if (not one.startswith("/*") or not one.endswith("*/") or "\n" in one
            or one.find("*/") != len(one) - 2):
        raise LibertyError(f"library {lib.name}: the first line must be one comment")
    n, m = len(lib.slews_ns), len(lib.loads_ff)
    out = [lib.first_line, f"library ({lib.name}) {{"]
    for note in lib.notes:
        out.append(f"  /* {note} */")
    out += ['  delay_model : table_lookup;',
            '  time_unit : "1ns";',
            '  voltage_unit : "1V";',
            '  current_unit : "1mA";',
            '  pulling_resistance_unit : "1kohm";',
            '  leakage_power_unit : "1uW";',
            '  capacitive_load_unit (1, ff);',
            '  nom_process : 1;',
            f'  nom_voltage : {lib.vdd:g};',
            f'  nom_temperature : {lib.temp:g};',
            '  input_threshold_pct_rise : 50;',
            '  input_threshold_pct_fall : 50;',
            '  output_threshold_pct_rise : 50;',
            '  output_threshold_pct_fall : 50;',
            '  slew_lower_threshold_pct_rise : 20;',
            '  slew_lower_threshold_pct_fall : 20;',
            '  slew_upper_threshold_pct_rise : 80;',
            '  slew_upper_threshold_pct_fall : 80;',
            '  slew_derate_from_library : 1;',
            '  default_cell_leakage_power : 0;',
            '  default_fanout_load : 1;',
            '  default_input_pin_cap : 0;',
            '  default_output_pin_cap : 0;',
            '  default_inout_pin_cap : 0;']
    for s, v in lib.supplies.items():
        out.append(f"  voltage_map ({s}, {v:g});")
    out += [f"  operating_conditions ({lib.name}) {{", "    process : 1;",
            f"    temperature : {lib.temp:g};", f"    voltage : {lib.vdd:g};", "  }",
            f"  default_operating_conditions : {lib.name};",
            "  lu_table_template (delay_template) {",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_row(lib.slews_ns, 5)}");',
            f'    index_2 ("{_row(lib.loads_ff, 4)}");',
            "  }"]
    for c in lib.cells:
        out.append(f"  cell ({c.name}) {{")
        if c.comment:
            out.append(f"    /* {c.comment} */")
        out.append(f"    area : {c.area:.4f};")
        if c.leakage_uw is not None:
            out.append(f"    cell_leakage_power : {c.leakage_uw:.3f};")
        for s, kind in c.supplies.items():
            out += [f"    pg_pin ({s}) {{", f"      voltage_name : {s};",
                    f"      pg_type : {kind};", "    }"]
        for p in c.pins:
            out.append(f"    pin ({p.name}) {{")
            if p.comment:
                out.append(f"      /* {p.comment} */")
            out.append(f"      direction : {p.direction};")
            if p.capacitance is not None:
                out.append(f"      capacitance : {p.capacitance:.4f};")
            if p.function:
                out.append(f'      function : "{p.function}";')
            for a in p.arcs:
                for t in (a.cell_rise, a.rise_transition, a.cell_fall, a.fall_transition):
                    if len(t.values) != n or any(len(r) != m for r in t.values):
                        raise LibertyError(f"cell {c.name} pin {p.name} arc from {a.related}: "
                                           f"a table is not {n} by {m}")
                out += ["      timing () {", f'        related_pin : "{a.related}";',
                        f"        timing_sense : {a.sense};"]
                for kind, t in (("cell_rise", a.cell_rise), ("rise_transition", a.rise_transition),
                                ("cell_fall", a.cell_fall), ("fall_transition", a.fall_transition)):
                    out += _table_text(kind, t, "        ")
                out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


# READING

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)     # simple attributes: name -> str
    complex: dict = field(default_factory=dict)   # complex attributes: name -> [args lists]
    groups: list = field(default_factory=list)
    line: int = 0

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or
                                                               (g.args and g.args[0] == name))]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text, path):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{path}: line {line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def parse(text, path="liberty") -> Group:
    """The top `library` group of a Liberty text."""
    toks = list(_tokens(text, path))
    k = 0

    def take(want=None):
        nonlocal k
        if k >= len(toks):
            raise LibertyError(f"{path}: line {toks[-1][1] if toks else 0}: the file ends early")
        tok, line = toks[k]
        if want is not None and tok != want:
            raise LibertyError(f"{path}: line {line}: expected {want!r}, got {tok!r}")
        k += 1
        return tok, line

    def value(tok):
        return tok[1:-1] if tok.startswith('"') else tok

    def group(kind, args, line):
        g = Group(kind, args, line=line)
        while True:
            tok, ln = take()
            if tok == "}":
                return g
            name = tok
            tok, ln2 = take()
            if tok == ":":
                parts = []
                while True:
                    t, _ = take()
                    if t == ";":
                        break
                    parts.append(value(t))
                    if k < len(toks) and toks[k][0] == "}":
                        break
                g.attrs[name] = " ".join(parts)
            elif tok == "(":
                a = []
                while True:
                    t, _ = take()
                    if t == ")":
                        break
                    if t != ",":
                        a.append(value(t))
                t, _ = take()
                if t == "{":
                    g.groups.append(group(name, a, ln))
                elif t == ";":
                    g.complex.setdefault(name, []).append(a)
                elif t == "}":
                    g.complex.setdefault(name, []).append(a)
                    return g
                else:
                    raise LibertyError(f"{path}: line {ln}: {name} (...) is followed by {t!r}")
            else:
                raise LibertyError(f"{path}: line {ln2}: {name} is followed by {tok!r}")

    tok, line = take()
    if tok != "library":
        raise LibertyError(f"{path}: line {line}: the file does not start with a library group")
    take("(")
    args = []
    while True:
        t, _ = take()
        if t == ")":
            break
        args.append(value(t))
    take("{")
    lib = group("library", args, line)
    if k != len(toks):
        raise LibertyError(f"{path}: line {toks[k][1]}: text after the library group")
    return lib


def read(path) -> Group:
    try:
        text = open(path).read()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read: {e.strerror}") from None
    return parse(text, path)


def floats(text, where):
    try:
        return [float(x) for x in text.replace("\\", " ").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text[:40]!r}") from None


def table_values(g: Group, where):
    """values of a table group as rows of floats, with its own index_1 and
    index_2 when it has them."""
    if "values" not in g.complex:
        raise LibertyError(f"{where}: line {g.line}: {g.kind} has no values")
    rows = [floats(r, f"{where}: line {g.line}") for r in g.complex["values"][0]]
    idx = {}
    for i in ("index_1", "index_2"):
        if i in g.complex:
            idx[i] = floats(g.complex[i][0][0], f"{where}: line {g.line}")
    return rows, idx


def middle(values, index_1, index_2, where):
    """The value at the middle point of a table, and that point."""
    if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
        raise LibertyError(f"{where}: the table is not {len(index_1)} by {len(index_2)}")
    if len(index_1) % 2 == 0 or len(index_2) % 2 == 0:
        raise LibertyError(f"{where}: a {len(index_1)} by {len(index_2)} table has no middle point")
    i, j = len(index_1) // 2, len(index_2) // 2
    return values[i][j], index_1[i], index_2[j]


def template_indexes(lib: Group, name, where):
    t = lib.find("lu_table_template", name)
    if not t:
        raise LibertyError(f"{where}: no lu_table_template ({name})")
    return {i: floats(t[0].complex[i][0][0], where) for i in ("index_1", "index_2")
            if i in t[0].complex}


def arc_tables(lib: Group, cell: str, where) -> dict:
    """{(output pin, related pin): {table kind: (rows, index_1, index_2)}} of
    one cell."""
    cs = lib.find("cell", cell)
    if not cs:
        raise LibertyError(f"{where}: no cell {cell}")
    out = {}
    for pin in cs[0].find("pin"):
        for t in pin.find("timing"):
            rel = t.attrs.get("related_pin")
            if not rel:
                raise LibertyError(f"{where}: line {t.line}: a timing group with no related_pin")
            if t.attrs.get("timing_type", "combinational") != "combinational":
                continue
            if (pin.args[0], rel) in out:
                raise LibertyError(f"{where}: line {t.line}: a second arc from {rel} to {pin.args[0]}")
            d = {}
            for g in t.groups:
                rows, idx = table_values(g, where)
                tmpl = template_indexes(lib, g.args[0], where) if g.args else {}
                i1 = idx.get("index_1", tmpl.get("index_1"))
                i2 = idx.get("index_2", tmpl.get("index_2"))
                if i1 is None or (i2 is None and len(rows[0]) > 1):
                    raise LibertyError(f"{where}: line {g.line}: {g.kind} has no index")
                d[g.kind] = (rows, i1, i2 or [0.0])
            out[(pin.args[0], rel)] = d | {"sense": t.attrs.get("timing_sense", "")}
    return out
