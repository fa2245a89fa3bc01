import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import klayout.rdb as rdb
import pytest
import yaml

from gripe import cli, table
from gripe.qa import declared, deck, layout, matching, nx, symmetry
from gripe.qa.layout import CellLayout

import storage_pair as sp

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1",
         "gripe_fill_1", "gripe_fill_2", "gripe_fill_4", "gripe_fill_8")
RULES = ("SYM.a", "SYM.b", "MAT.a", "NX.a", "HBT.a", "RAIL.a", "PTAP.a", "SPC.a")
NAMED = ("SYM.a", "MAT.a", "NX.a", "SPC.a")
STEP = 5        # one step of the kit's drawing grid, dbu


# ---- HELPERS

@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    p = subprocess.run([sys.executable, "-m", "gripe", "build", *CELLS, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return out


@pytest.fixture(scope="module")
def rules():
    return table.load()


def edited(gds_dir, cell, edit, out):
    """A copy of a built cell with edit(layout, top) applied, as GDS."""
    ly = db.Layout()
    ly.read(str(gds_dir / f"{cell}.gds"))
    edit(ly, ly.cell(cell))
    ly.write(str(out))
    return out


def table_copy(tmp_path, change):
    d = yaml.safe_load(table.DEFAULT_PATH.read_text())
    change(d)
    p = tmp_path / "gripe.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return table.load(p)


def named(t, gds, cell, schematic=None):
    cl = CellLayout(t, gds, cell)
    missing, mismatched = cl.name_devices(schematic)
    return cl, missing, mismatched


def device(cl, name):
    return next(d for d in cl.hbts() + cl.bodies() if d.name == name)


def trans_boxes(ly, top):
    r = db.Region(top.begin_shapes_rec(ly.layer(26, 0)))
    r.merge()
    return sorted((p.bbox() for p in r.each()), key=lambda b: b.left)


def one_line(text):
    assert text and "\n" not in text and "Traceback" not in text, text
    return text


# ---- NETS

def test_metals_join_only_through_their_via(gds_dir, rules, tmp_path):
    """The table has no Via3: Metal4 drawn over the VB rail (Metal3) stays a
    net of its own."""
    def edit(ly, top):
        top.shapes(ly.layer(*rules.layer("Metal4"))).insert(db.Box(1000, 8600, 3000, 9000))
    gds = edited(gds_dir, "gripe_efbuf_1", edit, tmp_path / "gripe_efbuf_1.gds")
    cl = CellLayout(rules, gds, "gripe_efbuf_1")
    cl.extract()
    l2n = cl._l2n
    at = db.Point(2000, 8800)
    m3 = l2n.probe_net(l2n.layer_by_name("Metal3"), at)
    m4 = l2n.probe_net(l2n.layer_by_name("Metal4"), at)
    assert m3.expanded_name() == "VB"
    assert m4 is not None and m4.cluster_id != m3.cluster_id


# ---- CLEAN CELLS

@pytest.fixture(scope="module")
def clean_run(gds_dir, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("clean")
    code = cli.main(["qa", "--run-dir", str(run_dir), *(str(gds_dir / f"{c}.gds") for c in CELLS)])
    return code, run_dir


@pytest.mark.parametrize("cell", CELLS)
def test_clean_cell(cell, clean_run, gds_dir, rules):
    """Every drawn cell passes all four rules, and the comparison with its
    schematic leaves no device missing, mismatched or unnamed."""
    code, run_dir = clean_run
    assert code == 0
    found = json.loads((run_dir / f"{cell}.findings.json").read_text())
    assert found["exit"] == 0
    assert set(found["rules"]) == set(RULES)
    for rule, r in found["rules"].items():
        assert r["status"] in ("pass", "no subject"), (rule, r["error"])
    for rule in NAMED:
        assert found["rules"][rule]["lvs"] == {"missing": [], "mismatched": []}, rule
    hbts = [n for n, d in rules.cell(cell)["devices"].items() if d["type"] == "npn13G2"]
    assert found["rules"]["HBT.a"]["examined"] == len(hbts)

    cl, _, _ = named(rules, gds_dir / f"{cell}.gds", cell)
    names = sorted(d.name for d in cl.hbts() + cl.bodies())
    declared_names = sorted(n.upper() for dev, d in rules.cell(cell)["devices"].items()
                            for n in declared.body_names(dev, d))
    assert [n.upper() for n in names] == declared_names


# ---- SYM.a

def r2p_moved(gds_dir, rules, out, layer, shift):
    """The CHEF with one shape of R2P on a layer moved; returns the GDS and
    the shape's box before the move."""
    cl, _, _ = named(rules, gds_dir / "gripe_chef_1.gds", "gripe_chef_1")
    foot = device(cl, "R2P").footprint
    box = []

    def edit(ly, top):
        shapes = top.shapes(ly.layer(*rules.layer(layer)))
        hit = sorted((s for s in shapes.each() if s.bbox().overlaps(foot)),
                     key=lambda s: (s.bbox().left, s.bbox().bottom))
        box.append(hit[0].bbox())
        hit[0].transform(db.Trans(*shift))

    return edited(gds_dir, "gripe_chef_1", edit, out), box[0]


@pytest.fixture(scope="module")
def moved(gds_dir, rules, tmp_path_factory):
    """The GatPoly of R2P moved one grid step to the right."""
    out = tmp_path_factory.mktemp("sym") / "gripe_chef_1.gds"
    return r2p_moved(gds_dir, rules, out, "GatPoly", (STEP, 0))


def test_sym_one_step(moved, rules):
    """A body of height h moved by 5 dbu leaves an XOR of 2 * 5 * h against
    its mirror partner, on GatPoly only."""
    gds, foot = moved
    runs = deck.run_cell(rules, gds, "gripe_chef_1")
    assert deck.exit_code(runs) == 1
    by_rule = {rr.rule: rr for rr in runs}
    bad = [r for r in by_rule["SYM.a"].results if not r.passed]
    assert [(r.objects, r.layer) for r in bad] == [("pair R2P/R2N", "GatPoly")]
    assert bad[0].figure == 2 * STEP * foot.height() == 17600
    assert all(by_rule[r].status == "pass" for r in ("MAT.a", "NX.a", "HBT.a"))

    # at the limit and one past it
    cl, _, _ = named(rules, gds, "gripe_chef_1")
    cdef = rules.cell("gripe_chef_1")
    assert symmetry.run(cl, cdef, 17600).status == "pass"
    assert symmetry.run(cl, cdef, 17599).status == "fail"


@pytest.mark.parametrize("layer, shift, figure", [
    ("Cont", (STEP, 0), 2 * STEP * 160),
    # SalBlock is Sal.c wider than the body on each side; pSD encloses GatPoly by Rppd.b
    ("SalBlock", (0, STEP), 2 * STEP * (2000 + 2 * 200)),
    ("pSD", (0, STEP), 2 * STEP * (2000 + 2 * 180)),
])
def test_sym_other_shapes(layer, shift, figure, gds_dir, rules, tmp_path):
    """A head contact moved sideways, or the SalBlock that sets the body's
    length moved along it, is seen on its own layer; so is R2P's pSD."""
    gds, _ = r2p_moved(gds_dir, rules, tmp_path / "gripe_chef_1.gds", layer, shift)
    runs = deck.run_cell(rules, gds, "gripe_chef_1", ["SYM.a"])
    bad = [r for r in runs[0].results if not r.passed]
    assert [(r.objects, r.layer) for r in bad] == [("pair R2P/R2N", layer)]
    if figure is not None:
        assert bad[0].figure == figure


def test_marker_database(moved, rules, tmp_path):
    gds, foot = moved
    assert cli.main(["qa", "--cell", "gripe_chef_1", "--run-dir", str(tmp_path), str(gds)]) == 1
    report = rdb.ReportDatabase("")
    report.load(str(tmp_path / "gripe_chef_1.lyrdb"))
    cats = {c.name(): c for c in report.each_category()}
    assert set(cats) == set(RULES)
    assert {n: c.num_items() for n, c in cats.items()} == {**{r: 0 for r in RULES}, "SYM.a": 1, "SYM.b": 1}
    item = next(iter(report.each_item_per_category(cats["SYM.a"].rdb_id())))
    values = list(item.each_value())
    assert any(v.is_string() and "pair R2P/R2N GatPoly: XOR 17600" in v.string() for v in values)
    polys = [v.polygon() for v in values if v.is_polygon()]
    assert sum(p.area() for p in polys) == pytest.approx(17600e-6)
    edges = {foot.left, foot.right}
    assert {round(p.bbox().left * 1000) for p in polys} == edges
    # the span sees the same slivers
    item = next(iter(report.each_item_per_category(cats["SYM.b"].rdb_id())))
    values = list(item.each_value())
    assert any(v.is_string() and "span whole GatPoly: XOR 17600" in v.string() for v in values)
    polys = [v.polygon() for v in values if v.is_polygon()]
    assert sum(p.area() for p in polys) == pytest.approx(17600e-6)
    assert {round(p.bbox().left * 1000) for p in polys} == edges


# ---- SYM.a CROSSOVER

# The crossover of tests/storage_pair.py (box 8000..12000 x 6500..7700 about
# the axis at x 10000, tracks 200 wide at y 6500 and 7500, Via2 190 square),
# judged left of the axis:
# - not declared, each layer against its own mirror: Metal2 left is track a
#   to 9700 and track b to the axis, 340000 + 400000; the mirror image of the
#   right's Metal2 (the jog at 10400 and track b to 10500) is 300000, of which
#   140000 lies on it: 740000 + 300000 - 2 * 140000 = 760000, and Metal3 the
#   same by the crossover's own symmetry;
# - both tracks straight on Metal2 (a plain mirror image): 2 * 2000 * 200 on
#   Metal2 against no Metal3, and the reverse on Metal3;
# - a Via2 one step off: 2 * 5 * 190;
# - the box one step narrower each side leaves a strip 5 wide of both tracks
#   outside it, judged plainly: 2 * 5 * 200 per layer;
# - the box one step lower at its top leaves track b's top 5 outside it:
#   Metal2 runs 8000..10000 left and its mirror image 9500..10000, so
#   5 * 1500 per layer, and the same at the bottom with track a.
XO_UNDECLARED = 760000
XO_PLAIN = 2 * 2000 * sp.TRACK
XO_VIA = 2 * STEP * 190
XO_NARROW = 2 * STEP * sp.TRACK
XO_LOW = STEP * 1500


def figures(runs):
    (rr,) = runs
    assert rr.status in ("pass", "fail"), rr.error
    assert len([r for r in rr.results if r.layer]) == 24
    return {r.layer: r.figure for r in rr.results if r.figure}


def test_crossover_is_its_own_image(tmp_path, monkeypatch):
    runs, gds, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"])
    assert figures(runs) == {} and deck.exit_code(runs) == 0
    (window,) = runs[0].extra["windows"]
    assert window["crossover"] == [{"box": sp.BOX, "swap": ["Metal2", "Metal3"]}]

    deck.write(tmp_path / "run", gds, sp.CELL, runs, "test")
    found = json.loads((tmp_path / "run" / f"{sp.CELL}.findings.json").read_text())
    assert found["rules"]["SYM.a"]["windows"][0]["crossover"] == window["crossover"]
    md = (tmp_path / "run" / f"{sp.CELL}.findings.md").read_text()
    assert (f"Pair QS1/QS2 has a crossover {sp.BOX} (dbu), inside which Metal2 is judged against the "
            "mirror image of Metal3 and the reverse.") in md


@pytest.mark.parametrize("wiring, crossover, want", [
    (sp.CROSSED, False, {"Metal2": XO_UNDECLARED, "Metal3": XO_UNDECLARED}),
    (sp.PLAIN, True, {"Metal2": XO_PLAIN, "Metal3": XO_PLAIN}),
    (sp.PLAIN, False, {}),
], ids=["crossed_undeclared", "plain_declared", "plain_undeclared"])
def test_crossover_against_a_plain_mirror(tmp_path, monkeypatch, wiring, crossover, want):
    """A crossover drawn as a plain mirror image fails where one is declared,
    and a true crossover fails where none is."""
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], crossover=crossover, wiring=wiring)
    assert figures(runs) == want
    lines = [r.line() for r in runs[0].results if not r.passed]
    assert [l.split(" (limit")[0] for l in lines] == [f"SYM.a {sp.CELL} pair QS1/QS2 {n}: XOR {a} dbu²"
                                                       for n, a in want.items()]


def moved_via(index, dx, dy):
    wiring = {n: list(boxes) for n, boxes in sp.CROSSED.items()}
    x1, y1, x2, y2 = wiring["Via2"][index]
    wiring["Via2"][index] = (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    return wiring


@pytest.mark.parametrize("index", [0, 1], ids=["left_via", "right_via"])
@pytest.mark.parametrize("dx, dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
def test_crossover_via_one_step_off(tmp_path, monkeypatch, index, dx, dy):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], wiring=moved_via(index, dx, dy))
    assert figures(runs) == {"Via2": XO_VIA}
    assert deck.exit_code(runs) == 1


def resized(dx1, dy1, dx2, dy2):
    def change(cell):
        x1, y1, x2, y2 = sp.BOX
        cell["pairs"][0]["crossover"][0]["box"] = [x1 + dx1, y1 + dy1, x2 + dx2, y2 + dy2]
    return change


@pytest.mark.parametrize("delta, want", [
    ((-STEP, 0, STEP, 0), {}),
    ((0, 0, 0, STEP), {}),
    ((0, -STEP, 0, 0), {}),
    ((STEP, 0, -STEP, 0), {"Metal2": XO_NARROW, "Metal3": XO_NARROW}),
    ((0, 0, 0, -STEP), {"Metal2": XO_LOW, "Metal3": XO_LOW}),
    ((0, STEP, 0, 0), {"Metal2": XO_LOW, "Metal3": XO_LOW}),
], ids=["wider", "taller", "deeper", "narrower", "lower_top", "higher_bottom"])
def test_crossover_box_one_step_either_side(tmp_path, monkeypatch, delta, want):
    """The crossover just inside its box passes; one step of it outside the
    box is judged plainly there and fails."""
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], change=resized(*delta))
    assert figures(runs) == want


