import itertools
import math
import os
import re
import tomllib
from pathlib import Path

import pytest
import yaml

from gripe import table
from gripe.spice import op as oplib
from gripe.spice import vce

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vce"
LIM = vce.limits()
CONNS = {"A": "a", "B": "b", "VCC": "vcc", "VEE": "0"}
S1 = vce.State("s1", "first state")
S2 = vce.State("s2", "second state")


def cell(name, schematic=None):
    path = CASES / name
    sub, devs, _ = vce.cell_devices(path, "tcell", schematic or path)
    return sub, devs


def judge(netlist, raws, high=False):
    sub, devs = cell(netlist)
    ops = [(st, oplib.read(CASES / r)) for st, r in raws]
    rows, vmax, vmin = vce.judge(devs, sub, CONNS, ops, LIM, "tt 3.3 V", high)
    return {(r.device.lower(), r.state): r for r in rows}, vmax, vmin


# LIMITS

def test_limits_held_to_the_specification():
    """The rule table's VCE window against the specification's rows: the
    ceiling of every vce_max_v row at any supply, the ceiling of every
    vce_max_v row at the high supply and the floor of every vce_min_v row."""
    rules = yaml.safe_load((ROOT / "rules" / "gripe.yaml").read_text())["limits"]
    with open(vce.SPEC, "rb") as f:
        spec = tomllib.load(f)
    groups = {"vce_max_mv": [], "vce_max_high_supply_mv": [], "vce_min_mv": []}
    for r in spec["spec"]:
        if r["figure"].endswith(".vce_max_v"):
            groups["vce_max_high_supply_mv" if "at" in r else "vce_max_mv"].append((r, r["max"]))
        elif r["figure"].endswith(".vce_min_v"):
            groups["vce_min_mv"].append((r, r["min"]))
    for key, found in groups.items():
        assert found, key
        for r, volts in found:
            assert r["unit"] == "V" and round(volts * 1000, 6) == rules[key], (r["name"], key)
    benches = [{r["figure"].split(".")[0] for r, _ in found} for found in groups.values()]
    assert benches[0] == benches[1] == benches[2]
    for r, _ in groups["vce_max_high_supply_mv"]:
        assert set(r["at"]) == {"vdd"}, r["name"]
        assert all(vce.high_supply(r["at"]["vdd"], c["name"]) for c in spec["corner"]), r["name"]
    assert (LIM.vce_max_mv, LIM.vce_max_high_supply_mv, LIM.vce_min_mv) == (
        rules["vce_max_mv"], rules["vce_max_high_supply_mv"], rules["vce_min_mv"])


def test_just_past_and_just_inside_each_limit():
    rows, vmax, vmin = judge("six.spice", [(S1, "limits.raw")])
    v = {d: r.verdict for (d, _), r in rows.items()}
    assert v["xqa"].startswith("FLAG over 1.4")      # 1.401 V
    assert v["xqb"] == "ok"                          # 1.399 V
    assert v["xqc"].startswith("FLAG under 0.5")     # 0.499 V, 500 uA
    assert v["xqd"] == "ok"                          # 0.501 V, 500 uA
    assert v["xqf"].startswith("FLAG over 1.4")      # 1.501 V
    assert vmax == pytest.approx(1.501, abs=1e-9)
    assert vmin == pytest.approx(0.499, abs=1e-9)


def test_high_supply_ceiling():
    rows, vmax, _ = judge("six.spice", [(S1, "limits.raw")], high=True)
    v = {d: r.verdict for (d, _), r in rows.items()}
    assert v["xqa"] == "ok" and v["xqb"] == "ok"     # 1.401 and 1.399 V under 1.5 V
    assert v["xqf"].startswith("FLAG over 1.5")      # 1.501 V
    assert v["xqc"].startswith("FLAG under 0.5")     # the floor holds at every supply


def test_floating_emitter_off_device_not_flagged_for_floor():
    rows, _, vmin = judge("six.spice", [(S1, "limits.raw")])
    r = rows[("xqe", "s1")]
    assert r.vce == pytest.approx(0.1, abs=1e-9) and r.ic < 10e-6
    assert r.verdict == "ok (off)"
    assert vmin == pytest.approx(0.499, abs=1e-9)    # not 0.1: an off device is no floor case


