import copy
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
import yaml

from gripe.qa import deck
import storage_pair as sp
from test_qa_cases import CASES, MANIFEST

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "crosscheck" / "symmetry.py"
TABLE = ROOT / "rules" / "gripe.yaml"
CELLS = ("gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1", "gripe_dlatch_1",
         "gripe_fill_1", "gripe_fill_2", "gripe_fill_4", "gripe_fill_8")
STEP = 5

# Own checks that fail on a damaged copy. A longer body, a nudged body and a
# turned HBT have windows that are no longer mirror images; a flattened
# npn13G2 is no placement of the kit cell, so its window holds no device.
OWN_FAILURES = {
    "sym_nudge_left": {"mirror R2P/R2N"},
    "sym_nudge_right": {"mirror R2P/R2N"},
    "mat_longer": {"mirror RFP/RFN"},
    "mat_shorter": {"mirror RFP/RFN"},
    "pair_device_rotated": {"mirror QF1/QF2"},
    "hbt_flattened": {"device QF1/QF2"},
    # both devices deleted: no window is left to judge, which the recomputation says
    "pair_missing_both": {"window Q5/Q6"},
    # QS1 one step off its mirror position: its ring now reaches into the
    # neighbour's window (QD1's moving away, QS2's moving toward)
    "spc_away": {"mirror QS1/QS2", "device QS1/QS2", "device QD1/QD2"},
    "spc_toward": {"mirror QS1/QS2", "device QS1/QS2"},
    # Q1B mirrored: the comparison pairs two tail units' resistors with bodies
    # of other sizes, and the units left pair across the group off their
    # mirror positions
    "unit_mirrored": {"mirror RCT1", "mirror RET1"},
}


# HELPERS
def gripe(copy_dir, *args):
    env = {**os.environ, "PYTHONPATH": str(copy_dir)}
    return subprocess.run([sys.executable, "-m", "gripe", *args], cwd=copy_dir, env=env,
                          capture_output=True, text=True)


def deck_run(copy_dir, cell):
    """Builds a cell in a project copy and runs the deck's SYM.a and SYM.b on it."""
    b = gripe(copy_dir, "build", cell, "--out", "build/gds")
    assert b.returncode == 0, b.stderr
    gds = copy_dir / "build" / "gds" / f"{cell}.gds"
    q = gripe(copy_dir, "qa", "--rule", "SYM.a", "--rule", "SYM.b", "--cell", cell, str(gds),
              "--run-dir", "build/qa")
    findings = copy_dir / "build" / "qa" / f"{cell}.findings.json"
    assert findings.is_file(), q.stdout + q.stderr
    return gds, findings


def crosscheck(gds, findings, *extra, table=TABLE, cell=None):
    args = [sys.executable, str(SCRIPT), "--table", str(table), "--findings", str(findings)]
    if cell:
        args += ["--cell", cell]
    return subprocess.run(args + [*map(str, extra), str(gds)], capture_output=True, text=True)


def run_json(gds, findings, tmp_path, **kw):
    out = tmp_path / "crosscheck.json"
    p = crosscheck(gds, findings, "--out", out, **kw)
    assert p.returncode in (0, 1), p.stderr
    return p, json.loads(out.read_text())


def failing(result):
    return {c["check"] for c in result["checks"] if not c["passed"]}


def assert_agrees(findings, result):
    rules = json.loads(findings.read_text())["rules"]
    sym = rules["SYM.a"]
    assert sym["status"] in ("pass", "fail", "no subject"), sym["error"]
    assert result["whole_cell"]["areas"] == sym["whole_cell"]["areas"]
    # a missing device's line has no layer: the recomputation checks its names only
    want = {(r["objects"], r["layer"]): r["figure"] for r in sym["results"] if r["layer"]}
    got = {(f"pair {p['pair']}", layer): a for p in result["pairs"] for layer, a in p["areas"].items()}
    assert got == want

    spans = rules["SYM.b"]
    assert spans["status"] in ("pass", "fail", "no subject"), spans["error"]
    want = {(r["objects"], r["layer"]): r["figure"] for r in spans["results"]}
    got = {(f"span {s['span']}", layer): a for s in result["spans"] for layer, a in s["areas"].items()}
    if result["spans"]:
        got[("spans", "")] = result["spans_uncovered"]
    assert got == want