@pytest.mark.parametrize("delta", [
    (STEP, 0, STEP, 0), (-STEP, 0, -STEP, 0), (-STEP, 0, 0, 0), (0, 0, STEP, 0),
], ids=["right", "left", "left_edge_out", "right_edge_out"])
def test_crossover_off_the_axis_cannot_run(tmp_path, monkeypatch, delta):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], change=resized(*delta))
    assert deck.exit_code(runs) == 2
    assert "is not symmetric about the pair's axis" in one_line(runs[0].error)


def test_overlapping_crossovers_cannot_run(tmp_path, monkeypatch):
    def change(cell):
        cell["pairs"][0]["crossover"].append({"box": [9000, 7000, 11000, 8000], "swap": ["Metal3", "Metal4"]})
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], change=change)
    assert deck.exit_code(runs) == 2
    assert "overlaps the crossover [8000, 6500, 12000, 7700]" in one_line(runs[0].error)


def test_second_crossover_keeps_its_own_layers(tmp_path, monkeypatch):
    """A second box over the upper half of the crossover, swapping Metal4 and
    Metal5 only, leaves Metal2 and Metal3 judged plainly inside it. There
    Metal2 left of the axis is track b (400000), its mirror image track b's
    500 and the jog from y 7000 (200000), and they share 100000: 400000 +
    200000 - 2 * 100000. Metal3 is the same reversed; the lower half still
    maps onto itself."""
    def change(cell):
        cell["pairs"][0]["crossover"] = [{"box": [8000, 6500, 12000, 7000], "swap": ["Metal2", "Metal3"]},
                                         {"box": [8000, 7000, 12000, 7700], "swap": ["Metal4", "Metal5"]}]
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], change=change)
    assert figures(runs) == {"Metal2": 400000, "Metal3": 400000}