def test_conducting_threshold():
    """Both devices under the floor: XQ1 at 9.99 uA is off, XQ2 at exactly the
    table's conducting current is flagged, and only XQ2 sets the least VCE."""
    rows, _, vmin = judge("two.spice", [(S1, "threshold.raw")])
    off, on = rows[("xq1", "s1")], rows[("xq2", "s1")]
    assert on.ic * 1e6 == pytest.approx(LIM.conducting_ua, abs=1e-9)
    assert off.ic == pytest.approx(9.99e-6, abs=1e-12) and off.vce == pytest.approx(0.29, abs=1e-9)
    assert off.verdict == "ok (off)"
    assert on.verdict.startswith("FLAG under 0.5")   # 0.30 V
    assert vmin == pytest.approx(0.30, abs=1e-9)


def test_just_inside_the_high_supply_ceiling():
    rows, vmax, _ = judge("two.spice", [(S1, "high.raw")], high=True)
    assert rows[("xq1", "s1")].verdict == "ok"                   # 1.499 V
    assert rows[("xq2", "s1")].verdict.startswith("FLAG over 1.5")   # 1.501 V
    assert vmax == pytest.approx(1.501, abs=1e-9)
    rows, _, _ = judge("two.spice", [(S1, "high.raw")])
    assert rows[("xq1", "s1")].verdict.startswith("FLAG over 1.4")   # the same 1.499 V at 3.3 V


@pytest.mark.parametrize("raws", [
    [(S1, "order_a.raw")], [(S1, "order_b.raw")],
    [(S1, "order_a.raw"), (S2, "order_b.raw")], [(S2, "order_b.raw"), (S1, "order_a.raw")]])
def test_worst_found_whichever_comes_first(raws):
    rows, vmax, vmin = judge("two.spice", raws)
    assert vmax == pytest.approx(1.30, abs=1e-9)
    assert vmin == pytest.approx(1.20, abs=1e-9)


def test_worst_over_states_in_both_orders():
    """The worst of one device over two states, the greater first or last."""
    sub, devs = cell("two.spice")
    a, b = oplib.read(CASES / "order_a.raw"), oplib.read(CASES / "order_b.raw")
    one = [d for d in devs if d.name == "XQ1"]
    for ops in ([(S1, a), (S2, b)], [(S2, b), (S1, a)]):
        _, vmax, vmin = vce.judge(one, sub, CONNS, ops, LIM, "tt 3.3 V", False)
        assert (vmax, vmin) == (pytest.approx(1.30, abs=1e-9), pytest.approx(1.20, abs=1e-9))


@pytest.mark.parametrize("figures", [
    *itertools.permutations([(1.30, 0.70), (1.20, 0.60), (1.25, 0.65)]),
    *itertools.permutations([(1.30, 0.60), (1.20, 0.70)])])
def test_chain_worst_in_every_order_of_members(figures):
    """The greatest and the least over a chain's members, each first, in the
    middle and last, held by one member or by two."""
    assert vce.chain_worst(figures) == (1.30, 0.60)


# NETLIST

def test_model_name_in_either_case():
    _, devs = cell("six.spice")
    assert [d.name for d in devs] == ["XQA", "XQB", "XQC", "XQD", "XQE", "XQF"]
    assert (devs[1].c, devs[1].b, devs[1].e) == ("cb", "B", "eb")


def test_zero_devices_fails():
    with pytest.raises(vce.VceError, match=r"nodev.spice: line 2: no npn13G2 found in tcell"):
        cell("nodev.spice")


def test_count_held_to_schematic():
    with pytest.raises(vce.VceError, match=r"holds 2 npn13G2, the schematic one.spice 1"):
        cell("two.spice", schematic=CASES / "one.spice")