# DRAWN CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_drawn_cell_agrees_with_the_deck(project_copy, tmp_path, cell):
    gds, findings = deck_run(project_copy, cell)
    table = project_copy / "rules" / "gripe.yaml"
    p, result = run_json(gds, findings, tmp_path, table=table, cell=cell)
    assert_agrees(findings, result)
    assert p.returncode == 0 and not failing(result), p.stderr
    pairs = yaml.safe_load(table.read_text())["cells"][cell]["pairs"]
    assert len(result["pairs"]) == len(pairs)


# DAMAGED COPIES
@pytest.mark.parametrize("patch, cell", [pytest.param(c[0], c[1], id=c[0]) for c in MANIFEST])
def test_damaged_copy_agrees_with_the_deck(project_copy, tmp_path, patch, cell):
    p = subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / f"{patch}.patch")], cwd=project_copy,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    gds, findings = deck_run(project_copy, cell)
    p, result = run_json(gds, findings, tmp_path, table=project_copy / "rules" / "gripe.yaml", cell=cell)
    assert_agrees(findings, result)
    want = OWN_FAILURES.get(patch, set())
    assert failing(result) == want, p.stderr
    assert p.returncode == (1 if want else 0)
    assert len(p.stderr.splitlines()) == sum(not c["passed"] for c in result["checks"])
    if patch == "pair_missing_both":
        assert p.stderr == ("crosscheck SYM.a gripe_chef_1 window Q5/Q6: pair Q5/Q6: not judged: the deck "
                            "found none of its devices in the layout (missing: Q5, Q6), so it has no window\n")
        assert "Q5/Q6" not in {q["pair"] for q in result["pairs"]}


def test_every_expected_failure_names_a_listed_patch():
    assert set(OWN_FAILURES) <= {c[0] for c in MANIFEST}


# HAND VALUES
# A cell 10000 x 4000 (prBoundary), centre line x = 5000, and a stand-in
# npn13G2 (TRANS -500..500 x -600..900). Pair QA/QB: windows [1000, 1000,
# 3000, 3000] and [7000, 1000, 9000, 3000] with an HBT each, placed with
# x_reflection at (2000, 2000) and (8000, 2000), and one unpaired window
# [4500, 1100, 5500, 2600], exactly the extent of an HBT that sits in a
# wrapper cell turned by 180 degrees. The XOR is taken left of x = 5000 only:
#   Metal1 bars 200 x 1600 at x 1200 and 8605 (mirror 8600): slivers of
#     5 x 1600 on each side of the bar, 2 * 5 * 1600 = 16000 in the pair and
#     in the whole cell.
#   Metal2 box 4950..5150 x 30 across the line (mirror 4850..5050): the
#     band 4850..4950, 100 * 30 = 3000 (the same again lies right of the
#     line); a box 100 x 200 right of the line outside every window adds
#     20000 to the whole cell only.
#   Metal3 box 4900..5200 x 100 across the line at y 3500, above every
#     window: 100 * 100 = 10000 in the whole cell only.
#   Metal4 box 2900..3100 x 100 across window_a's right edge: the part
#     inside the window, 100 * 100 = 10000, in the pair; 200 * 100 = 20000
#     in the whole cell.
HAND_PAIR = {"Metal1": 2 * STEP * 1600, "Metal2": 100 * 30, "Metal4": 100 * 100}
HAND_WHOLE = {"Metal1": 2 * STEP * 1600, "Metal2": 100 * 30 + 100 * 200, "Metal3": 100 * 100,
              "Metal4": 200 * 100}
NESTED_BOX = [4500, 1100, 5500, 2600]    # the turned HBT: TRANS y -900..600 about y 2000


def layer(name):
    lay, dt = yaml.safe_load(TABLE.read_text())["kit"]["layers"][name]
    return {"layer": lay, "datatype": dt}


