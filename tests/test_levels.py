"""The level check of structural netlists: the routed block is clean; one
wrong connection, two drivers, an unknown pin and a garbled file are caught."""
import subprocess
import sys
from pathlib import Path

import pytest

from gripe import table
from gripe.levels import LevelError, check, parse_verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "levels"
T = table.load()


def test_the_block_is_clean():
    path = ROOT / T.block["verilog"]
    assert check(parse_verilog(path), T, path) == []


def test_ef_output_into_ef_input_is_caught():
    f = check(parse_verilog(CASES / "ef_into_ef.v"), T)
    assert f == ["LVL.a m: u_ef1.Y (ef) drives u_ef2.A (cml)",
                 "LVL.a m_n: u_ef1.Y_N (ef) drives u_ef2.A_N (cml)"]


def test_two_drivers_are_caught():
    f = check(parse_verilog(CASES / "two_drivers.v"), T)
    assert "LVL.b Y: 2 drivers (u_ef1.Y, u_ef2.Y)" in f


@pytest.mark.parametrize("case,msg", [("unknown_pin.v", "has no pin Q"),
                                      ("garbled.v", "no module"),
                                      ("missing.v", "cannot read")])
def test_cannot_run(case, msg):
    with pytest.raises(LevelError, match=msg):
        check(parse_verilog(CASES / case), T)


def test_command_exit_codes():
    run = lambda *a: subprocess.run([sys.executable, "-m", "gripe", "levels", *a], cwd=ROOT,
                                    capture_output=True, text=True)
    assert run().returncode == 0
    assert run(str(CASES / "ef_into_ef.v")).returncode == 1
    assert run(str(CASES / "garbled.v")).returncode == 2


def test_chef_into_chef_is_caught():
    """A CHEF output (cml) into a CHEF input (ef): both pins of the pair."""
    f = check(parse_verilog(CASES / "chef_into_chef.v"), T)
    assert f == ["LVL.a c1: u_chef1.Y (cml) drives u_chef2.A (ef)",
                 "LVL.a c1_n: u_chef1.Y_N (cml) drives u_chef2.A_N (ef)"]


def test_floating_inputs_are_caught():
    """An input left out of the instance and one connected to nothing."""
    f = check(parse_verilog(CASES / "floating_input.v"), T)
    assert f == ["LVL.c u_ef2.A: input not connected", "LVL.c u_ef2.A_N: input not connected"]


def test_net_with_no_driver_is_caught():
    f = check(parse_verilog(CASES / "no_driver.v"), T)
    assert f == ["LVL.b loose: 0 drivers (none)"]


def test_a_latch_clocked_at_cml_is_caught(tmp_path):
    """The block with latch 1's CLK taken from the CHEF stage's Y in place of Y."""
    text = (ROOT / T.block["verilog"]).read_text()
    assert T.block["levels"]["Q"] == T.block["levels"]["Q_N"] == "cml"
    assert text.count(".CLK(Y)") == 1
    wrong = tmp_path / "latch_at_cml.v"
    wrong.write_text(text.replace(".CLK(Y)", ".CLK(c1)"))
    assert check(parse_verilog(wrong), T) == ["LVL.a c1: u_chef.Y (cml) drives u_latch1.CLK (ef)"]