def test_garbled_netlist_fails():
    with pytest.raises(vce.VceError, match=r"garbled.spice: line 4: unparsed line: .model broken"):
        cell("garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(vce.VceError, match=r"absent.spice: line 0: cannot read"):
        cell("absent.spice")


# OPERATING POINT

def test_nan_fails():
    with pytest.raises(oplib.OpError, match=r"nan.raw: line 25: value is nan"):
        oplib.read(CASES / "nan.raw")


def test_missing_node_fails():
    with pytest.raises(oplib.OpError, match=r"missing_node.raw: line 7: no variable v\(xdut.e2\)"):
        judge("two.spice", [(S1, "missing_node.raw")])


def test_unparsed_line_fails():
    with pytest.raises(oplib.OpError, match=r"garbled.raw: line 20: unparsed value line"):
        oplib.read(CASES / "garbled.raw")


def test_empty_op_fails():
    with pytest.raises(oplib.OpError, match=r"empty.raw: line 1: empty file"):
        oplib.read(CASES / "empty.raw")


def test_missing_op_fails():
    with pytest.raises(oplib.OpError, match=r"absent.raw: line 0: cannot read"):
        oplib.read(CASES / "absent.raw")


# STATES

LATCH_Q_HIGH = vce.State("q_high", "Q written high by a clock edge", confirm=[("q", "q_n", 0.2)])


def test_latch_state_not_written_detected():
    op = oplib.read(CASES / "latch_not_written.raw")
    with pytest.raises(vce.VceError, match=r"state q_high not shown: v\(q\) - v\(q_n\) = -0.4000 V"):
        vce.confirm_state(op, LATCH_Q_HIGH, 3.3)


def test_latch_state_written_confirmed():
    vce.confirm_state(oplib.read(CASES / "latch_written.raw"), LATCH_Q_HIGH, 3.3)


def test_state_at_another_supply_detected():
    with pytest.raises(vce.VceError, match=r"v\(vcc\) = 3.3000 V, not the supply 3.465 V"):
        vce.confirm_state(oplib.read(CASES / "latch_written.raw"), LATCH_Q_HIGH, 3.465)


# SUPPLY

@pytest.mark.parametrize("vdd,corner,high", [
    (3.465, "tt", True), (3.465, "ss", True), (3.3, "tt", False), (3.3, "ss", False),
    (3.135, "ss", False), (3.301, "tt", True)])
def test_high_supply_decision(vdd, corner, high):
    assert vce.high_supply(vdd, corner) is high


def test_unknown_corner_fails():
    with pytest.raises(vce.VceError, match=r"corner 'ff' is not one of the specification's"):
        vce.high_supply(3.3, "ff")


def test_garbled_spec_fails():
    with pytest.raises(vce.VceError, match=r"garbled.limits.toml: line 0: garbled TOML"):
        vce.high_supply(3.3, "tt", spec=CASES / "garbled.limits.toml")


def test_no_inputs_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert vce.main(["gripe_bias_1"]) == 2
    assert "no --netlist and no $SIGNOFF_NETLIST" in capsys.readouterr().err


def test_table_written(tmp_path):
    sub, devs = cell("six.spice")
    rows, _, _ = vce.judge(devs, sub, CONNS, [(S1, oplib.read(CASES / "limits.raw"))], LIM,
                           "tt 3.3 V", False)
    vce.write_table(rows, tmp_path / "t.csv")
    lines = (tmp_path / "t.csv").read_text().splitlines()
    assert lines[0] == "device,nets,vce_v,ic_ua,state,corner,verdict"
    assert lines[1] == "XQA,c=ca b=A e=ea,1.4010,500.00,s1,tt 3.3 V,FLAG over 1.4 V"


# AGAINST A HAND CALCULATION AND A SECOND SIMULATION

def test_extracted_vce_against_hand():
    """XQR at the operating point of the bias_vce bench at tt on the extracted
    gripe_bias_1, state load1, both cut down to what the hand calculation
    reads. The emitter node `ner` reaches RE's labelled end `ner__emitter0xt0`
    through the wire Rw1, so VCE = V(nc) - (V(ner__emitter0xt0) + IE x Rw1)
    with IE = IC (1 + 1/beta) and beta = 735 at 0.5 mA ("Sizing of the bias
    cell and the EF buffer", Reasoning). The printed VCE must agree to 0.15 mV
    and lie one wire drop under the labelled net's."""
    net = CASES / "bias_extracted_tt.spice"
    sub, devs, _ = vce.cell_devices(net, "gripe_bias_1", ROOT / "cells" / "gripe_bias_1.spice")
    op = oplib.read(CASES / "bias_extracted_tt_load1.raw")
    rows, _, _ = vce.judge(devs, sub, vce.FIXTURES["gripe_bias_1"].conns, [(S1, op)], LIM,
                           "tt 3.3 V", False)
    line = next(l for l in vce.format_rows(rows) if l.split()[0] == "XQR")
    printed = float(re.search(r"VCE\s+(\S+) V", line).group(1))
    rw = next(float(l.split()[3]) for l in net.read_text().splitlines()
              if l.split()[:3] == ["Rw1", "ner", "ner__emitter0xt0"])
    ie = op.ic("xdut.xqr") * (1 + 1 / 735)
    label = op.v("xdut.nc") - op.v("xdut.ner__emitter0xt0")
    hand = label - ie * rw
    assert rw == pytest.approx(13.5617)
    assert abs(printed - hand) < 0.15e-3, (printed, hand)
    assert label - printed == pytest.approx(ie * rw, abs=0.15e-3)   # about 6.8 mV


TT_HEADER = """* tt, written by tests/test_vce.py
.lib {m}/cornerMOSlv.lib mos_tt
.lib {m}/cornerRES.lib res_typ
.lib {m}/cornerCAP.lib cap_typ
.lib {m}/cornerHBT.lib hbt_typ
.option seed=1
.temp 25
.param vdd=3.3
"""


def test_schematic_against_sizing(tmp_path, monkeypatch):
    """The whole check with ngspice on the schematics at tt 3.3 V against the
    VCE table of "Sizing of the bias cell and the EF buffer" (Results), whose
    figures are given to 1 mV. That table was made with the CML level of the
    time (A = VCC, A_N = VCC - 0.4 V), so the run uses a copy of the rule
    table with that level."""
    rules = (ROOT / "rules" / "gripe.yaml").read_text()
    level = re.search(r'^  cml: \{high: "[^"]*", low: "[^"]*"\}', rules, re.M)
    assert level, "levels.cml not found in the rule table"
    old = tmp_path / "gripe.yaml"
    old.write_text(rules.replace(level.group(0), '  cml: {high: "vdd", low: "vdd - 0.4"}'))
    real = table.load
    monkeypatch.setattr(vce.table, "load", lambda path=None: real(old))
    m = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(m=m))
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "cells/gripe_bias_1.spice").read_text()
                     + (ROOT / "cells/gripe_efbuf_1.spice").read_text())
    want = {("gripe_efbuf_1", "XQF1", "A_high"): 0.879, ("gripe_efbuf_1", "XQF1", "A_low"): 1.275,
            ("gripe_efbuf_1", "XQF2", "A_high"): 1.275, ("gripe_efbuf_1", "XQF2", "A_low"): 0.879,
            ("gripe_efbuf_1", "XQT1A", "A_high"): 1.226, ("gripe_efbuf_1", "XQT1A", "A_low"): 0.838,
            ("gripe_efbuf_1", "XQT2B", "A_high"): 0.838, ("gripe_efbuf_1", "XQT2B", "A_low"): 1.226,
            ("gripe_bias_1", "XQR", "load1"): 1.073, ("gripe_bias_1", "XQH", "load1"): 1.021,
            ("gripe_bias_1", "XQR", "load8"): 1.075, ("gripe_bias_1", "XQH", "load8"): 0.947}
    got = {}
    for c in ("gripe_efbuf_1", "gripe_bias_1"):
        rows, vmax, vmin = vce.run(c, cells, header, tmp_path / c, 3.3, "tt", out=lambda s: None)
        got.update({(c, r.device, r.state): r.vce for r in rows})
        assert (tmp_path / c / f"vce_{c}.csv").is_file()
        assert all(r.verdict == "ok" for r in rows)
    for k, v in want.items():
        assert got[k] == pytest.approx(v, abs=1.5e-3), (k, got[k], v)