def hand_gds(path, boundary=True, magnification=1.0, corner=False):
    lib = gdstk.Library(unit=1e-9, precision=1e-9)
    hbt = lib.new_cell("npn13G2")
    hbt.add(gdstk.rectangle((-500, -600), (500, 900), **layer("TRANS")))
    hbt.add(gdstk.rectangle((-200, -300), (200, 600), **layer("Metal1")))
    wrap = lib.new_cell("wrap")
    wrap.add(gdstk.Reference(hbt, (300, 0)))
    top = lib.new_cell("handcell")
    if boundary:
        top.add(gdstk.rectangle((0, 0), (10000, 4000), **layer("prBoundary")))
    if corner:
        top.add(gdstk.rectangle((1195, 3900), (1300, 4000), **layer("Metal5")))
    top.add(gdstk.Reference(hbt, (2000, 2000), x_reflection=True, magnification=magnification))
    top.add(gdstk.Reference(hbt, (8000, 2000), x_reflection=True))
    top.add(gdstk.Reference(wrap, (5300, 2000), rotation=math.pi))
    for lname, box in (("Metal1", (1200, 1200, 1400, 2800)), ("Metal1", (8605, 1200, 8805, 2800)),
                       ("Metal2", (4950, 1500, 5150, 1530)), ("Metal2", (6000, 500, 6100, 700)),
                       ("Metal3", (4900, 3500, 5200, 3600)), ("Metal4", (2900, 1500, 3100, 1600))):
        top.add(gdstk.rectangle(box[:2], box[2:], **layer(lname)))
    lib.write_gds(str(path))
    return path


def hand_table(path, axis="centre", mirror=None):
    d = yaml.safe_load(TABLE.read_text())
    d["cells"] = {"handcell": {
        "devices": {n: {"type": "npn13G2", "nx": 1} for n in ("QA", "QB")},
        "pairs": [{"devices": ["QA", "QB"], "axis": axis}]}}
    if mirror is not None:
        d["cells"]["handcell"]["mirror"] = mirror
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    return path


def hand_findings(path, unpaired=NESTED_BOX):
    a = [1000, 1000, 3000, 3000]
    windows = [{"pair": "QA/QB", "axis_x2": 10000,
                "units": [{"a": "QA", "b": "QB", "window_a": a,
                           "window_b": [10000 - a[2], a[1], 10000 - a[0], a[3]]}],
                "unpaired": [{"device": "unnamed", "window": list(unpaired)}]}]
    path.write_text(json.dumps({"cell": "handcell", "rules": {"SYM.a": {"windows": windows}}}))
    return path


@pytest.fixture
def hand(tmp_path):
    return (hand_gds(tmp_path / "hand.gds"), hand_table(tmp_path / "hand.yaml"),
            hand_findings(tmp_path / "hand.json"))


def test_hand_values(hand, tmp_path):
    gds, table, findings = hand
    p, result = run_json(gds, findings, tmp_path, table=table)
    assert p.returncode == 0 and not failing(result), p.stderr
    assert result["whole_cell"]["window"] == [0, 0, 10000, 4000]
    whole = {n: a for n, a in result["whole_cell"]["areas"].items() if a}
    assert whole == HAND_WHOLE
    (pair,) = result["pairs"]
    assert {n: a for n, a in pair["areas"].items() if a} == HAND_PAIR
    details = [c["detail"] for c in result["checks"] if c["check"] == "device QA/QB"]
    assert any("holds npn13G2 at (5000, 2000)" in d for d in details), details


# SYM.b on the hand cell: 'whole' is the whole-cell figure. The span
# 2000..8000 about 5000 leaves out both Metal1 bars (1200..1400 and
# 8605..8805) and keeps the Metal2 boxes (3000 + 20000), the Metal3 box
# (10000) and the Metal4 box (200 x 100 = 20000, all of it inside the span);
# the HBTs at 2000 and 8000 are cut at the span's edges alike. The span
# leaves 0..2000 and 8000..10000 uncovered: 4000 dbu.
HAND_SPAN = {"Metal2": 100 * 30 + 100 * 200, "Metal3": 100 * 100, "Metal4": 200 * 100}


@pytest.mark.parametrize("mirror, areas, bare", [
    (["whole"], HAND_WHOLE, 0),
    ([{"range": [2000, 8000], "axis": 5000}], HAND_SPAN, 4000),
    ([{"range": [2000, 8000], "axis": 5000}, {"range": [0, 2000], "axis": 1000}], None, 2000),
])
def test_hand_values_of_the_spans(tmp_path, mirror, areas, bare):
    table = hand_table(tmp_path / "hand.yaml", mirror=mirror)
    p, result = run_json(hand_gds(tmp_path / "hand.gds"), hand_findings(tmp_path / "hand.json"), tmp_path,
                         table=table)
    assert [s["span"] for s in result["spans"]] == [
        "whole" if s == "whole" else f"{s['range'][0]}..{s['range'][1]}" for s in mirror]
    if areas is not None:
        assert {n: a for n, a in result["spans"][0]["areas"].items() if a} == areas
    assert result["spans_uncovered"] == bare