# ---- SYM.b: MIRROR SPANS
# The storage pair's cell with the span 'whole' (0..20000 about 10000, the
# pair's crossover swapped). A Metal4 box 500 x 200 at x 1000..1500, y
# 9500..9700 lies above the pair window (its top is 8780): alone it is 100000
# dbu² of XOR in the span and nothing in SYM.a; with its mirror image at
# 18500..19000 it is 0; with that image one step off, 2 * 5 * 200.
FAR = (1000, 9500, 1500, 9700)
FAR_IMAGE = (18500, 9500, 19000, 9700)


def spans(*mirror):
    def change(cell):
        cell["mirror"] = list(mirror)
    return change


def with_boxes(*boxes):
    wiring = {n: list(b) for n, b in sp.CROSSED.items()}
    wiring["Metal4"] = list(boxes)
    return wiring


def by_rule(runs):
    return {rr.rule: rr for rr in runs}


@pytest.mark.parametrize("boxes, want", [
    ((), {}),
    ((FAR,), {"Metal4": 500 * 200}),
    ((FAR, FAR_IMAGE), {}),
    ((FAR, (FAR_IMAGE[0] + STEP, FAR_IMAGE[1], FAR_IMAGE[2] + STEP, FAR_IMAGE[3])), {"Metal4": 2 * STEP * 200}),
    ((FAR, (FAR_IMAGE[0], FAR_IMAGE[1] - STEP, FAR_IMAGE[2], FAR_IMAGE[3] - STEP)), {"Metal4": 2 * STEP * 500}),
], ids=["clean", "one_side", "both_sides", "image_right", "image_down"])
def test_span_judges_wiring_outside_the_pair_windows(tmp_path, monkeypatch, boxes, want):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a", "SYM.b"], change=spans("whole"),
                              wiring=with_boxes(*boxes))
    rules = by_rule(runs)
    assert figures([rules["SYM.a"]]) == {}
    span = rules["SYM.b"]
    assert span.status in ("pass", "fail"), span.error
    assert {r.layer: r.figure for r in span.results if r.layer and r.figure} == want
    assert [(r.objects, r.figure) for r in span.results if not r.layer] == [("spans", 0)]
    lines = [r.line().split(" (limit")[0] for r in span.results if not r.passed]
    assert lines == [f"SYM.b {sp.CELL} span whole {n}: XOR {a} dbu²" for n, a in want.items()]
    assert deck.exit_code(runs) == (1 if want else 0)


def test_span_swaps_the_pairs_crossovers(tmp_path, monkeypatch):
    """The span about the centre line takes the pair's crossover: a true
    crossover is 0, and the same wiring with no crossover declared is the
    plain figure of SYM.a's own test."""
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.b"], change=spans("whole"))
    assert runs[0].status == "pass", runs[0].error or [r.line() for r in runs[0].results if not r.passed]
    assert runs[0].extra["spans"][0]["crossover"] == [{"box": sp.BOX, "swap": ["Metal2", "Metal3"]}]
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.b"], change=spans("whole"), crossover=False)
    assert {r.layer: r.figure for r in runs[0].results if r.layer and r.figure} == \
        {"Metal2": XO_UNDECLARED, "Metal3": XO_UNDECLARED}


def test_span_crossover_of_its_own(tmp_path, monkeypatch):
    """A crossover declared on the span alone swaps the layers there too."""
    def change(cell):
        box = cell["pairs"][0].pop("crossover")
        cell["mirror"] = [{"range": [0, 20000], "axis": "centre", "crossover": box}]
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.b"], change=change)
    assert runs[0].status == "pass", runs[0].error
    assert runs[0].results[0].objects == "span 0..20000"


@pytest.mark.parametrize("span, bare", [
    ({"range": [0, 20000], "axis": 10000}, 0),
    ({"range": [STEP, 20000 - STEP], "axis": 10000}, 2 * STEP),
], ids=["whole_width", "one_step_short_each_side"])
def test_spans_cover_the_cell(tmp_path, monkeypatch, span, bare):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.b"], change=spans(span))
    (cover,) = [r for r in runs[0].results if r.objects == "spans"]
    assert (cover.figure, cover.passed) == (bare, bare == 0)
    if bare:
        assert cover.detail == f"width in no span {bare} (x 0..{STEP}, {20000 - STEP}..20000)"


@pytest.mark.parametrize("span, said", [
    ({"range": [0, 20000 - STEP], "axis": 10000}, "the mirror span 0..19995 is not symmetric about its axis "
                                                   "(x1 + x2 = 19995, twice the axis 20000)"),
    ({"range": [STEP, 20000], "axis": "centre"}, "the mirror span 5..20000 is not symmetric about its axis"),
    ({"range": [0, 20000], "axis": 10000, "crossover": [{"box": [9000, 7000, 11000, 8000],
                                                          "swap": ["Metal3", "Metal4"]}]},
     "overlaps the crossover"),
    ({"range": [0, 20000], "axis": 10000, "crossover": [{"box": [9000, 9000, 11005, 9500],
                                                          "swap": ["Metal3", "Metal4"]}]},
     "is not symmetric about the span's axis"),
], ids=["short_right", "short_left", "overlapping_crossover", "crossover_off_axis"])
def test_a_span_it_cannot_judge_stops_the_rule(tmp_path, monkeypatch, span, said):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.b"], change=spans(span))
    assert deck.exit_code(runs) == 2
    assert said in one_line(runs[0].error)