def _schematic_inputs(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    cells = tmp_path / "cells.spice"
    cells.write_text((ROOT / "cells/gripe_bias_1.spice").read_text()
                     + (ROOT / "cells/gripe_efbuf_1.spice").read_text())
    return cells, header


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    cells, header = _schematic_inputs(tmp_path, "* no models\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(vce.VceError, match=r"ngspice is not on PATH"):
        vce.run("gripe_efbuf_1", cells, header, tmp_path / "run", 3.3, "tt", out=lambda s: None)


def test_failed_simulation_fails(tmp_path):
    """A header with no models: ngspice cannot run the deck."""
    cells, header = _schematic_inputs(tmp_path, "* no models\n.param vdd=3.3\n")
    with pytest.raises(vce.VceError, match=r"vce_gripe_efbuf_1_A_high.log: line \d+: "):
        vce.run("gripe_efbuf_1", cells, header, tmp_path / "run", 3.3, "tt", out=lambda s: None)


def test_gmin_stepping_failure_and_recovery():
    """ngspice's dynamic gmin stepping may fail and true gmin stepping then
    complete: the operating point stands. A stepping failure with nothing
    completed after it, or any other failure, voids the run."""
    ok = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
          "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert vce.log_failure(ok) is None
    assert vce.log_failure(ok[:2]) == (2, "Warning: Dynamic gmin stepping failed")
    after = ok + ["Error: no convergence in transient"]
    assert vce.log_failure(after)[0] == 5
    assert vce.log_failure(["Warning: source stepping failed", "true gmin stepping completed"]) is None


def test_chain_instance_names_its_devices_and_reads_its_own_nodes():
    """A chain member other than the cell under test: its rows are named
    INSTANCE.DEVICE, and its nodes are read under its instance, so an
    operating point that lacks them fails rather than reading the DUT's."""
    sub, devs = cell("two.spice")
    op = oplib.read(CASES / "order_a.raw")
    rows, _, _ = vce.judge(devs, sub, CONNS, [(S1, op)], LIM, "tt 3.3 V", False, inst=vce.DUT)
    assert all("." not in r.device for r in rows)
    with pytest.raises(oplib.OpError):
        vce.judge(devs, sub, CONNS, [(S1, op)], LIM, "tt 3.3 V", False, inst="xdrv")


def test_chain_needs_a_chain_fixture(tmp_path):
    """--chain on a cell whose fixture is no chain cannot run."""
    cells, header = _schematic_inputs(tmp_path, "* no models\n.param vdd=3.3\n")
    with pytest.raises(vce.VceError, match="no chain"):
        vce.run("gripe_efbuf_1", cells, header, tmp_path / "run", 3.3, "tt", out=lambda s: None,
                chain=True)


def test_missing_pdk_root_fails(tmp_path, monkeypatch, capsys):
    cells, header = _schematic_inputs(tmp_path, "* no models\n.param vdd=3.3\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(vce.VceError, match=r"vce_gripe_efbuf_1_A_high.sp: line 0: PDK_ROOT is not set"):
        vce.run("gripe_efbuf_1", cells, header, tmp_path / "run", 3.3, "tt", out=lambda s: None)
    args = ["gripe_efbuf_1", "--netlist", str(cells), "--header", str(header),
            "--dir", str(tmp_path / "run"), "--vdd", "3.3", "--corner", "tt"]
    assert vce.main(args) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "PDK_ROOT is not set" in err


def test_chain_deck_places_every_member_once():
    """The chain's deck places exactly the members, each connected as listed."""
    fx = vce.FIXTURES["gripe_chef_1"]
    subs = {}
    for c in ("gripe_chef_1", "gripe_efbuf_1", "gripe_bias_1"):
        subs.update(vce.read_netlist(ROOT / "cells" / f"{c}.spice"))
    tbl = table.load()
    for state in fx.states(tbl):
        placed = [l for l in fx.lines(state, subs, tbl) if l[0] in "Xx"]
        assert placed == [vce.xline(i, subs[c], conns) for i, c, conns in fx.members()]
        assert len({l.split()[0].lower() for l in placed}) == len(placed)


def test_chain_on_the_schematics(tmp_path):
    """--chain at tt 3.3 V on the schematics: rows of every member, and the
    printed figures are the greatest VCE and the least conducting VCE of them."""
    m = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(m=m))
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text()
                             for c in ("gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1")))
    printed = []
    rows, vmax, vmin = vce.run("gripe_chef_1", cells, header, tmp_path / "run", 3.3, "tt",
                               out=printed.append, chain=True)
    tbl = table.load()
    for inst, c, _ in vce.FIXTURES["gripe_chef_1"].members():
        npn = [d for d, spec in tbl.cell(c)["devices"].items() if spec["type"] == "npn13G2"]
        prefix = "" if inst == vce.DUT else f"{inst}."
        mine = [r for r in rows if r.device.startswith(prefix) and "." not in r.device[len(prefix):]]
        assert len(mine) == 2 * len(npn), inst
    on = [r.vce for r in rows if r.ic * 1e6 >= LIM.conducting_ua]
    assert vmax == max(r.vce for r in rows) and vmin == min(on)
    assert f"vce_max_v = {vmax:.4f}" in printed and f"vce_min_v = {vmin:.4f}" in printed