@pytest.mark.parametrize("span, said", [
    ({"range": [2000, 8005], "axis": 5000}, "not symmetric about its axis (x1 + x2 = 10005, twice the axis 10000)"),
    ({"range": [1995, 8000], "axis": 5000}, "not symmetric about its axis (x1 + x2 = 9995, twice the axis 10000)"),
    ({"range": [2000], "axis": 5000}, "is not 'whole' or a range and an axis"),
    ("half", "is not 'whole' or a range and an axis"),
])
def test_a_span_it_cannot_judge_exits_2(tmp_path, span, said):
    table = hand_table(tmp_path / "hand.yaml", mirror=[span])
    p = crosscheck(hand_gds(tmp_path / "hand.gds"), hand_findings(tmp_path / "hand.json"), table=table)
    assert p.returncode == 2 and said in p.stderr, p.stderr


@pytest.mark.parametrize("crossovers, says", [
    ([[4000, 0, 6000, 100], [4500, 50, 5500, 150]], "span 2000..8000: crossovers [4500, 50, 5500, 150] and "
                                                    "[4000, 0, 6000, 100] overlap"),
    ([[4000, 0, 6005, 100]], "span 2000..8000: crossover [4000, 0, 6005, 100] (Metal2 with Metal3): "
                             "x1 + x2 = 10005, axis_x2 10000"),
], ids=["overlapping", "off_axis"])
def test_a_span_crossover_off_its_axis_or_overlapping_is_flagged(tmp_path, crossovers, says):
    span = {"range": [2000, 8000], "axis": 5000,
            "crossover": [{"box": b, "swap": ["Metal2", "Metal3"]} for b in crossovers]}
    table = hand_table(tmp_path / "hand.yaml", mirror=[span])
    p, result = run_json(hand_gds(tmp_path / "hand.gds"), hand_findings(tmp_path / "hand.json"), tmp_path,
                         table=table)
    assert failing(result) == {"span 2000..8000"} and p.returncode == 1, p.stderr
    assert says in p.stderr, p.stderr


@pytest.mark.parametrize("axis, fails", [(5000, set()), ("centre", {"axis QA/QB"})])
def test_without_prboundary_the_cell_box_is_the_window(tmp_path, axis, fails):
    gds = hand_gds(tmp_path / "hand.gds", boundary=False, corner=True)
    p, result = run_json(gds, hand_findings(tmp_path / "hand.json"), tmp_path,
                         table=hand_table(tmp_path / "hand.yaml", axis=axis))
    # from the Metal5 corner at x 1195 to the Metal1 bar at 8805: centre line 5000
    assert result["whole_cell"]["window"] == [1195, 500, 8805, 4000]
    assert failing(result) == fails, p.stderr


def test_an_off_grid_centre_line_cannot_run(tmp_path):
    # without the corner the shapes span 1200..8805, so the line is at 5002.5
    gds = hand_gds(tmp_path / "hand.gds", boundary=False)
    p = crosscheck(gds, hand_findings(tmp_path / "hand.json"),
                   table=hand_table(tmp_path / "hand.yaml", axis=5000))
    assert p.returncode == 2 and "off the dbu grid" in p.stderr, p.stderr


def test_a_magnified_placement_leaves_a_fraction_and_cannot_run(tmp_path):
    gds = hand_gds(tmp_path / "hand.gds", magnification=1.0025)
    p = crosscheck(gds, hand_findings(tmp_path / "hand.json"), table=hand_table(tmp_path / "hand.yaml"))
    assert p.returncode == 2 and "not a whole number of dbu" in p.stderr, p.stderr


# OWN CHECKS AT THEIR LIMITS
@pytest.mark.parametrize("axis, passed", [(5000, True), (5000 + STEP, False), (5000 - STEP, False)])
def test_an_axis_one_step_off_the_table_is_flagged(tmp_path, axis, passed):
    gds = hand_gds(tmp_path / "hand.gds")
    p, result = run_json(gds, hand_findings(tmp_path / "hand.json"), tmp_path,
                         table=hand_table(tmp_path / "hand.yaml", axis=axis))
    assert failing(result) == (set() if passed else {"axis QA/QB"}), p.stderr


