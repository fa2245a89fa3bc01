import copy
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest
import yaml

from gripe import table
from gripe.qa import deck, spacing
import storage_pair as sp

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "crosscheck" / "spacing.py"
STEP = 5
OBJECTS = f"SPC.a {sp.CELL} storage QS1/QS2"
REPORTED = "(limit none, reported, not judged; 2 collectors examined)"

# HAND VALUES
# The kit's collector bar is 1850 x 240 (-925..925 x 1010..1250 about the
# device's origin, below it when placed MX). The origins of QS1 and QS2 are
# 6700 apart at one height, so the bars are 6700 - 1850 = 4850 apart at their
# edges and 6700 at their centres, whichever side QS1 is on:
# - QS2 1000 higher or lower: dy 1000 - 240 = 760 at the edges,
#   sqrt(4850² + 760²) = 4909.19 dbu, and sqrt(6700² + 1000²) = 6774.22;
# - QS1 placed MX: its bar is 3750..3990, QS2's 6010..6250, so dy 2020,
#   sqrt(4850² + 2020²) = 5253.85, and centres 3870 and 6130, dy 2260,
#   sqrt(6700² + 2260²) = 7070.89.
# (edge dx, dy, µm; centre 2dx, 2dy, µm)
LEVEL = ((4850, 0, 4.85), (13400, 0, 6.7))
SHIFTED = ((4850, 760, 4.909), (13400, 2000, 6.774))
FLIPPED = ((4850, 2020, 5.254), (13400, 4520, 7.071))
DRAWINGS = {
    "level": ({}, LEVEL),
    "sides_swapped": ({"swap_sides": True}, LEVEL),
    "qs2_higher": ({"moves": {"QS2": (0, 1000)}}, SHIFTED),
    "qs2_lower": ({"moves": {"QS2": (0, -1000)}}, SHIFTED),
    "qs1_higher": ({"moves": {"QS1": (0, 1000)}}, SHIFTED),
    "qs1_flipped": ({"flip": ("QS1",)}, FLIPPED),
}


def figures(record):
    e, c = record["edge"], record["centre"]
    return (e["dx"], e["dy"], e["um"]), (c["dx_x2"], c["dy_x2"], c["um"])


def spacing_run(tmp_path, monkeypatch, **kw):
    runs, gds, table_path, _ = sp.judged(tmp_path, monkeypatch, ["SPC.a"], **kw)
    deck.write(tmp_path / "run", gds, sp.CELL, runs, "test")
    return runs[0], gds, tmp_path / "run" / f"{sp.CELL}.findings.json", table_path


def one_line(text):
    assert text and "\n" not in text and "Traceback" not in text, text
    return text


# ---- THE DECK

@pytest.mark.parametrize("name", list(DRAWINGS))
def test_storage_distances(tmp_path, monkeypatch, name):
    drawing, want = DRAWINGS[name]
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, **drawing)
    assert rr.status == "reported" and deck.exit_code([rr]) == 0
    assert figures(rr.extra["storage"]) == want
    (edge_dx, edge_dy, edge_um), (cx2, cy2, centre_um) = want
    assert [r.line() for r in rr.results] == [
        f"{OBJECTS}: edge distance {edge_um:.3f} µm (dx {edge_dx}, dy {edge_dy} dbu) {REPORTED}",
        f"{OBJECTS}: centre distance {centre_um:.3f} µm (dx {cx2 // 2}, dy {cy2 // 2} dbu) {REPORTED}"]
    assert all(r.passed for r in rr.results)


def test_the_collector_is_the_bar_under_the_c_label(tmp_path, monkeypatch):
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, flip=("QS1",))
    x1, x2 = sp.AXIS - sp.HALF_PITCH, sp.AXIS + sp.HALF_PITCH
    assert rr.extra["storage"]["collectors"] == [
        {"device": "QS1", "box": [x1 - 925, sp.Y - 1250, x1 + 925, sp.Y - 1010]},
        {"device": "QS2", "box": [x2 - 925, sp.Y + 1010, x2 + 925, sp.Y + 1250]}]


@pytest.mark.parametrize("device, dx, change", [
    ("QS1", -STEP, STEP), ("QS1", STEP, -STEP), ("QS2", STEP, STEP), ("QS2", -STEP, -STEP),
], ids=["qs1_away", "qs1_toward", "qs2_away", "qs2_toward"])
def test_one_grid_step(tmp_path, monkeypatch, device, dx, change):
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, moves={device: (dx, 0)})
    edge, centre = figures(rr.extra["storage"])
    assert edge[:2] == (sp.EDGE_DX + change, 0)
    assert centre[:2] == (2 * (sp.CENTRE_DX + change), 0)