# THE LATCH: STATES WRITTEN BY A CLOCK EDGE IN A TRANSIENT

LATCH_CELLS = ("gripe_bias_1", "gripe_efbuf_1", "gripe_dlatch_1")
DLATCH = vce.FIXTURES["gripe_dlatch_1"]


def test_transient_last_point_and_series():
    tran = oplib.read_tran(CASES / "tran_settled.raw")
    assert tran.v("xdut.c1") == 2.3 and tran.ic("xdut.xq2") == 4e-4
    assert tran.v_series("xdut.c1") == [2.3, 2.300049, 2.3]
    assert tran.times == [78e-9, 79e-9, 80e-9]


@pytest.mark.parametrize("name,message", [
    ("tran_nan.raw", r"tran_nan.raw: line 47: value is nan"),
    ("tran_time.raw", r"tran_time.raw: line 0: point 2: time 7.9e-08 s does not increase"),
    ("tran_short.raw", r"tran_short.raw: line \d+: 3 points, the header says 4"),
    ("tran_garbled.raw", r"tran_garbled.raw: line 36: unparsed value line"),
    ("order_a.raw", r"order_a.raw: line 3: plot is 'Operating Point', not 'Transient Analysis'"),
    ("absent.raw", r"absent.raw: line 0: cannot read")])