def test_whole_cell_figure_swaps_the_crossover(tmp_path, monkeypatch):
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"])
    whole = runs[0].extra["whole_cell"]
    assert not any(whole["areas"].values()) and whole["crossover"][0]["box"] == sp.BOX
    runs, _, _, _ = sp.judged(tmp_path, monkeypatch, ["SYM.a"], crossover=False)
    assert {n: a for n, a in runs[0].extra["whole_cell"]["areas"].items() if a} == \
        {"Metal2": XO_UNDECLARED, "Metal3": XO_UNDECLARED}


def test_crossover_layer_the_table_lacks(tmp_path, monkeypatch):
    def change(cell):
        cell["pairs"][0]["crossover"][0]["swap"] = ["Metal2", "Metal9"]
    with pytest.raises(table.TableError, match=r"crossover\[0\]\.swap\[1\]: unknown layer 'Metal9'"):
        table.load(sp.table_path(tmp_path, change))

    t = table.load(sp.table_path(tmp_path))
    gds = sp.build(tmp_path / f"{sp.CELL}.gds", t)
    sp.schematic(tmp_path, monkeypatch)
    t.kit["layers"].pop("Metal3")
    runs = deck.run_cell(t, gds, sp.CELL, ["SYM.a"])
    assert deck.exit_code(runs) == 2
    assert one_line(runs[0].error).endswith("swaps Metal3, which the table has no layer of")


# ---- HBT.a

def _cont_in_trans(ly, top):
    c = trans_boxes(ly, top)[0].center()
    top.shapes(ly.layer(6, 0)).insert(db.Box(c.x - 80, c.y - 80, c.x + 80, c.y + 80))


def _metal1_in_trans(ly, top):
    c = trans_boxes(ly, top)[0].center()
    top.shapes(ly.layer(8, 0)).insert(db.Box(c.x - 300, c.y - 300, c.x + 300, c.y + 300))


def _shift_in(child, layer):
    """One shape of the placed npn13G2, or of the kit's cell under it, moved one step."""
    def edit(ly, top):
        cell = ly.cell("npn13G2")
        if child:
            cell = ly.cell(next(cell.each_child_cell()))
        shape = next(cell.shapes(ly.layer(*layer)).each())
        shape.transform(db.Trans(STEP, 0))
    return edit


def _magnify(ly, top):
    inst = next(top.each_inst())
    tr = inst.cplx_trans
    inst.cplx_trans = db.ICplxTrans(1.001, tr.angle, tr.is_mirror(), tr.disp)


@pytest.mark.parametrize("edit, code, finding", [
    (_cont_in_trans, 1, "foreign shapes inside on 6/0"),
    (_metal1_in_trans, 0, None),
    (_shift_in(False, (10, 2)), 1, "differs from the kit's npn13G2 on 10/2"),
    (_shift_in(True, (19, 0)), 1, "differs from the kit's npn13G2 on 19/0"),
    (_magnify, 1, "a magnified or skewed placement"),
], ids=["cont_in_trans", "metal1_in_trans", "altered_npn13G2", "altered_child", "magnified"])
def test_hbt(edit, code, finding, gds_dir, rules, tmp_path):
    gds = edited(gds_dir, "gripe_efbuf_1", edit, tmp_path / "gripe_efbuf_1.gds")
    runs = deck.run_cell(rules, gds, "gripe_efbuf_1", ["HBT.a"])
    assert deck.exit_code(runs) == code, [r.line() for r in runs[0].results if not r.passed]
    bad = [r for r in runs[0].results if not r.passed]
    if finding:
        assert any(finding in r.detail for r in bad), [r.line() for r in bad]


def test_hbt_foreign_shape_is_placed(gds_dir, rules, tmp_path):
    """The foreign Cont is reported at its own TRANS and nowhere else."""
    gds = edited(gds_dir, "gripe_efbuf_1", _cont_in_trans, tmp_path / "gripe_efbuf_1.gds")
    ly = db.Layout()
    ly.read(str(gds))
    c = trans_boxes(ly, ly.cell("gripe_efbuf_1"))[0].center()
    runs = deck.run_cell(rules, gds, "gripe_efbuf_1", ["HBT.a"])
    assert [r.objects for r in runs[0].results if not r.passed] == [f"TRANS at ({c.x}, {c.y})"]


def test_hbt_magnified_is_placed(gds_dir, rules, tmp_path):
    gds = edited(gds_dir, "gripe_efbuf_1", _magnify, tmp_path / "gripe_efbuf_1.gds")
    ly = db.Layout()
    ly.read(str(gds))
    disp = next(ly.cell("gripe_efbuf_1").each_inst()).cplx_trans.disp
    runs = deck.run_cell(rules, gds, "gripe_efbuf_1", ["HBT.a"])
    flagged = [r for r in runs[0].results if "magnified" in r.detail]
    assert any(m.bbox().contains(db.Point(disp.x, disp.y)) for r in flagged for m in r.markers)


# ---- NX.a AND MAT.a

@pytest.mark.parametrize("counts, limit, passed, diff", [
    ((2, 2), 0, True, 0), ((2, 1), 0, False, 1), ((1, 2), 0, False, 1),
    ((2, 1), 1, True, 1), ((1, 2), 1, True, 1), ((3, 1), 1, False, 2), ((1, 3), 1, False, 2),
])
def test_nx_compare(counts, limit, passed, diff):
    r = nx.compare("c", "pair A/B", counts, limit)
    assert (r.figure, r.passed) == (diff, passed)
    assert f"emitters {counts[0]} / {counts[1]}" in r.detail


@pytest.mark.parametrize("values", [[1000, 1005], [1005, 1000], [7065, 3600, 7065], [3600, 7065, 7065]])
def test_spread(values):
    assert matching.spread(values) == max(values) - min(values) > 0


@pytest.mark.parametrize("limit", [0, 5])
@pytest.mark.parametrize("past", [0, 1])
@pytest.mark.parametrize("reverse", [False, True])
def test_judge_width_and_length(limit, past, reverse):
    d = limit + past
    for what in ("W", "L"):
        body = (1000 + d, 2000, "vertical") if what == "W" else (1000, 2000 + d, "vertical")
        devices = {"RA": [(1000, 2000, "vertical")], "RB": [body]}
        if reverse:
            devices = dict(reversed(devices.items()))
        res = {r.detail.split()[0]: r for r in matching.judge("c", "group RA/RB", devices, limit)}
        assert (res[what].figure, res[what].passed) == (d, not past)
        lo, hi = (1000, 1000 + d) if what == "W" else (2000, 2000 + d)
        assert res[what].detail.startswith(f"{what} {lo}..{hi}")
        other = "L" if what == "W" else "W"
        assert res[other].passed and res["segments"].passed and res["orientation"].passed