@pytest.mark.parametrize("window, passed", [
    (NESTED_BOX, True),
    ([4500 + STEP, 1100, 5500, 2600], False),
    ([4500, 1100 + STEP, 5500, 2600], False),
    ([4500, 1100, 5500 - STEP, 2600], False),
    ([4500, 1100, 5500, 2600 - STEP], False),
])
def test_a_turned_nested_hbt_must_lie_wholly_inside(tmp_path, window, passed):
    p, result = run_json(hand_gds(tmp_path / "hand.gds"), hand_findings(tmp_path / "hand.json", window),
                         tmp_path, table=hand_table(tmp_path / "hand.yaml"))
    assert failing(result) == (set() if passed else {"device QA/QB"}), p.stderr


@pytest.fixture(scope="module")
def efbuf(tmp_path_factory):
    """gripe_efbuf_1 built and judged once in a copy of its own."""
    d = tmp_path_factory.mktemp("efbuf")
    for part in ("gripe", "rules", "cells", "block"):
        shutil.copytree(ROOT / part, d / part, ignore=shutil.ignore_patterns("__pycache__"))
    gds, findings = deck_run(d, "gripe_efbuf_1")
    return gds, json.loads(findings.read_text())


def edited_run(efbuf, tmp_path, edit):
    gds, data = efbuf
    data = copy.deepcopy(data)
    edit({w["pair"]: w for w in data["rules"]["SYM.a"]["windows"]})
    path = tmp_path / "findings.json"
    path.write_text(json.dumps(data))
    return run_json(gds, path, tmp_path)