def test_transient_garbled_or_missing_fails(name, message):
    with pytest.raises(oplib.OpError, match=message):
        oplib.read_tran(CASES / name)


def test_transient_is_no_operating_point():
    with pytest.raises(oplib.OpError, match=r"plot is 'Transient Analysis', not 'Operating Point'"):
        oplib.read(CASES / "tran_settled.raw")


def test_transient_missing_node_fails():
    sub, devs = cell("two.spice")
    tran = oplib.read_tran(CASES / "tran_settled.raw")
    parts = [("xdrv", "tcell", sub, devs, CONNS)]
    with pytest.raises(oplib.OpError, match=r"no variable v\(xdrv.c1\)"):
        vce.confirm_settled(tran, S1, parts, DLATCH.SETTLED_UV)


@pytest.mark.parametrize("name,settled", [("tran_settled.raw", True), ("tran_unsettled.raw", False)])
def test_settled_just_inside_and_past(name, settled):
    """XQ1's VCE is 1.3 V at the first and last saved points and 49 or 51 uV
    above it in the middle: the limit is on the greatest change, not on the
    first against the last."""
    sub, devs = cell("two.spice")
    tran = oplib.read_tran(CASES / name)
    parts = [(vce.DUT, "tcell", sub, devs, CONNS)]
    if settled:
        vce.confirm_settled(tran, S1, parts, DLATCH.SETTLED_UV)
    else:
        with pytest.raises(vce.VceError, match=r"state s1 not settled: VCE of XQ1 moves 0.051 mV "
                                               r"over the last 2 ns, more than 50 uV"):
            vce.confirm_settled(tran, S1, parts, DLATCH.SETTLED_UV)