@pytest.mark.parametrize("reverse", [False, True])
def test_judge_segments_and_orientation(reverse):
    b = (1000, 2000, "vertical")
    for devices, failing in (({"RA": [b, b], "RB": [b]}, "segments"),
                             ({"RA": [b], "RB": [(1000, 2000, "horizontal")]}, "orientation")):
        if reverse:
            devices = dict(reversed(devices.items()))
        res = matching.judge("c", "group RA/RB", devices, 0)
        assert [r.detail.split()[0] for r in res if not r.passed] == [failing]


# ---- MIRROR PARTNERS

def _unit(name, cx):
    return SimpleNamespace(name=name, footprint=db.Box(cx - 50, 0, cx + 50, 100))


@pytest.mark.parametrize("reverse_left", [False, True])
@pytest.mark.parametrize("reverse_right", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_mirror_partners(reverse_left, reverse_right, swap):
    """About x = 1000, L1 mirrors onto R1 exactly and L2 onto R2 within 30;
    L3's nearest is R2 too, so it is left over whatever the order."""
    left = [_unit("L1", 200), _unit("L2", 500), _unit("L3", 800)]
    right = [_unit("R1", 1800), _unit("R2", 1530)]
    left = left[::-1] if reverse_left else left
    right = right[::-1] if reverse_right else right
    a, b = (right, left) if swap else (left, right)
    pairs, unpaired = declared.mirror_partners(a, b, 2000)
    got = {tuple(sorted((x.name, y.name))) for x, y in pairs}
    assert got == {("L1", "R1"), ("L2", "R2")}
    assert [u.name for u in unpaired] == ["L3"]


# ---- RULES THAT CANNOT RUN

@pytest.mark.parametrize("kind", ["garbage", "truncated", "absent"])
def test_unreadable_gds(kind, gds_dir, rules, tmp_path, capsys):
    gds = tmp_path / "gripe_efbuf_1.gds"
    if kind == "garbage":
        gds.write_bytes(bytes(range(256)) * 8)
    elif kind == "truncated":
        whole = (gds_dir / "gripe_efbuf_1.gds").read_bytes()
        gds.write_bytes(whole[:len(whole) // 2])
    runs = deck.run_cell(rules, gds, "gripe_efbuf_1")
    assert deck.exit_code(runs) == 2
    assert [rr.status for rr in runs] == ["error"] * len(RULES)
    assert all("cannot read the GDS" in one_line(rr.error) for rr in runs)

    assert cli.main(["qa", "--run-dir", str(tmp_path / "run"), str(gds)]) == 2
    err = one_line(capsys.readouterr().err.strip())
    assert err.startswith("gripe qa: error: ") and "cannot read the GDS" in err


def test_cell_not_in_table(gds_dir, tmp_path, capsys):
    def rename(ly, top):
        top.name = "gripe_other_1"

    other = edited(gds_dir, "gripe_efbuf_1", rename, tmp_path / "gripe_other_1.gds")
    for args in (["--cell", "gripe_nocell_1", str(gds_dir / "gripe_efbuf_1.gds")], [str(other)]):
        assert cli.main(["qa", "--run-dir", str(tmp_path / "run"), *args]) == 2
        err = one_line(capsys.readouterr().err.strip())
        assert err.endswith("is not in the table"), err


def _without(cell, dev):
    """The built cell with the GatPoly and PolyRes of one resistor deleted."""
    def case(gds_dir, tmp_path, monkeypatch, rules):
        cl, _, _ = named(rules, gds_dir / f"{cell}.gds", cell)
        body = device(cl, dev).body

        def edit(ly, top):
            for layer in ("GatPoly", "PolyRes"):
                shapes = top.shapes(ly.layer(*rules.layer(layer)))
                for s in [s for s in shapes.each() if s.bbox().overlaps(body)]:
                    shapes.erase(s)

        return rules, edited(gds_dir, cell, edit, tmp_path / f"{cell}.gds"), cell, dev
    return case


def _efbuf_declares_qx(gds_dir, tmp_path, monkeypatch, rules):
    def change(d):
        c = d["cells"]["gripe_efbuf_1"]
        c["devices"]["QX"] = dict(c["devices"]["QF2"])
        c["pairs"][0]["devices"] = ["QF1", "QX"]
    return table_copy(tmp_path, change), gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1", "QX"


def _add_qt1c(d):
    c = d["cells"]["gripe_efbuf_1"]
    c["devices"]["QT1C"] = dict(c["devices"]["QT1B"])
    c["groups"]["QT1"].append("QT1C")


def _efbuf_table_declares_qt1c(gds_dir, tmp_path, monkeypatch, rules):
    return table_copy(tmp_path, _add_qt1c), gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1", "QT1C"


def _efbuf_schematic_declares_qt1c(gds_dir, tmp_path, monkeypatch, rules):
    lines = (ROOT / "cells" / "gripe_efbuf_1.spice").read_text().splitlines()
    at = next(i for i, line in enumerate(lines) if line.startswith("XQT1B "))
    lines.insert(at + 1, "XQT1C ct1c VB et1c VEE npn13G2 Nx=1")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gripe_efbuf_1.spice").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(layout, "ROOT", tmp_path)
    return table_copy(tmp_path, _add_qt1c), gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1", "QT1C"


@pytest.mark.parametrize("case", [_efbuf_declares_qx, _efbuf_table_declares_qt1c],
                         ids=["efbuf_declares_QX", "efbuf_table_declares_QT1C"])
def test_declared_device_the_schematic_lacks_cannot_run(case, gds_dir, rules, tmp_path, monkeypatch):
    t, gds, cell, dev = case(gds_dir, tmp_path, monkeypatch, rules)
    runs = deck.run_cell(t, gds, cell)
    assert deck.exit_code(runs) == 2, [deck.summary(rr) for rr in runs]
    errors = [one_line(rr.error) for rr in runs if rr.error]
    assert errors and all(f"declares {dev}, which the schematic does not have" in e for e in errors), errors


def finding_lines(runs):
    return [r.line() for rr in runs for r in rr.results if not r.passed]


@pytest.mark.parametrize("case, lines", [
    (_without("gripe_chef_1", "R2P"),
     ["SYM.a gripe_chef_1 pair R2P/R2N: 1 declared resistor body missing (R2P) (limit 0;",
      "MAT.a gripe_chef_1 group R2P/R2N: 1 declared resistor body missing (R2P) (limit 0;",
      "MAT.a gripe_chef_1 group R2P/R2N: segments R2P=0 R2N=1 (limit equal;"]),
    # RE is in no pair and no matched group of the bias cell
    (_without("gripe_bias_1", "RE"),
     ["MAT.a gripe_bias_1 device RE (in no pair or group): 1 declared resistor body missing (RE) (limit 0;"]),
], ids=["chef_without_R2P", "bias_without_RE"])
def test_declared_device_the_layout_lacks_is_a_finding(case, lines, gds_dir, rules, tmp_path, monkeypatch):
    t, gds, cell, dev = case(gds_dir, tmp_path, monkeypatch, rules)
    runs = deck.run_cell(t, gds, cell)
    assert deck.exit_code(runs) == 1, [deck.summary(rr) for rr in runs]
    found = finding_lines(runs)
    for want in lines:
        assert any(l.startswith(want) for l in found), found


def test_group_member_missing_is_reported(gds_dir, rules, tmp_path, monkeypatch):
    """A unit of a group that the layout lacks is a finding of its pair, and
    the group is still judged on the units found (here two a side, so the
    emitter counts agree)."""
    t, gds, cell, dev = _efbuf_schematic_declares_qt1c(gds_dir, tmp_path, monkeypatch, rules)
    runs = deck.run_cell(t, gds, cell)
    assert deck.exit_code(runs) == 1, [deck.summary(rr) for rr in runs]
    nx_run = next(rr for rr in runs if rr.rule == "NX.a")
    assert nx_run.extra["lvs"] == {"missing": [dev], "mismatched": []}
    lines = {r.line().split(" (limit")[0]: r.passed for r in nx_run.results}
    assert lines["NX.a gripe_efbuf_1 pair QT1/QT2: 1 declared device missing (QT1C)"] is False
    assert lines["NX.a gripe_efbuf_1 pair QT1/QT2: emitters 2 / 2, difference 0"] is True
    sym = next(rr for rr in runs if rr.rule == "SYM.a")
    assert [w["missing"] for w in sym.extra["windows"] if w["pair"] == "QT1/QT2"] == [[dev]]


def test_a_comparison_that_names_no_device_cannot_run(gds_dir, rules, tmp_path, monkeypatch):
    """Every device of the schematic made an rsil: the comparison pairs none
    of the layout's npn13G2 and rppd, so the named rules cannot run."""
    text = (ROOT / "cells" / "gripe_efbuf_1.spice").read_text()
    text = text.replace("npn13G2 Nx=1", "rsil w=1e-6 l=1e-6").replace(" rppd ", " rsil ")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gripe_efbuf_1.spice").write_text(text)
    monkeypatch.setattr(layout, "ROOT", tmp_path)
    runs = deck.run_cell(rules, gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1")
    assert deck.exit_code(runs) == 2
    for rr in runs:
        if rr.rule in NAMED:
            assert one_line(rr.error).endswith("named none of the layout's 14 devices"), rr.error


@pytest.mark.parametrize("reverse", [False, True])
def test_missing_count_and_names(gds_dir, rules, reverse):
    """The count of the absent devices and their names, side by side in the
    order given."""
    cl, _, _ = named(rules, gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1")
    cdef = rules.cell("gripe_efbuf_1")
    assert declared.missing_results("NX.a", cl, cdef, "pair QF1/QF2", ["QF1", "QF2"]) == []
    for d in cl.hbts():
        if d.name in ("QF1", "QT2B"):
            d.name = None
    sides = ["QT1", "QT2", "QF1"][::-1 if reverse else 1]
    (r,) = declared.missing_results("NX.a", cl, cdef, "x", sides)
    assert (r.figure, r.limit, r.passed) == (2, 0, False)
    assert r.detail == ("2 declared devices missing (QF1, QT2B)" if reverse
                        else "2 declared devices missing (QT2B, QF1)")
    (one,) = declared.missing_results("NX.a", cl, cdef, "x", ["QF1"])
    assert one.detail == "1 declared device missing (QF1)"


@pytest.mark.parametrize("reverse", [False, True])
def test_a_body_paired_with_a_wrong_size_is_a_finding(gds_dir, rules, reverse):
    """Two bodies of other sizes take each other's names with a mismatch, as
    the comparison gives on a miswired layout: each is unnamed and reported,
    in either order of the comparison's list, and is not also counted
    missing."""
    cl, _, _ = named(rules, gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1")
    cdef = rules.cell("gripe_efbuf_1")
    rc, re = device(cl, "RCT1A"), device(cl, "RET1A")
    rc.name, re.name = "RET1A", "RCT1A"
    declared.check_names(cl, cdef, ["RCT1A", "RET1A"][::-1 if reverse else 1])
    at_rc = f"({rc.footprint.center().x}, {rc.footprint.center().y})"
    at_re = f"({re.footprint.center().x}, {re.footprint.center().y})"
    assert cl.wrong == {"RCT1A": f"RCT1A: a 2000 x 3600 body at {at_re}, not 1000 x 7065",
                        "RET1A": f"RET1A: a 1000 x 7065 body at {at_rc}, not 2000 x 3600"}
    assert not rc.name and not re.name
    assert declared.absent(cl, cdef, ["RCT1", "RET1"]) == []
    (r,) = declared.missing_results("MAT.a", cl, cdef, "group RCT1A/RCT1B", ["RCT1A", "RCT1B"])
    assert (r.figure, r.limit, r.passed) == (1, 0, False)
    assert r.detail == f"1 declared resistor body paired with a wrong body (RCT1A: a 2000 x 3600 body at {at_re}, not 1000 x 7065)"
    (both,) = declared.missing_results("SYM.a", cl, cdef, "x", ["RET1", "RCT1"])
    assert both.figure == 2 and both.detail.startswith("2 declared resistor bodies paired with a wrong body (RET1A: ")


def test_clean_cells_have_no_wrongly_paired_body(gds_dir, rules):
    for cell in ("gripe_bias_1", "gripe_efbuf_1", "gripe_chef_1"):
        cl, _, mismatched = named(rules, gds_dir / f"{cell}.gds", cell)
        declared.check_names(cl, rules.cell(cell), mismatched)
        assert mismatched == [] and cl.wrong == {}, cell


def test_a_matched_body_of_another_size_is_left_to_mat_a(gds_dir, rules):
    """A body that the comparison pairs as a match keeps its name whatever
    its size, so MAT.a judges its W and L against its group."""
    cl, _, _ = named(rules, gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1")
    rc = device(cl, "RCT1A")
    rc.l += STEP
    declared.check_names(cl, rules.cell("gripe_efbuf_1"), [])
    assert cl.wrong == {} and rc.name == "RCT1A"


def test_a_body_paired_with_a_device_of_another_type_is_a_finding(gds_dir, rules):
    cl, _, _ = named(rules, gds_dir / "gripe_efbuf_1.gds", "gripe_efbuf_1")
    cdef = rules.cell("gripe_efbuf_1")
    q, r = device(cl, "QT1A"), device(cl, "RCT1A")
    r.name, q.name = "", "RCT1A"
    declared.check_names(cl, cdef, ["RCT1A"])
    at = f"({q.footprint.center().x}, {q.footprint.center().y})"
    assert cl.wrong == {"RCT1A": f"RCT1A: an npn13G2 at {at}, not an rppd"}
    assert declared.wrong(cl, cdef, ["RCT1"]) == [cl.wrong["RCT1A"]]


def test_loose_devices(rules):
    bias = rules.cell("gripe_bias_1")
    assert declared.loose(bias, "npn13G2") == ["QR", "QH"]
    assert declared.loose(bias, "resistor") == ["RC", "RE", "RH", "RPD"]
    for cell in ("gripe_efbuf_1", "gripe_chef_1"):
        for kind in ("npn13G2", "resistor"):
            assert declared.loose(rules.cell(cell), kind) == [], (cell, kind)


@pytest.mark.parametrize("rule, layer", [
    ("SYM.a", "prBoundary"), ("MAT.a", "SalBlock"), ("NX.a", "EmWind"), ("HBT.a", "TRANS"),
    ("HBT.a", "prBoundary"),
])
def test_table_without_layer(rule, layer, gds_dir, tmp_path):
    t = table_copy(tmp_path, lambda d: d["kit"]["layers"].pop(layer))
    runs = deck.run_cell(t, gds_dir / "gripe_chef_1.gds", "gripe_chef_1", [rule])
    assert deck.exit_code(runs) == 2, deck.summary(runs[0])
    assert one_line(runs[0].error) == f"the table has no layer {layer}, which {rule} needs"


# ---- PERMUTED TAIL UNITS

def test_permuted_tail_units(gds_dir, rules, tmp_path):
    """QT1A and QT1C swap names with their resistors, the lines in reverse
    order: LVS now names the units the other way round, and the clean
    layout still passes."""
    swap = {"QT1A": "QT1C", "QT1C": "QT1A", "RCT1A": "RCT1C", "RCT1C": "RCT1A",
            "RET1A": "RET1C", "RET1C": "RET1A"}
    lines = (ROOT / "cells" / "gripe_chef_1.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    devices = ["X" + swap.get(line.split()[0][1:], line.split()[0][1:]) + line[len(line.split()[0]):]
               for line in devices]
    head = [line for line in lines if not line.startswith(("X", ".ends"))]
    schematic = tmp_path / "gripe_chef_1.spice"
    schematic.write_text("\n".join(head + devices[::-1] + [".ends gripe_chef_1"]) + "\n")

    gds = gds_dir / "gripe_chef_1.gds"
    plain, _, _ = named(rules, gds, "gripe_chef_1")
    cl, missing, mismatched = named(rules, gds, "gripe_chef_1", schematic)
    assert (missing, mismatched) == ([], [])
    for a, b in swap.items():
        assert device(cl, b).footprint == device(plain, a).footprint, a

    cdef = rules.cell("gripe_chef_1")
    for rule in (symmetry, matching, nx):
        rr = rule.run(cl, cdef, rules.limits[rule.RULE])
        assert rr.status == "pass", [r.line() for r in rr.results if not r.passed]


# ---- RESISTOR BODIES DRAWN AS THE KIT DRAWS THEM

def test_body_on_polyres_alone(gds_dir, rules, tmp_path):
    """R2P with the GatPoly under its body taken away, as the kit's clamps
    are drawn (PolyRes over the body, GatPoly only in the heads), keeps its
    size and its PolyRes mark."""
    cl, _, _ = named(rules, gds_dir / "gripe_chef_1.gds", "gripe_chef_1")
    body = device(cl, "R2P").body

    def edit(ly, top):
        shapes = top.shapes(ly.layer(*rules.layer("GatPoly")))
        for s in [s for s in shapes.each() if s.bbox().overlaps(body)]:
            left = db.Region(s.polygon) - db.Region(body)
            shapes.erase(s)
            shapes.insert(left)

    gds = edited(gds_dir, "gripe_chef_1", edit, tmp_path / "gripe_chef_1.gds")
    cl = CellLayout(rules, gds, "gripe_chef_1")
    got = [b for b in cl.bodies() if b.body == body]
    assert [(b.w, b.l, b.marked) for b in got] == [(2000, 900, True)]


def test_body_without_polyres_is_found_unmarked(gds_dir, rules, tmp_path):
    cl, _, _ = named(rules, gds_dir / "gripe_chef_1.gds", "gripe_chef_1")
    body = device(cl, "R2P").body

    def edit(ly, top):
        shapes = top.shapes(ly.layer(*rules.layer("PolyRes")))
        for s in [s for s in shapes.each() if s.bbox().overlaps(body)]:
            shapes.erase(s)

    gds = edited(gds_dir, "gripe_chef_1", edit, tmp_path / "gripe_chef_1.gds")
    cl = CellLayout(rules, gds, "gripe_chef_1")
    got = [b for b in cl.bodies() if b.body == body]
    assert [(b.w, b.l, b.marked) for b in got] == [(2000, 900, False)]


# ---- WHOLE CELL, FOR INFORMATION

def test_whole_cell_figures_in_the_findings(gds_dir, tmp_path):
    assert cli.main(["qa", "--rule", "SYM.a", "--run-dir", str(tmp_path),
                     str(gds_dir / "gripe_efbuf_1.gds"), str(gds_dir / "gripe_bias_1.gds")]) == 0
    efbuf = json.loads((tmp_path / "gripe_efbuf_1.findings.json").read_text())["rules"]["SYM.a"]
    bias = json.loads((tmp_path / "gripe_bias_1.findings.json").read_text())["rules"]["SYM.a"]
    assert efbuf["whole_cell"]["window"] == [0, 0, 59520, 10800]
    assert efbuf["whole_cell"]["axis_x2"] == 59520
    assert not any(efbuf["whole_cell"]["areas"].values())
    # the bias cell declares no pair and is not symmetric: reported, not judged
    assert bias["status"] == "no subject" and bias["whole_cell"]["areas"]["TRANS"] > 0


# ---- KIT LIBRARIES, REPORT MODE

def _cdl_resistors(subckt):
    """(l, w) in dbu of every res_rppd of one subcircuit of the kit's CDL."""
    import os
    import re
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
    out, inside = [], False
    for line in path.read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            inside = line.split()[1] == subckt
        elif line.upper().startswith(".ENDS"):
            inside = False
        elif inside and "res_rppd" in line:
            l = re.search(r"\bl=([\d.]+)u", line).group(1)
            w = re.search(r"\bw=([\d.]+)(u|n)", line)
            wv = float(w.group(1)) * (1000 if w.group(2) == "u" else 1)
            out.append((round(float(l) * 1000), round(wv)))
    return out


@pytest.fixture(scope="module")
def io_report(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit")
    assert cli.main(["qa", "--library", "sg13g2_io", "--run-dir", str(out)]) == 0
    return json.loads((out / "sg13g2_io.findings.json").read_text()), (out / "sg13g2_io.md").read_text()


def _lines(report, cell, rule):
    return [r["line"] for r in report["cells"][cell]["rules"][rule]["results"]]


def test_io_cells_are_enumerated(io_report):
    report, md = io_report
    assert len(report["cells"]) == 22 and "sg12g2_Gallery" not in report["cells"]
    assert md.startswith("<!-- written by python -m gripe qa --library sg13g2_io")


def test_io_clamps_grouped_by_w_show_their_lengths(io_report):
    """Grouped by type and W only, the two clamp resistors of the analog pad
    (the kit's netlist: 0.5 x 3.54 and 0.5 x 12.9 um) differ in L."""
    report, _ = io_report
    lengths = sorted(_cdl_resistors("sg13g2_Clamp_N20N0D") + _cdl_resistors("sg13g2_Clamp_P20N0D"))
    assert lengths == [(3540, 500), (12900, 500)]
    lines = _lines(report, "sg13g2_IOPadAnalog", "MAT.a")
    assert any("rppd W 500: 2 bodies in 2 devices: L 3540..12900, difference 9360 dbu" in l for l in lines)


def test_io_rc_clamp_is_one_series_device(io_report):
    """The RC clamp's resistor is 26 bodies in series in the kit's netlist;
    the connectivity must chain all 26 into one device."""
    report, _ = io_report
    assert len(_cdl_resistors("sg13g2_RCClampResistor")) == 26
    for cell in ("sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd"):
        rr = report["cells"][cell]["rules"]["MAT.a"]
        assert all("rppd W 1000: 26 bodies in 1 devices" in r["objects"] for r in rr["results"])
        assert any("bodies without PolyRes 26" in l for l in _lines(report, cell, "MAT.a"))


def test_io_rails_and_subjects(io_report):
    report, md = io_report
    filler = report["cells"]["sg13g2_Filler2000"]["rules"]
    assert filler["RAIL.a"]["status"] == "pass"
    assert filler["NX.a"]["status"] == "no subject"
    assert filler["HBT.a"]["status"] == filler["PTAP.a"]["status"] == "no subject"
    corner = _lines(report, "sg13g2_Corner", "RAIL.a")
    assert any("rail vdd Metal3: span 160000..180000 (limit 0..180000" in l for l in corner)
    assert "| sg13g2_Corner |" in md


def test_stdcell_report(tmp_path):
    assert cli.main(["qa", "--library", "sg13g2_stdcell", "--run-dir", str(tmp_path)]) == 0
    report = json.loads((tmp_path / "sg13g2_stdcell.findings.json").read_text())
    assert len(report["cells"]) == 84
    # the VDD rail of the LEF, 0 3.56 3.36 4, with stubs merged into it below
    lines = [r["line"] for r in report["cells"]["sg13g2_a21o_1"]["rules"]["RAIL.a"]["results"]]
    assert "RAIL.a sg13g2_a21o_1 rail VDD Metal1: centre 3780, offset 0 from the library's centre 3780 dbu " \
           "(limit 0; 2 rails examined)" in lines
    assert "RAIL.a sg13g2_a21o_1 rail VDD Metal1: span 0..3360 (limit 0..3360; 2 rails examined)" in lines
    assert all(rr["status"] != "error" for c in report["cells"].values() for rr in c["rules"].values())


def _tiny_library(tmp_path, boundary=True, height=3780):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tiny_lib")
    cell = ly.create_cell("tiny_cell")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    m1 = ly.layer(8, 0)
    for net, y in (("VDD", 3780), ("VSS", 0)):
        cell.shapes(m1).insert(db.Box(0, y - 220, 960, y + 220))
        cell.shapes(ly.layer(8, 25)).insert(db.Text(net, db.Trans(480, y)))
    if boundary:
        cell.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, 960, height))
    path = tmp_path / "tiny.gds"
    ly.write(str(path))
    return path


def _tiny_table(tmp_path, gds):
    def change(d):
        d["libraries"]["tiny"] = {**d["libraries"]["sg13g2_stdcell"], "gds": str(gds), "top": "tiny_lib"}
    return table_copy(tmp_path, change)


def test_library_of_our_own_making(tmp_path, capsys):
    t = _tiny_table(tmp_path, _tiny_library(tmp_path))
    assert deck.library_main("tiny", t, tmp_path / "run") == 0
    report = json.loads((tmp_path / "run" / "tiny.findings.json").read_text())
    assert list(report["cells"]) == ["tiny_cell"]
    rules = report["cells"]["tiny_cell"]["rules"]
    assert rules["RAIL.a"]["status"] == "pass" and rules["SYM.a"]["status"] == "pass"
    assert rules["MAT.a"]["subject"] == "the cell has no resistor"
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "run" / "tiny.lyrdb"))
    assert markers.top_cell_name == "tiny_lib" and markers.num_items() == 0


@pytest.mark.parametrize("height", [3775, 3785])
def test_library_cell_off_the_row_height(tmp_path, height):
    t = _tiny_table(tmp_path, _tiny_library(tmp_path, height=height))
    assert deck.library_main("tiny", t, tmp_path / "run") == 0
    rail = json.loads((tmp_path / "run" / "tiny.findings.json").read_text())["cells"]["tiny_cell"]["rules"]["RAIL.a"]
    assert rail["status"] == "fail"
    assert [r["line"] for r in rail["results"] if not r["passed"]] == [
        f"RAIL.a tiny_cell boundary: height {height} dbu (limit 3780; 2 rails examined)"]


def test_library_rule_that_cannot_run_fails(tmp_path):
    """No prBoundary: the rails have no cell to span, so RAIL.a cannot run."""
    t = _tiny_table(tmp_path, _tiny_library(tmp_path, boundary=False))
    assert deck.library_main("tiny", t, tmp_path / "run") == 2
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "run" / "tiny.lyrdb"))
    items = list(markers.each_item())
    assert [markers.cell_by_id(i.cell_id()).name() for i in items] == ["tiny_cell"]
    assert "could not run" in next(items[0].each_value()).string()


def test_library_missing_gds_and_unknown_library(tmp_path, capsys):
    t = _tiny_table(tmp_path, tmp_path / "absent.gds")
    with pytest.raises(table.TableError, match="missing kit file"):
        deck.library_main("tiny", t, tmp_path / "run")
    assert cli.main(["qa", "--library", "nokit_stdcell", "--run-dir", str(tmp_path)]) == 2
    assert "unknown library" in capsys.readouterr().err
    assert cli.main(["qa", "--library", "sg13g2_stdcell", "x.gds", "--run-dir", str(tmp_path)]) == 2


@pytest.mark.parametrize("rule, subject", [("SYM.a", "pairs"), ("NX.a", "every HBT"), ("RAIL.a", "")])
def test_library_subject_must_be_known(tmp_path, rule, subject):
    def change(d):
        d["libraries"]["sg13g2_stdcell"]["subjects"] = {**d["libraries"]["sg13g2_stdcell"]["subjects"],
                                                         rule: subject}
    with pytest.raises(table.TableError, match=f"libraries.sg13g2_stdcell.subjects.{rule}"):
        table_copy(tmp_path, change)


def test_library_subject_missing(tmp_path):
    def change(d):
        d["libraries"]["sg13g2_io"]["subjects"] = {k: v for k, v in d["libraries"]["sg13g2_io"]["subjects"].items()
                                                   if k != "PTAP.a"}
    with pytest.raises(table.TableError, match="subjects.PTAP.a: missing key"):
        table_copy(tmp_path, change)
