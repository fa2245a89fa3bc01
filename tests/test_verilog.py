import pytest

from gripe.views import liberty as lib
from gripe.views import verilog
from gripe.views.liberty import Arc, Cell, Library, Pin, Table
from gripe.views.verilog import VerilogError

CELL = "gripe_efbuf_1"
SUPPLIES = {"VCC": "primary_power", "VEE": "primary_ground"}
DIRECTIONS = {"A": "INPUT", "A_N": "INPUT", "Y": "OUTPUT", "Y_N": "OUTPUT", "VB": "INPUT"}


def grid(base):
    """A 3 by 3 table whose middle is base + 0.011 and whose entries all differ."""
    return Table([[base + 0.01 * i + 0.001 * j for j in range(3)] for i in range(3)])


def arc(related, sense, rise, fall):
    return Arc(related, sense, grid(rise), grid(0.9), grid(fall), grid(0.95))


def liberty(tables=grid):
    pins = [Pin("A", "input", 1.0), Pin("A_N", "input", 1.0), Pin("VB", "input", 3.5),
            Pin("Y", "output", function="A & !A_N",
                arcs=[arc("A", "positive_unate", 0.1, 0.2), arc("A_N", "negative_unate", 0.3, 0.4)]),
            Pin("Y_N", "output", function="A_N & !A",
                arcs=[arc("A_N", "positive_unate", 0.5, 0.6), arc("A", "negative_unate", 0.7, 0.8)])]
    text = lib.write(Library("gripe_test", "/* verilog tests */", 3.3, 25, [0.005, 0.015, 0.04],
                             [2.0, 10.0, 30.0], [Cell(CELL, 46.656, pins, SUPPLIES, 800.0)],
                             {"VCC": 3.3, "VEE": 0.0}))
    return text, lib.parse(text, "test.lib")


# EXPRESSION AND MIDDLE

def test_expression():
    assert verilog.expression("A & !A_N", "w") == "A & ~A_N"
    assert verilog.expression("!(A | B) ^ C", "w") == "~(A | B) ^ C"
    assert verilog.expression("A", "w") == "A"


def test_expression_refuses_a_postfix_complement():
    with pytest.raises(VerilogError, match="w: a postfix complement in \"A & A_N'\" is not written"):
        verilog.expression("A & A_N'", "w")


@pytest.mark.parametrize("function", ["A + B", "A * B", "A & $B"])
def test_expression_refuses_other_operators(function):
    with pytest.raises(VerilogError, match="cannot write the function"):
        verilog.expression(function, "w")


def test_expression_refuses_an_implied_and():
    # Liberty reads "A B" as A & B; Verilog cannot read it at all
    with pytest.raises(VerilogError):
        verilog.expression("A !A_N", "w")


def test_middle():
    i1, i2 = [0.005, 0.015, 0.04], [2.0, 10.0, 30.0]
    assert lib.middle([[1, 2, 3], [4, 5, 6], [7, 8, 9]], i1, i2, "w") == (5, 0.015, 10.0)
    assert lib.middle([[1, 2, 3, 4, 5]] * 3, i1, [1, 2, 3, 4, 5], "w") == (3, 0.015, 3)


@pytest.mark.parametrize("rows", [[[1, 2], [3, 4]], [[1, 2, 3], [4, 5, 6]], [[1, 2], [3, 4], [5, 6]],
                                  [[1, 2, 3], [4, 5], [7, 8, 9]]])
def test_middle_refused(rows):
    i1 = [float(k) for k in range(len(rows))]
    i2 = [float(k) for k in range(len(rows[0]))]
    with pytest.raises(lib.LibertyError, match="^w: "):
        lib.middle(rows, i1, i2, "w")


# MODULE

EXPECTED = """\
// gripe_efbuf_1: written by python3 -m gripe.views.verilog from test.lib; do not edit
`timescale 1ns/10fs
`celldefine
module gripe_efbuf_1 (A_N, A, Y_N, Y, VB);
  input A_N, A, VB;
  output Y_N, Y;
  assign Y_N = A_N & ~A;
  assign Y = A & ~A_N;

  // delays: the middle point of the Liberty tables (slew by load)
  specify
    (A_N => Y_N) = (0.51100, 0.61100);
    (A => Y_N) = (0.71100, 0.81100);
    (A_N => Y) = (0.31100, 0.41100);
    (A => Y) = (0.11100, 0.21100);
  endspecify
endmodule
`endcelldefine
"""


def test_module():
    _, top = liberty()
    assert verilog.module(CELL, ["A_N", "A", "Y_N", "Y", "VB"], DIRECTIONS, top, "test.lib") == EXPECTED


def test_module_missing_cell():
    _, top = liberty()
    with pytest.raises(VerilogError, match="test.lib: no cell gripe_chef_1"):
        verilog.module("gripe_chef_1", ["A", "A_N", "Y", "Y_N", "VB"], DIRECTIONS, top, "test.lib")


def test_module_missing_pin():
    _, top = liberty()
    with pytest.raises(VerilogError, match="test.lib: cell gripe_efbuf_1 has no pin Z"):
        verilog.module(CELL, ["A", "A_N", "Y", "Y_N", "VB", "Z"], dict(DIRECTIONS, Z="OUTPUT"), top,
                       "test.lib")


def test_module_arc_from_a_pin_not_among_the_ports():
    _, top = liberty()
    with pytest.raises(VerilogError):
        verilog.module(CELL, ["A", "Y", "Y_N", "VB"], DIRECTIONS, top, "test.lib")


# MAIN

def test_main(tmp_path, capsys):
    text, _ = liberty()
    path = tmp_path / "gripe_tt.lib"
    path.write_text(text)
    assert verilog.main([str(path), "--out", str(tmp_path / "v"), CELL]) == 0
    model = (tmp_path / "v" / f"{CELL}.v").read_text()
    assert f"module {CELL} (A, A_N, Y, Y_N, VB);" in model
    assert "    (A => Y) = (0.11100, 0.21100);" in model
    assert "1 model(s)" in capsys.readouterr().out


def test_main_missing_liberty(tmp_path, capsys):
    assert verilog.main([str(tmp_path / "missing.lib"), "--out", str(tmp_path / "v"), CELL]) == 2
    err = capsys.readouterr().err
    assert err.startswith("verilog: cannot write: ") and "missing.lib: cannot read" in err
    assert not (tmp_path / "v").exists()


def test_main_unknown_cell(tmp_path, capsys):
    text, _ = liberty()
    path = tmp_path / "gripe_tt.lib"
    path.write_text(text)
    assert verilog.main([str(path), "--out", str(tmp_path / "v"), "gripe_nope_1"]) == 2
    assert "gripe_nope_1" in capsys.readouterr().err