@pytest.mark.parametrize("dx, dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_a_window_b_one_step_off_the_mirror_is_flagged(efbuf, tmp_path, dx, dy):
    def shift(w):
        b = w["RCT1/RCT2"]["units"][0]["window_b"]
        b[:] = [b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy]
    p, result = edited_run(efbuf, tmp_path, shift)
    assert failing(result) == {"mirror RCT1/RCT2"}, p.stderr
    assert p.returncode == 1 and "mirror RCT1/RCT2" in p.stderr


def unpaired(window, device="QF1"):
    def add(w):
        w["QF1/QF2"]["unpaired"].append({"device": device, "window": window})
    return add


# QF1 is placed at (26860, 4230): its TRANS spans 24410..29310 x 1800..7110
# and the kit cell 23510..30210 x 900..8010; QF2's TRANS starts at x 30210.
@pytest.mark.parametrize("window, detail", [
    ([23510, 900, 30210, 8010], "holds npn13G2 at (26860, 4230)"),
    ([23510 + STEP, 900, 30210, 8010], "reaches outside"),
    ([23510, 900, 30210, 8010 - STEP], "reaches outside"),
    ([29310, 1800, 29400, 7110], "holds no device"),
    ([29310 - STEP, 1800, 29400, 7110], "reaches outside"),
    ([23510, 8100, 30210, 8200], "holds no device"),
    ([23510, 900, 36010, 8010], "holds 2 devices: npn13G2 at (26860, 4230), npn13G2 at (32660, 4230)"),
    ([3330, 900, 11720, 9495], "holds 2 devices: npn13G2 at (6680, 4680), rppd body"),
])
def test_a_unit_window_holds_exactly_one_device_wholly(efbuf, tmp_path, window, detail):
    p, result = edited_run(efbuf, tmp_path, unpaired(window))
    checks = [c for c in result["checks"] if c["check"] == "device QF1/QF2" and "unpaired" in c["detail"]]
    assert len(checks) == 1 and detail in checks[0]["detail"], checks
    assert failing(result) == (set() if detail.startswith("holds npn13G2") else {"device QF1/QF2"})


def test_a_unit_of_another_pair_is_flagged(efbuf, tmp_path):
    def rename(w):
        w["QF1/QF2"]["units"][0]["a"] = "QT1A"
    p, result = edited_run(efbuf, tmp_path, rename)
    assert failing(result) == {"names QF1/QF2"}, p.stderr


def test_an_axis_one_step_off_the_boundary_centre_is_flagged(efbuf, tmp_path):
    def move(w):
        w["QF1/QF2"]["axis_x2"] += 2 * STEP
    p, result = edited_run(efbuf, tmp_path, move)
    assert "axis QF1/QF2" in failing(result), p.stderr


# INPUTS THAT MUST FAIL
def broken_table(tmp_path, change):
    d = yaml.safe_load(TABLE.read_text())
    change(d)
    path = tmp_path / "broken.yaml"
    path.write_text(yaml.safe_dump(d, sort_keys=False))
    return path


@pytest.mark.parametrize("case", ["missing GDS", "garbled GDS", "garbled JSON", "no windows", "deck error",
                                  "cell not in table", "cell not in GDS", "layer missing", "missing table",
                                  "other cell", "pair missing", "garbled window", "garbled pair in table"])
def test_an_input_it_cannot_use_exits_2(efbuf, tmp_path, case):
    gds, data = efbuf
    data = copy.deepcopy(data)
    findings, table, cell = tmp_path / "findings.json", TABLE, None
    text = None
    if case == "missing GDS":
        gds = tmp_path / "nothing.gds"
    elif case == "garbled GDS":
        gds = tmp_path / "cut.gds"
        gds.write_bytes(efbuf[0].read_bytes()[:3000])
    elif case == "garbled JSON":
        text = json.dumps(data)[:-40]
    elif case == "no windows":
        del data["rules"]["SYM.a"]["windows"]
    elif case == "deck error":
        data["rules"]["SYM.a"] = {"status": "error", "error": "no cell", "results": []}
    elif case == "cell not in table":
        cell = "gripe_nosuch_1"
    elif case == "cell not in GDS":
        cell = "gripe_chef_1"
    elif case == "layer missing":
        table = broken_table(tmp_path, lambda d: d["kit"]["layers"].pop("TRANS"))
    elif case == "missing table":
        table = tmp_path / "nothing.yaml"
    elif case == "other cell":
        data["cell"] = "gripe_chef_1"
    elif case == "pair missing":
        data["rules"]["SYM.a"]["windows"].pop()
    elif case == "garbled pair in table":
        table = broken_table(tmp_path, lambda d: d["cells"]["gripe_efbuf_1"]["pairs"][0].pop("axis"))
    elif case == "garbled window":
        data["rules"]["SYM.a"]["windows"][0]["units"][0]["window_a"] = [1, 2, 3]
    findings.write_text(text if text is not None else json.dumps(data))
    p = crosscheck(gds, findings, table=table, cell=cell)
    assert p.returncode == 2, p.stdout + p.stderr
    assert not p.stdout and len(p.stderr.splitlines()) == 1, p.stderr
    assert p.stderr.startswith("crosscheck SYM.a: cannot run: ")


# CROSSOVER
# The storage pair of tests/storage_pair.py with its Metal2/Metal3 crossover:
# the recomputation must give the deck's areas on a true crossover, on one
# drawn as a plain mirror image, with a Via2 off, with the box a step short,
# and without the crossover declared; the cell's one span, 'whole', takes
# the pair's crossover.
def crossover_case(tmp_path, monkeypatch, change=None, **kw):
    def with_span(cell):
        cell["mirror"] = ["whole"]
        if change:
            change(cell)
    runs, gds, table_path, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a", "SYM.b"], change=with_span, **kw)
    deck.write(tmp_path / "run", gds, sp.CELL, runs, "test")
    return gds, tmp_path / "run" / f"{sp.CELL}.findings.json", table_path


def narrower(cell):
    x1, y1, x2, y2 = sp.BOX
    cell["pairs"][0]["crossover"][0]["box"] = [x1 + STEP, y1, x2 - STEP, y2]


def lower_top(cell):
    x1, y1, x2, y2 = sp.BOX
    cell["pairs"][0]["crossover"][0]["box"] = [x1, y1, x2, y2 - STEP]


def via_off():
    wiring = {n: list(b) for n, b in sp.CROSSED.items()}
    x1, y1, x2, y2 = wiring["Via2"][0]
    wiring["Via2"][0] = (x1 - STEP, y1, x2 - STEP, y2)
    return wiring


@pytest.mark.parametrize("kw, layers", [
    ({}, set()),
    ({"crossover": False}, {"Metal2", "Metal3"}),
    ({"wiring": sp.PLAIN}, {"Metal2", "Metal3"}),
    ({"wiring": via_off()}, {"Via2"}),
    ({"change": narrower}, {"Metal2", "Metal3"}),
    ({"change": lower_top}, {"Metal2", "Metal3"}),
], ids=["crossed", "undeclared", "plain", "via_off", "narrower", "lower_top"])
def test_crossover_agrees_with_the_deck(tmp_path, monkeypatch, kw, layers):
    gds, findings, table = crossover_case(tmp_path, monkeypatch, **kw)
    p, result = run_json(gds, findings, tmp_path, table=table)
    assert_agrees(findings, result)
    assert p.returncode == 0 and not failing(result), p.stderr
    (pair,) = result["pairs"]
    assert {n for n, a in pair["areas"].items() if a} == layers
    (span,) = result["spans"]
    assert {n for n, a in span["areas"].items() if a} == layers
    want = json.loads(findings.read_text())["rules"]["SYM.a"]["windows"][0]["crossover"]
    assert pair["crossover"] == want == span["crossover"] and bool(want) == kw.get("crossover", True)


def edited_crossover(tmp_path, monkeypatch, edit_findings=None, edit_table=None):
    gds, findings, table = crossover_case(tmp_path, monkeypatch)
    if edit_findings:
        data = json.loads(findings.read_text())
        edit_findings(data["rules"]["SYM.a"]["windows"][0])
        findings.write_text(json.dumps(data))
    if edit_table:
        d = yaml.safe_load(table.read_text())
        edit_table(d["cells"][sp.CELL]["pairs"][0])
        table.write_text(yaml.safe_dump(d, sort_keys=False))
    return gds, findings, table


def shift_box(holder, dx):
    box = holder["crossover"][0]["box"]
    box[0] += dx
    box[2] += dx


@pytest.mark.parametrize("edit_findings, edit_table, says", [
    (lambda w: shift_box(w, STEP), None, "the findings' crossovers [([8005, 6500, 12005, 7700]"),
    (lambda w: w.pop("crossover"), None, "the findings' crossovers [], the table's"),
    (lambda w: w["crossover"][0].update(swap=["Metal3", "Metal2"]), None, "('Metal3', 'Metal2')"),
    (None, lambda p: shift_box(p, -STEP), "x1 + x2 = 19990, axis_x2 20000"),
    (None, lambda p: p["crossover"].append({"box": [9000, 7000, 11000, 8000], "swap": ["Metal4", "Metal5"]}),
     "against [8000, 6500, 12000, 7700]: they overlap"),
], ids=["findings_box_moved", "findings_without", "findings_swap_reversed", "table_off_axis",
        "table_overlap"])
def test_a_crossover_the_table_does_not_hold_is_flagged(tmp_path, monkeypatch, edit_findings, edit_table,
                                                        says):
    gds, findings, table = edited_crossover(tmp_path, monkeypatch, edit_findings, edit_table)
    p, result = run_json(gds, findings, tmp_path, table=table)
    # the span about the same axis takes the table's crossovers and flags them too
    assert failing(result) == {"crossover QS1/QS2"} | ({"span whole"} if edit_table else set()), p.stderr
    assert p.returncode == 1 and says in p.stderr, p.stderr


@pytest.mark.parametrize("edit_findings, edit_table", [
    (lambda w: w["crossover"][0].update(box=[8000, 6500, 12000]), None),
    (lambda w: w["crossover"][0].update(swap=["Metal2"]), None),
    (lambda w: w.update(crossover={"box": sp.BOX}), None),
    (None, lambda p: p["crossover"][0].update(swap=["Metal2", "Metal9"])),
    (None, lambda p: p["crossover"][0].pop("swap")),
], ids=["findings_box_of_three", "findings_one_layer", "findings_not_a_list", "table_unknown_layer",
        "table_without_swap"])
def test_a_garbled_crossover_exits_2(tmp_path, monkeypatch, edit_findings, edit_table):
    gds, findings, table = edited_crossover(tmp_path, monkeypatch, edit_findings, edit_table)
    p = crosscheck(gds, findings, table=table)
    assert p.returncode == 2, p.stdout + p.stderr
    assert not p.stdout and len(p.stderr.splitlines()) == 1, p.stderr
    assert p.stderr.startswith("crosscheck SYM.a: cannot run: ")