def test_every_latch_state_written_by_a_clock_edge():
    """Six states: each stored value, transparent and held with D equal and
    opposite. Every state starts transparent with D opposite to the value, so
    Q starts opposite; D takes the value while the latch holds, and the clock
    edge to transparent after that writes it."""
    states = DLATCH.states(table.load())
    assert [s.name for s in states] == ["q1_transparent", "q1_hold_d1", "q1_hold_d0",
                                        "q0_transparent", "q0_hold_d0", "q0_hold_d1"]
    for s in states:
        value, clock, data = s.sets["value"], s.sets["clock"], s.sets["data"]
        assert clock[0] == (0, 1) and data[0] == (0, 1 - value), s.name
        set_at = next(t for t, v in data if v == value)
        holding = [t for t, v in clock if v == 0 and t < set_at]
        write = [t for t, v in clock if v == 1 and t > set_at]
        assert holding and len(write) == 1, s.name
        assert (clock[-1][1] == 1) == s.name.endswith("transparent"), s.name
        final = int(s.name[-1]) if "hold" in s.name else value
        assert data[-1][1] == final, s.name


def test_latch_clock_is_the_ef_pair_and_data_the_cml_pair():
    """The latch's clock pins are at `ef`: CLK and CLK_N take exactly the table's
    `ef` pair, D and D_N exactly the `cml` pair, in every state (R9-2); no EF buffer
    stands between the sources and the pins."""
    tbl = table.load()
    ef = {round(tbl.level_offset("ef", side), 6) for side in ("high", "low")}
    cml = {round(tbl.level_offset("cml", side), 6) for side in ("high", "low")}
    subs = {"gripe_bias_1": vce.netlib.Subckt("gripe_bias_1", ["IREF", "VB", "VCC", "VEE"], [], "", 0),
            "gripe_dlatch_1": vce.netlib.Subckt("gripe_dlatch_1", ["D", "D_N", "CLK", "CLK_N", "Q",
                                                                   "Q_N", "VB", "VCC", "VEE"], [], "", 0)}
    for state in DLATCH.states(tbl):
        lines = DLATCH.lines(state, subs, tbl)
        sources = {l.split()[0]: l for l in lines if l.startswith(("VCK", "VD"))}
        for name, want in (("VCK", ef), ("VCK_N", ef), ("VD", cml), ("VD_N", cml)):
            levels = {round(float(v), 6) for v in re.findall(r"p (-?[\d.]+)", sources[name])}
            assert levels == want, (state.name, name, levels)
        assert "RCK ck CLK 50" in lines and "RCK_N ck_n CLK_N 50" in lines
        assert not any("gripe_efbuf_1" in l for l in lines), state.name


def _latch_inputs(tmp_path):
    m = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(m=m))
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "cells" / f"{c}.spice").read_text() for c in LATCH_CELLS))
    return cells, header


@pytest.mark.parametrize("name", ["q1_hold_d1", "q0_transparent"])
def test_latch_write_edge_that_never_comes_detected(name, tmp_path, monkeypatch):
    """A transient whose writing clock edge never comes: the latch keeps the
    opposite value it held from the start, and the check fails on Q."""
    state = next(s for s in DLATCH.states(table.load()) if s.name == name)
    state.sets["clock"] = [(t, v) for t, v in state.sets["clock"] if t < 600]
    monkeypatch.setattr(DLATCH, "states", lambda tbl: [state])
    cells, header = _latch_inputs(tmp_path)
    hi, lo = "q" if name.startswith("q1") else "q_n", "q_n" if name.startswith("q1") else "q"
    with pytest.raises(vce.VceError, match=rf"state {name} not shown: v\({hi}\) - v\({lo}\) = -0\.3"):
        vce.run("gripe_dlatch_1", cells, header, tmp_path / "run", 3.3, "tt", out=lambda s: None)


