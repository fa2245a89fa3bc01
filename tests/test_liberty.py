import os
import time
from pathlib import Path

import pytest

from gripe.views import liberty as lib
from gripe.views.liberty import Arc, Cell, Library, LibertyError, Pin, Table

KIT_LIB = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")
SLEWS = [0.005, 0.015, 0.04]
LOADS = [2.0, 10.0, 30.0]
SUPPLIES = {"VCC": "primary_power", "VEE": "primary_ground"}


def grid(base):
    """A 3 by 3 table of distinct values that need rounding to five decimals."""
    return [[base + 0.0101234 * i + 0.0010567 * j for j in range(3)] for i in range(3)]


TABLES = {("Y", "A"): ("positive_unate", [grid(0.01), grid(0.02), grid(0.03), grid(0.04)]),
          ("Y", "A_N"): ("negative_unate", [grid(0.05), grid(0.06), grid(0.07), grid(0.08)])}


def library(first_line="/* written by the liberty tests */", tables=TABLES):
    arcs = [Arc(rel, sense, *map(Table, t)) for (_, rel), (sense, t) in tables.items()]
    buf = Cell("gripe_test_1", 12.3456, [Pin("A", "input", 1.23456), Pin("A_N", "input", 2.5),
                                         Pin("Y", "output", function="A & !A_N", arcs=arcs)],
               SUPPLIES, 812.5, "two arcs")
    fill = Cell("gripe_test_fill_1", 5.184, [Pin("VB", "inout", 0.06696, comment="feed-through")],
                SUPPLIES, 0.0)
    return Library("gripe_test", first_line, 3.3, 25, SLEWS, LOADS, [buf, fill],
                   {"VCC": 3.3, "VEE": 0.0}, ["a note"])


# WRITING AND READING BACK

def test_round_trip():
    text = lib.write(library())
    top = lib.parse(text)
    assert top.args == ["gripe_test"]
    assert [c.args[0] for c in top.find("cell")] == ["gripe_test_1", "gripe_test_fill_1"]

    arcs = lib.arc_tables(top, "gripe_test_1", "round trip")
    assert set(arcs) == set(TABLES)
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for key, (sense, tables) in TABLES.items():
        assert arcs[key]["sense"] == sense
        for kind, want in zip(kinds, tables):
            rows, index_1, index_2 = arcs[key][kind]
            assert index_1 == SLEWS and index_2 == LOADS
            assert len(rows) == 3 and all(len(r) == 3 for r in rows)
            for r, w in zip(rows, want):
                for a, b in zip(r, w):
                    assert abs(a - b) <= 0.5e-5 + 1e-12, (key, kind, a, b)
                    assert a == round(b, 5)

    assert lib.arc_tables(top, "gripe_test_fill_1", "round trip") == {}
    cell = top.find("cell", "gripe_test_1")[0]
    assert cell.attrs["area"] == "12.3456"
    assert cell.attrs["cell_leakage_power"] == "812.500"
    pins = {p.args[0]: p for p in cell.find("pin")}
    assert pins["A"].attrs["capacitance"] == "1.2346"
    assert pins["Y"].attrs["function"] == "A & !A_N"
    assert [g.args[0] for g in cell.find("pg_pin")] == ["VCC", "VEE"]


def test_negative_zero_is_written_as_zero():
    tables = {("Y", "A"): ("positive_unate", [[[-1.2e-6] * 3] * 3] * 4)}
    text = lib.write(library(tables=tables))
    assert "-0.00000" not in text
    assert '"0.00000, 0.00000, 0.00000"' in text


@pytest.mark.parametrize("rows", [[[0.1] * 3] * 2, [[0.1] * 3, [0.1] * 2, [0.1] * 3],
                                  [[0.1] * 3] * 4])
def test_table_of_wrong_size(rows):
    tables = {("Y", "A"): ("positive_unate", [grid(0.01), rows, grid(0.03), grid(0.04)])}
    with pytest.raises(LibertyError, match="arc from A: a table is not 3 by 3"):
        lib.write(library(tables=tables))


@pytest.mark.parametrize("first", [
    pytest.param("written by the liberty tests", id="plain"),
    pytest.param("// written by the liberty tests", id="line_comment"),
    pytest.param("/* written by the liberty tests", id="unclosed"),
    pytest.param("/* written by */ library (x) { /* the tests */", id="text_between_comments"),
    pytest.param("/* written by\n the liberty tests */", id="two_lines")])
def test_first_line_not_one_comment(first):
    with pytest.raises(LibertyError, match="first line must be one comment"):
        lib.write(library(first_line=first))


# READING

GARBLED = {
    "missing closing brace": ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "line 4: the file ends early"),
    "extra closing brace": ("library (x) {\n  cell (a) {\n  }\n}\n}\n", "line 5: text after the library group"),
    "text after the library": ("library (x) {\n}\n\ncell (y) {\n}\n", "line 4: text after the library group"),
    "not a library": ("/* a comment\n over two lines */\ncell (x) {\n}\n",
                      "line 3: the file does not start with a library group"),
    "attribute without colon": ("library (x) {\n  time_unit \"1ns\";\n}\n", "line 2: time_unit is followed by"),
    "unterminated string": ("library (x) {\n  time_unit : \"1ns;\n}\n", "line 2: cannot read"),
    "empty": ("", "line 0: the file ends early"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled(case):
    text, msg = GARBLED[case]
    with pytest.raises(LibertyError, match=f"^garbled.lib: {msg}"):
        lib.parse(text, "garbled.lib")


def test_read_missing(tmp_path):
    with pytest.raises(LibertyError, match="missing.lib: cannot read"):
        lib.read(tmp_path / "missing.lib")


def test_table_without_values():
    text = ("library (x) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n        related_pin : \"A\";\n"
            "        cell_rise (scalar) {\n        }\n      }\n    }\n  }\n}\n")
    with pytest.raises(LibertyError, match="line 6: cell_rise has no values"):
        lib.arc_tables(lib.parse(text), "c", "t.lib")


def test_arc_tables_missing_cell():
    with pytest.raises(LibertyError, match="no cell gripe_nope_1"):
        lib.arc_tables(lib.parse(lib.write(library())), "gripe_nope_1", "t.lib")


def test_kit_liberty():
    start = time.monotonic()
    top = lib.read(KIT_LIB)
    arcs = lib.arc_tables(top, "sg13g2_buf_1", KIT_LIB)
    seconds = time.monotonic() - start
    assert list(arcs) == [("X", "A")]
    a = arcs[("X", "A")]
    assert a["sense"] == "positive_unate"
    rows, index_1, index_2 = a["cell_rise"]
    assert len(rows) == 7 and all(len(r) == 7 for r in rows)
    assert index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert rows[0][0] == 0.0497009
    assert {"cell_rise", "rise_transition", "cell_fall", "fall_transition"} <= set(a)
    assert seconds < 10, seconds