@pytest.mark.parametrize("a, b, gap, centres", [
    ((0, 0, 100, 10), (150, 0, 250, 10), (50, 0), (300, 0)),
    ((0, 0, 100, 10), (0, 30, 100, 40), (0, 20), (0, 60)),
    ((0, 0, 100, 10), (130, 50, 230, 60), (30, 40), (260, 100)),
    ((0, 0, 100, 10), (50, 5, 150, 15), (0, 0), (100, 10)),
    ((0, 0, 100, 10), (60, 0, 61, 10), (0, 0), (21, 0)),
], ids=["beside", "above", "diagonal", "overlapping", "inside"])
def test_gap_and_centres_in_both_orders(a, b, gap, centres):
    a, b = db.Box(*a), db.Box(*b)
    for first, second in ((a, b), (b, a)):
        assert spacing.gap(first, second) == gap
        assert spacing.centres(first, second) == centres
    assert spacing.half(11) == "5.5" and spacing.half(10) == "5"


def test_findings_json_markdown_and_markers(tmp_path, monkeypatch):
    rr, gds, findings, _ = spacing_run(tmp_path, monkeypatch)
    record = json.loads(findings.read_text())["rules"]["SPC.a"]
    assert record["status"] == "reported" and record["limit"] is None
    assert record["storage"] == rr.extra["storage"]
    assert [r["limit"] for r in record["results"]] == ["none, reported, not judged"] * 2

    md = (findings.parent / f"{sp.CELL}.findings.md").read_text()
    assert "| SPC.a | reported | 2 collectors | 0 |" in md
    assert ("the storage pair's collector bars (Metal1 of the kit's npn13G2, dbu) are "
            "QS1 [5725, 6010, 7575, 6250], QS2 [12425, 6010, 14275, 6250]") in md
    assert ("| storage QS1/QS2 | edge distance 4.850 µm (dx 4850, dy 0 dbu); centre distance 6.700 µm "
            "(dx 6700, dy 0 dbu) | none, reported, not judged | reported |") in md

    markers = rdb.ReportDatabase("")
    markers.load(str(findings.parent / f"{sp.CELL}.lyrdb"))
    (cat,) = [c for c in markers.each_category() if c.name() == "SPC.a"]
    items = list(markers.each_item_per_category(cat.rdb_id()))
    assert len(items) == 2
    boxes = {str(v.box()) for v in items[0].each_value() if v.is_box()}
    assert boxes == {"(5.725,6.01;7.575,6.25)", "(12.425,6.01;14.275,6.25)"}


@pytest.mark.parametrize("omit, line, collectors", [
    (("QS1",), "1 declared device missing (QS1) (limit 0; 1 collectors examined)", ["QS2"]),
    (("QS2",), "1 declared device missing (QS2) (limit 0; 1 collectors examined)", ["QS1"]),
    (("QS1", "QS2"), "2 declared devices missing (QS1, QS2) (limit 0; 0 collectors examined)", []),
], ids=["without_qs1", "without_qs2", "without_both"])
def test_a_missing_storage_device_is_a_finding(tmp_path, monkeypatch, omit, line, collectors):
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, omit=omit)
    assert rr.status == "fail" and deck.exit_code([rr]) == 1
    assert [r.line() for r in rr.results] == [f"{OBJECTS}: {line}"]
    record = rr.extra["storage"]
    assert record["missing"] == list(omit) and record["edge"] is None and record["centre"] is None
    assert [c["device"] for c in record["collectors"]] == collectors


def test_a_cell_without_storage_has_no_subject(tmp_path, monkeypatch):
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, change=lambda c: c.pop("storage"))
    assert rr.status == "no subject" and rr.subject == "no storage pair is declared"
    assert deck.exit_code([rr]) == 0 and not rr.results


def test_a_storage_device_the_schematic_lacks_cannot_run(tmp_path, monkeypatch):
    def change(cell):
        cell["devices"]["QS3"] = dict(cell["devices"]["QS2"])
        cell["storage"] = ["QS1", "QS3"]
    rr, _, _, _ = spacing_run(tmp_path, monkeypatch, change=change)
    assert rr.status == "error" and deck.exit_code([rr]) == 2
    assert one_line(rr.error).endswith("declares QS3, which the schematic does not have")


