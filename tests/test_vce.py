"""The headroom check (gripe.spice.vce) and its operating-point reader
(gripe.spice.op), on our own cases in tests/cases/vce:

- six.spice + limits.raw: one device just past and one just inside each limit
  (1.401 / 1.399 V, 0.499 / 0.501 V conducting, 1.501 V at the high supply),
  and a floating-emitter device that is off (VCE 0.1 V, IC 5 uA);
- two.spice + order_a.raw / order_b.raw: unequal VCE in both orders;
- nan.raw, missing_node.raw, garbled.raw, empty.raw, garbled.spice,
  nodev.spice, one.spice (a schematic whose count differs): each must fail;
- latch_not_written.raw: a state record that the operating point does not show;
- bias_extracted_tt.spice + bias_extracted_tt_load1.raw: the netlist and the
  operating point of `signoff sim build/vce_try.toml bias_vce --corner tt`
  (extracted gripe_bias_1, state load1), cut down to what the hand
  calculation reads.

One test runs the whole check with ngspice on the schematics at tt and
compares it with docs/sizing.md.
"""
import re
from pathlib import Path

import pytest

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


# ---- limits ----------------------------------------------------------------

def test_limits_come_from_the_table():
    L = table.load().limits
    assert (LIM.vce_max_mv, LIM.vce_max_high_supply_mv, LIM.vce_min_mv, LIM.conducting_ua) == (
        L["vce_max_mv"], L["vce_max_high_supply_mv"], L["vce_min_mv"], L["conducting_ua"])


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


# ---- the netlist -----------------------------------------------------------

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


# ---- the operating point ---------------------------------------------------

def test_nan_fails():
    with pytest.raises(oplib.OpError, match=r"nan.raw: line 26: value is nan"):
        oplib.read(CASES / "nan.raw")


def test_missing_node_fails():
    with pytest.raises(oplib.OpError, match=r"missing_node.raw: line 8: no variable v\(xdut.e2\)"):
        judge("two.spice", [(S1, "missing_node.raw")])


def test_unparsed_line_fails():
    with pytest.raises(oplib.OpError, match=r"garbled.raw: line 21: unparsed value line"):
        oplib.read(CASES / "garbled.raw")


def test_empty_op_fails():
    with pytest.raises(oplib.OpError, match=r"empty.raw: line 1: empty file"):
        oplib.read(CASES / "empty.raw")


def test_missing_op_fails():
    with pytest.raises(oplib.OpError, match=r"absent.raw: line 0: cannot read"):
        oplib.read(CASES / "absent.raw")


# ---- states ----------------------------------------------------------------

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


# ---- the supply ------------------------------------------------------------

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


# ---- against a hand calculation and a second simulation --------------------

def test_extracted_vce_against_hand():
    """XQR of the extracted gripe_bias_1 at tt (state load1): its emitter node
    `ner` reaches RE's labelled end `ner__emitter0xt0` through the wire Rw1.
    The hand calculation: VCE = V(nc) - (V(ner__emitter0xt0) + IE x Rw1), IE = IC (1 + 1/beta),
    beta = 735 (docs/sizing.md, tt, 0.5 mA); the printed VCE must agree to
    0.15 mV, and lie one wire drop under the labelled net's."""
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


def test_schematic_against_sizing(tmp_path):
    """The whole check with ngspice on cells/*.spice at tt 3.3 V against the
    VCE table of docs/sizing.md (figures to 1 mV)."""
    import os
    m = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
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