# the kit's npn13G2 model card at Nx = 1, 25 C (IS, NF, IKF, RE)
NPN_IS, NPN_NF, NPN_IKF, NPN_RE = 4.81e-17 * 0.25, 1.018, 0.009 * 0.25, 7.13 * 4
VT25 = 1.380649e-23 * 298.15 / 1.602176634e-19


def test_latch_on_the_schematic_against_hand(tmp_path):
    """All six states at tt 3.3 V on the schematics. Both stored values read
    as written: the storage device whose base is the high output takes the
    tail while holding, and the data device whose base is the high input
    while transparent. Their VCE against the level plan, with the tail
    I = 6 x 0.5 mA, the load RL from the kit's rppd sheet and end resistance
    and VBE at I from the model card: the on data device VCE = VBE + 0.04 V -
    I RL (D high is VCC - 0.04 V, its collector is the low output), the on
    storage device VBE - I RL (its base is the high output at VCC). Within
    40 mV: the hand leaves out self-heating, base resistance and the tail's
    error; a swapped state reads an off device (0.2 or 0.9 V and more) and a
    factor of two in the swing is 0.36 V."""
    cells, header = _latch_inputs(tmp_path)
    rows, vmax, vmin = vce.run("gripe_dlatch_1", cells, header, tmp_path / "run", 3.3, "tt",
                               out=lambda s: None)
    by = {(r.device, r.state): r for r in rows}
    assert len(rows) == 6 * 14 and all(r.verdict.startswith("ok") for r in rows)
    on_ua = 2000
    on = {("XQD1", "q1_transparent"), ("XQD2", "q0_transparent"),
          ("XQS1", "q1_hold_d1"), ("XQS1", "q1_hold_d0"),
          ("XQS2", "q0_hold_d0"), ("XQS2", "q0_hold_d1")}
    for dev in ("XQD1", "XQD2", "XQS1", "XQS2"):
        for s in ("q1_transparent", "q1_hold_d1", "q1_hold_d0",
                  "q0_transparent", "q0_hold_d0", "q0_hold_d1"):
            assert (by[(dev, s)].ic * 1e6 > on_ua) == ((dev, s) in on), (dev, s, by[(dev, s)].ic)

    tail = 6 * 0.5e-3
    load = table.load().cell("gripe_dlatch_1")["devices"]["RL1"]
    w, l = load["w"] / 1000, load["l"] / 1000
    rl = load["segments"] * (260 * l / w + 2 * 35 / w)     # RSRPPD, RCRPPD
    vbe = NPN_NF * VT25 * math.log(tail * (1 + tail / NPN_IKF) / NPN_IS) + tail * NPN_RE
    data_hand, storage_hand = vbe + 0.04 - tail * rl, vbe - tail * rl
    for dev, s in on:
        hand = data_hand if dev.startswith("XQD") else storage_hand
        assert abs(by[(dev, s)].vce - hand) < 0.040, (dev, s, by[(dev, s)].vce, hand)
    assert vmin <= min(by[k].vce for k in on)
    assert (tmp_path / "run" / "vce_gripe_dlatch_1.csv").is_file()


# The last point of a transient reached by a short step is dropped; a
# step of exactly the limit, or a series too short to spare one, is kept.
@pytest.mark.parametrize("last, kept", [(3.0, 3), (2.5, 3), (2.49, 2)])
def test_short_last_step_dropped(last, kept):
    from gripe.spice import op as oplib
    rows = [[1.0, 0.1], [2.0, 0.1], [last, 0.2]]
    t = oplib.Tran("made-up.raw", ["time", "v(q)"], rows, 1).without_short_end(0.5)
    assert len(t.times) == kept
    assert t.v("q") == (0.2 if kept == 3 else 0.1)


def test_short_last_step_needs_three_points():
    from gripe.spice import op as oplib
    t = oplib.Tran("made-up.raw", ["time", "v(q)"], [[1.0, 0.1], [1.01, 0.2]], 1)
    assert t.without_short_end(0.5).v("q") == 0.2