def test_a_flattened_storage_device_cannot_run(tmp_path, monkeypatch):
    """Named by LVS, but no placement of the kit cell: it has no collector bar."""
    t = table.load(sp.table_path(tmp_path))
    gds = sp.build(tmp_path / f"{sp.CELL}.gds", t)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(sp.CELL)
    next(i for i in top.each_inst() if i.trans.disp.x < sp.AXIS).flatten()
    ly.write(str(gds))
    sp.schematic(tmp_path, monkeypatch)
    (rr,) = deck.run_cell(t, gds, sp.CELL, ["SPC.a"])
    assert rr.status == "error"
    assert "QS1 (TRANS at 6650,5225) has 0 Metal1 shapes of the kit's npn13G2 under its C label" \
        in one_line(rr.error)


@pytest.mark.parametrize("storage, says", [
    (["QS1"], "expected two different devices"),
    (["QS1", "QS1"], "expected two different devices"),
    (["QS1", "QX"], "QX is not a declared npn13G2"),
])
def test_the_table_refuses_a_garbled_storage(tmp_path, storage, says):
    with pytest.raises(table.TableError, match=f"cells.{sp.CELL}.storage: {says}"):
        table.load(sp.table_path(tmp_path, lambda c: c.update(storage=storage)))


def test_a_kit_library_has_no_subject(tmp_path):
    d = yaml.safe_load(table.DEFAULT_PATH.read_text())
    assert all(lib["subjects"]["SPC.a"] == "no subject" for lib in d["libraries"].values())
    d["libraries"]["sg13g2_stdcell"]["subjects"] = {**d["libraries"]["sg13g2_stdcell"]["subjects"],
                                                    "SPC.a": "every HBT"}
    path = tmp_path / "gripe.yaml"
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    with pytest.raises(table.TableError, match="subjects.SPC.a: 'every HBT' is not one of 'no subject'"):
        table.load(path)

    assert deck.library_main("sg13g2_stdcell", table.load(), tmp_path / "run", ["SPC.a"]) == 0
    report = json.loads((tmp_path / "run" / "sg13g2_stdcell.findings.json").read_text())
    assert {c["rules"]["SPC.a"]["status"] for c in report["cells"].values()} == {"no subject"}


# ---- THE GDSTK RECOMPUTATION

def crosscheck(gds, findings, table_path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--table", str(table_path), "--findings",
                           str(findings), *map(str, extra), str(gds)], capture_output=True, text=True)


def run_json(gds, findings, table_path, tmp_path):
    out = tmp_path / "crosscheck.json"
    p = crosscheck(gds, findings, table_path, "--out", out)
    assert p.returncode in (0, 1), p.stderr
    return p, json.loads(out.read_text())


def failing(result):
    return {c["check"] for c in result["checks"] if not c["passed"]}


@pytest.mark.parametrize("drawing, change", [
    ({}, 0), ({"swap_sides": True}, 0), ({"moves": {"QS2": (0, 1000)}}, None), ({"flip": ("QS1",)}, None),
    ({"moves": {"QS1": (-STEP, 0)}}, STEP), ({"moves": {"QS1": (STEP, 0)}}, -STEP),
    ({"moves": {"QS2": (STEP, 0)}}, STEP), ({"moves": {"QS2": (-STEP, 0)}}, -STEP),
], ids=["level", "sides_swapped", "qs2_higher", "qs1_flipped", "qs1_away", "qs1_toward", "qs2_away",
        "qs2_toward"])
def test_crosscheck_agrees_with_the_deck(tmp_path, monkeypatch, drawing, change):
    """The same boxes and distances, to the dbu; one grid step away or
    toward changes both distances by exactly 5 dbu."""
    rr, gds, findings, table_path = spacing_run(tmp_path, monkeypatch, **drawing)
    p, result = run_json(gds, findings, table_path, tmp_path)
    assert p.returncode == 0 and not failing(result), p.stderr
    deck_record = rr.extra["storage"]
    got = result["storage"]
    assert figures(got) == figures(deck_record)
    assert got["collectors"] == deck_record["collectors"]
    if change is not None:
        assert (got["edge"]["dx"], got["edge"]["dy"]) == (sp.EDGE_DX + change, 0)
        assert (got["centre"]["dx_x2"], got["centre"]["dy_x2"]) == (2 * (sp.CENTRE_DX + change), 0)


def edited(findings, edit):
    data = json.loads(findings.read_text())
    edit(data["rules"]["SPC.a"]["storage"])
    out = findings.with_name("edited.json")
    out.write_text(json.dumps(data))
    return out


def move_box(record, index, dx, dy):
    b = record["collectors"][index]["box"]
    b[:] = [b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy]


