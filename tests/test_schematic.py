from pathlib import Path

import pytest

from gripe import table
from gripe.draw import schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "schematic"
DEVICES = {"Q1": {"type": "npn13G2"}, "R1": {"type": "rppd", "segments": 2},
           "RL": {"type": "rsil", "segments": 1}}


def fails(case, match, devices=DEVICES, cell="tcell"):
    with pytest.raises(schematic.SchematicError, match=match) as e:
        schematic.read(cell, devices, CASES / case)
    assert "\n" not in str(e.value)


def test_connections_of_a_small_cell():
    got = schematic.read("tcell", DEVICES, CASES / "good.spice")
    assert got == {"Q1": {"C": "Y", "B": "A", "E": "e1"}, "R1": {"a": "e1", "b": "VEE"},
                   "RL": {"a": "VCC", "b": "Y"}}


def test_garbled_schematic_fails():
    fails("garbled.spice", r"garbled.spice: line 5: unparsed line: -- tail resistor")


def test_missing_schematic_fails():
    fails("absent.spice", r"absent.spice: line 0: cannot read")


def test_other_cell_fails():
    fails("good.spice", r"good.spice: line 0: no .subckt other", cell="other")


def test_table_device_missing_fails():
    devices = dict(DEVICES, Q2={"type": "npn13G2"})
    fails("good.spice", r"good.spice: line 2: Q2 is not an npn13G2 of tcell", devices)


def test_device_not_in_table_fails():
    fails("extra.spice", r"extra.spice: line 4: devices not in the table: XQ2")


def test_bodies_not_in_series_fail():
    fails("notseries.spice", r"notseries.spice: line 5: XR1_1 and XR1_2 are not in series")


def test_bare_spice_element_fails():
    fails("bare.spice", r"bare.spice: line 7: R2 is not an instance of a kit device")


def test_npn_without_substrate_fails():
    fails("nodes.spice", r"nodes.spice: line 3: npn13G2 XQ1 has 3 nodes, not 4")


def test_wrong_segment_count_fails():
    devices = dict(DEVICES, R1={"type": "rppd", "segments": 3})
    fails("good.spice", r"good.spice: line 2: R1_3 is not a rppd body of tcell", devices)


def test_library_schematics_match_the_table():
    t = table.load()
    for cell in ("gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1"):
        devices = t.cell(cell)["devices"]
        assert set(schematic.read(cell, devices)) == set(devices)