@pytest.mark.parametrize("edit, says", [
    (lambda r: move_box(r, 0, STEP, 0), "QS1 box [5730, 6010, 7580, 6250] is the C bar of 0 npn13G2"),
    (lambda r: move_box(r, 1, 0, -STEP), "QS2 box [12425, 6005, 14275, 6245] is the C bar of 0 npn13G2"),
    # the base bar of QS1: 1950 wide, below the emitter
    (lambda r: r["collectors"][0].update(box=[5675, 3740, 7625, 3980]), "is the C bar of 0 npn13G2"),
    (lambda r: r["collectors"][1].update(box=list(r["collectors"][0]["box"])),
     "the two boxes are the C bars of one placement"),
], ids=["qs1_box_right", "qs2_box_down", "base_bar", "same_bar_twice"])
def test_crosscheck_finds_a_box_that_is_no_collector(tmp_path, monkeypatch, edit, says):
    _, gds, findings, table_path = spacing_run(tmp_path, monkeypatch)
    p, result = run_json(gds, edited(findings, edit), table_path, tmp_path)
    assert failing(result) == {"collector QS1/QS2"}, p.stderr
    assert p.returncode == 1 and says in p.stderr, p.stderr


def test_crosscheck_of_a_pair_without_a_device(tmp_path, monkeypatch):
    _, gds, findings, table_path = spacing_run(tmp_path, monkeypatch, omit=("QS1",))
    p, result = run_json(gds, findings, table_path, tmp_path)
    assert failing(result) == {"measured QS1/QS2"} and p.returncode == 1
    assert p.stderr == (f"crosscheck SPC.a {sp.CELL} measured QS1/QS2: storage QS1/QS2: not measured: the "
                        "deck found 1 of its devices in the layout (missing: QS1)\n")
    assert result["storage"] is None


def test_crosscheck_of_a_cell_without_storage(tmp_path, monkeypatch):
    _, gds, findings, table_path = spacing_run(tmp_path, monkeypatch, change=lambda c: c.pop("storage"))
    p, result = run_json(gds, findings, table_path, tmp_path)
    assert p.returncode == 0 and result["storage"] is None and not result["checks"]


@pytest.mark.parametrize("case", ["missing GDS", "garbled GDS", "garbled JSON", "other cell", "no SPC.a",
                                  "garbled box", "garbled record", "no record", "record without storage",
                                  "other devices", "table storage garbled", "table without Metal1",
                                  "missing table"])
def test_an_input_it_cannot_use_exits_2(tmp_path, monkeypatch, case):
    _, gds, findings, table_path = spacing_run(tmp_path, monkeypatch)
    data = json.loads(findings.read_text())
    tdata = yaml.safe_load(table_path.read_text())
    text = None
    if case == "missing GDS":
        gds = tmp_path / "nothing.gds"
    elif case == "garbled GDS":
        cut = tmp_path / "cut.gds"
        cut.write_bytes(gds.read_bytes()[:3000])
        gds = cut
    elif case == "garbled JSON":
        text = json.dumps(data)[:-40]
    elif case == "other cell":
        data["cell"] = "gripe_chef_1"
    elif case == "no SPC.a":
        del data["rules"]["SPC.a"]
    elif case == "garbled box":
        data["rules"]["SPC.a"]["storage"]["collectors"][0]["box"] = [1, 2, 3]
    elif case == "garbled record":
        data["rules"]["SPC.a"]["storage"] = {"devices": "QS1/QS2"}
    elif case == "no record":
        data["rules"]["SPC.a"] = {"status": "error", "error": "no cell", "results": []}
    elif case == "record without storage":
        tdata["cells"][sp.CELL].pop("storage")
    elif case == "other devices":
        data["rules"]["SPC.a"]["storage"]["devices"] = ["QS2", "QS1"]
    elif case == "table storage garbled":
        tdata["cells"][sp.CELL]["storage"] = "QS1"
    elif case == "table without Metal1":
        tdata["kit"]["layers"].pop("Metal1")
    elif case == "missing table":
        table_path = tmp_path / "nothing.yaml"
    if case != "missing table":
        table_path.write_text(yaml.safe_dump(tdata, sort_keys=False))
    findings.write_text(text if text is not None else json.dumps(data))
    p = crosscheck(gds, findings, table_path)
    assert p.returncode == 2, p.stdout + p.stderr
    assert not p.stdout and len(p.stderr.splitlines()) == 1, p.stderr
    assert p.stderr.startswith("crosscheck SPC.a: cannot run: ")
