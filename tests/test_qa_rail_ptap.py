import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gripe import table
from gripe.qa import QaError, deck, ptap, rails
from gripe.qa.layout import CellLayout

ROOT = Path(__file__).resolve().parent.parent
CELL = "gripe_efbuf_1"
NWELL = (31, 0)     # the kit's NWell drawing layer


# ---- HELPERS

@pytest.fixture(scope="module")
def rules():
    return table.load()


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    p = subprocess.run([sys.executable, "-m", "gripe", "build", CELL, "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return out


def edited(gds_dir, edit, out):
    """A copy of the built cell with edit(layout, top) applied, as GDS."""
    ly = db.Layout()
    ly.read(str(gds_dir / f"{CELL}.gds"))
    edit(ly, ly.cell(CELL))
    ly.write(str(out))
    return out


def erase(ly, top, layer, keep=lambda s: False):
    shapes = top.shapes(ly.layer(*layer))
    for s in list(shapes.each()):
        if not keep(s):
            shapes.erase(s)


def sketch(t, shapes, texts=()):
    """A small cell on the table's layers: shapes {layer: [Box or Polygon]},
    texts [(layer, purpose, string, x, y)]. A layer is a table name or a
    (layer, datatype) pair."""
    ly = db.Layout()
    ly.dbu = t.kit["dbu_um"]
    top = ly.create_cell("sketch")
    for name, items in shapes.items():
        li = ly.layer(*(t.layer(name) if isinstance(name, str) else name))
        for item in items:
            top.shapes(li).insert(item)
    for name, purpose, string, x, y in texts:
        top.shapes(ly.layer(*t.layer(name, purpose))).insert(db.Text(string, db.Trans(x, y)))
    return CellLayout(t, "sketch.gds", "sketch", layout=ly)


def region(*boxes):
    r = db.Region()
    for b in boxes:
        r.insert(b)
    r.merge()
    return r


# ---- RAIL.a

W = 10000           # sketch width
CENTRE = 8820       # 0 + 21 * 420
WIDTH = 500
RAIL = db.Box(0, CENTRE - WIDTH // 2, W, CENTRE + WIDTH // 2)


def rail_cell(t, boxes, label=("Metal3", None, "VB", W // 2, CENTRE), boundary=True):
    shapes = {"Metal3": boxes}
    if boundary:
        shapes["prBoundary"] = [db.Box(0, 0, W, 10080)]
    texts = []
    if label:
        layer, purpose, string, x, y = label
        texts.append((layer, t.kit["label_purpose"] if purpose is None else purpose, string, x, y))
    return sketch(t, shapes, texts)


def judged(t, boxes, limit=0, **kw):
    offset, width, span = rails.judge(rail_cell(t, boxes, **kw), "VB", "Metal3", CENTRE, WIDTH, limit)
    return offset, width, span


@pytest.mark.parametrize("y1, y2, want", [
    (0, 400, [[0, 1000]]),
    (400, 500, [[0, 400], [600, 1000]]),
    (0, 500, [[0, 400], [600, 1000]]),
    (600, 700, []),
])
def test_covered_notched_rail(y1, y2, want):
    shapes = region(db.Box(0, 0, 1000, 500)) - region(db.Box(400, 400, 600, 500))
    assert rails.covered(shapes, y1, y2) == want


def test_covered_two_boxes_of_unequal_height():
    shapes = region(db.Box(0, 0, 1000, 500), db.Box(1500, 0, 2000, 300))
    assert rails.covered(shapes, 0, 300) == [[0, 1000], [1500, 2000]]
    assert rails.covered(shapes, 300, 500) == [[0, 1000]]


def test_band_of_nothing():
    assert rails.band(db.Region(), CENTRE) is None


@pytest.mark.parametrize("stub", [db.Box(0, 9070, 400, 10070), db.Box(0, 7570, 400, 8570)],
                         ids=["narrow_above", "narrow_below"])
def test_band_picks_the_widest(stub):
    """The full-width band wins over a taller, narrower one on either side of it."""
    assert rails.band(region(RAIL, stub), CENTRE) == (8570, 9070, [[0, W]])


@pytest.mark.parametrize("centre, want", [(1250, 1000), (3250, 3000), (1000, 1000), (3500, 3000)])
def test_band_equal_lengths_nearest_the_centre(centre, want):
    shapes = region(db.Box(0, 1000, W, 1500), db.Box(0, 3000, W, 3500))
    assert rails.band(shapes, centre) == (want, want + 500, [[0, W]])


def test_band_joins_slabs_of_equal_cover():
    """Unmerged stacked boxes split the rail into slabs that cover the same stretch."""
    shapes = db.Region()
    for b in (db.Box(0, 8570, W, 8700), db.Box(0, 8700, W, 8820), db.Box(0, 8820, W, 9070),
              db.Box(100, 8400, 300, 9200)):
        shapes.insert(b)
    assert rails.band(shapes, CENTRE) == (8570, 9070, [[0, W]])


@pytest.mark.parametrize("shift, limit, passed", [
    (0, 0, True), (5, 0, False), (-5, 0, False), (5, 5, True), (-5, 5, True), (10, 5, False), (-10, 5, False),
])
def test_judge_offset(rules, shift, limit, passed):
    offset, width, span = judged(rules, [RAIL.moved(0, shift)], limit)
    assert (offset.figure, offset.passed) == (shift, passed)
    assert width.passed and span.passed


@pytest.mark.parametrize("top, figure, limit, passed", [
    (9065, -2.5, 0, False), (9075, 2.5, 0, False), (9065, -2.5, 2, False), (9075, 2.5, 3, True),
])
def test_judge_offset_of_one_edge(rules, top, figure, limit, passed):
    offset, width, _ = judged(rules, [db.Box(0, 8570, W, top)], limit)
    assert (offset.figure, offset.passed) == (figure, passed)
    assert f"centre {(8570 + top) / 2}, offset {figure} from the track at {CENTRE}" in offset.detail
    assert not width.passed


@pytest.mark.parametrize("bottom, top, passed", [
    (8570, 9070, True), (8570, 9065, False), (8575, 9070, False), (8570, 9075, False), (8565, 9070, False),
])
def test_judge_width(rules, bottom, top, passed):
    _, width, _ = judged(rules, [db.Box(0, bottom, W, top)], limit=5)
    assert (width.figure, width.passed) == (top - bottom, passed)


@pytest.mark.parametrize("left, right, text, passed", [
    (0, W, "0..10000", True),
    (5, W, "5..10000", False),
    (0, W - 5, "0..9995", False),
    (-5, W, "-5..10000", False),
    (0, W + 5, "0..10005", False),
])
def test_judge_span(rules, left, right, text, passed):
    _, _, span = judged(rules, [db.Box(left, 8570, right, 9070)], label=("Metal3", None, "VB", 5000, CENTRE))
    assert (span.figure, span.passed) == (text, passed)
    assert span.limit == "0..10000"


def test_rail_in_pieces_with_pads_and_a_stub(rules):
    """Abutting halves, a via pad across both edges and a riser stub leave the rail as declared."""
    boxes = [db.Box(0, 8570, W // 2, 9070), db.Box(W // 2, 8570, W, 9070),
             db.Box(1000, 8520, 1400, 9120), db.Box(7000, 9070, 7400, 10000)]
    results = judged(rules, boxes)
    assert [r.figure for r in results] == [0, 500, "0..10000"]
    assert all(r.passed for r in results)


def test_rail_with_a_gap(rules):
    boxes = [db.Box(0, 8570, 4995, 9070), db.Box(5000, 8570, W, 9070)]
    cl = sketch(rules, {"Metal3": boxes, "prBoundary": [db.Box(0, 0, W, 10080)]},
                [("Metal3", rules.kit["label_purpose"], "VB", 2000, CENTRE),
                 ("Metal3", rules.kit["label_purpose"], "VB", 8000, CENTRE)])
    _, _, span = rails.judge(cl, "VB", "Metal3", CENTRE, WIDTH, 0)
    assert (span.figure, span.passed) == ("0..4995, 5000..10000", False)


def test_slotted_rail_is_not_its_full_width(rules):
    shapes = region(RAIL) - region(db.Box(4000, 8770, 6000, 8870))
    offset, width, _ = judged(rules, list(shapes.each()), label=("Metal3", None, "VB", 1000, CENTRE))
    assert (offset.figure, width.figure) == (-150, 200)
    assert not width.passed and not offset.passed


@pytest.mark.parametrize("label", [
    None,
    ("Metal2", None, "VB", W // 2, CENTRE),
    ("Metal3", 0, "VB", W // 2, CENTRE),
    ("Metal3", None, "VBX", W // 2, CENTRE),
    ("Metal3", None, "VB", W // 2, 5000),
], ids=["no_label", "on_metal2", "drawing_purpose", "other_net", "off_the_rail"])
def test_no_vb_shape_fails(rules, label):
    results = rails.judge(rail_cell(rules, [RAIL], label=label), "VB", "Metal3", CENTRE, WIDTH, 0)
    assert len(results) == 1
    r = results[0]
    assert (r.figure, r.passed, r.detail) == ("none", False, "no VB shape on Metal3")


def test_no_boundary_is_an_error(rules):
    with pytest.raises(QaError, match="no prBoundary"):
        judged(rules, [RAIL], boundary=False)


def test_rail_run_on_the_built_cell(rules, gds_dir):
    rr = rails.run(CellLayout(rules, gds_dir / f"{CELL}.gds", CELL), None, rules.limits["RAIL.a"])
    assert rr.status == "pass" and rr.examined == 1
    assert [r.figure for r in rr.results] == [0, 500, "0..59520"]


def test_rail_run_without_the_vb_label(rules, gds_dir, tmp_path):
    lbl = rules.layer("Metal3", rules.kit["label_purpose"])
    gds = edited(gds_dir, lambda ly, top: erase(ly, top, lbl), tmp_path / f"{CELL}.gds")
    runs = deck.run_cell(rules, gds, CELL, ["RAIL.a"])
    assert runs[0].status == "fail" and deck.exit_code(runs) == 1
    assert runs[0].results[0].line().startswith(f"RAIL.a {CELL} rail VB Metal3: no VB shape on Metal3")


def test_rail_run_without_a_boundary(rules, gds_dir, tmp_path):
    gds = edited(gds_dir, lambda ly, top: erase(ly, top, rules.layer("prBoundary")), tmp_path / f"{CELL}.gds")
    runs = deck.run_cell(rules, gds, CELL, ["RAIL.a"])
    assert runs[0].status == "error" and deck.exit_code(runs) == 2
    assert "no prBoundary" in runs[0].error


# ---- PTAP.a

TRANS = db.Box(10000, 1800, 14900, 7110)
STRIP = db.Box(-10000, -10000, 40000, 1700)     # Activ, pSD and VEE Metal1 below every TRANS


def hbt_labels(trans):
    c = trans.center()
    return [("TEXT", None, s, c.x, c.y + dy) for s, dy in (("C", 500), ("B", 0), ("E", -500))]


def tie_box(dx, dy, side):
    """A Cont dx from TRANS's left or right edge and dy below it."""
    top = TRANS.bottom - dy
    if side == "left":
        return db.Box(TRANS.left - dx - 160, top - 160, TRANS.left - dx, top)
    return db.Box(TRANS.right + dx, top - 160, TRANS.right + dx + 160, top)


def ptap_cell(t, conts, trans=(TRANS,), net="VEE", extra=None):
    shapes = {"TRANS": list(trans), "Activ": [STRIP], "pSD": [STRIP], "Metal1": [STRIP], "Cont": list(conts)}
    for k, v in (extra or {}).items():
        shapes.setdefault(k, []).extend(v)
    texts = [("Metal1", t.kit["label_purpose"], net, 0, 0)]
    for tr in trans:
        texts += hbt_labels(tr.bbox())
    return sketch(t, shapes, texts)


@pytest.mark.parametrize("b, want", [
    (db.Box(150, 0, 200, 100), (2500, 50, 0)),
    (db.Box(-200, 20, -70, 60), (4900, 70, 0)),
    (db.Box(0, 130, 100, 200), (900, 0, 30)),
    (db.Box(30, -300, 60, -40), (1600, 0, 40)),
    (db.Box(130, 140, 200, 200), (2500, 30, 40)),
    (db.Box(-60, -90, -30, -40), (2500, 30, 40)),
    (db.Box(50, 50, 300, 300), (0, 0, 0)),
    (db.Box(100, 0, 200, 100), (0, 0, 0)),
])
def test_gap2(b, want):
    a = db.Box(0, 0, 100, 100)
    assert ptap.gap2(a, b) == want
    assert ptap.gap2(b, a) == want


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_picks_the_nearer(reverse):
    near, far = tie_box(4815, 1340, "right"), tie_box(4820, 1340, "left")
    boxes = [near, far][::-1] if reverse else [near, far]
    (d2, dx, dy), tie = ptap.nearest(TRANS, boxes)
    assert (tie, d2, dx, dy) == (near, 4815 ** 2 + 1340 ** 2, 4815, 1340)


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_among_equals(reverse):
    left, right = tie_box(300, 1340, "left"), tie_box(300, 1340, "right")
    above = db.Box(TRANS.left + 100, TRANS.top + 1340, TRANS.left + 260, TRANS.top + 1500)
    below = db.Box(TRANS.left + 100, TRANS.bottom - 1500, TRANS.left + 260, TRANS.bottom - 1340)
    pairs = ([left, right], [above, below])
    for pair, want in zip(pairs, (left, below)):
        boxes = pair[::-1] if reverse else pair
        assert ptap.nearest(TRANS, boxes)[1] == want


def test_nearest_of_nothing():
    assert ptap.nearest(TRANS, []) is None


def test_ties_are_only_contacted_p_diffusion_on_the_net(rules):
    good = db.Box(2000, 300, 2160, 460)
    conts = [
        good,
        db.Box(12000, 1900, 12160, 2060),       # inside TRANS
        db.Box(3000, 1650, 3160, 1810),         # straddles the strip's top edge
        db.Box(4000, 3000, 4160, 3160),         # no Activ, pSD or Metal1
        db.Box(20000, 300, 20160, 460),         # Activ without pSD
        db.Box(22000, 300, 22160, 460),         # pSD without Activ
        db.Box(24000, 300, 24160, 460),         # on a Metal1 island
    ]
    shapes = {"TRANS": [TRANS], "Cont": conts,
              "Activ": [db.Box(-1000, 0, 19000, 1700), db.Box(19500, 0, 21000, 1700),
                        db.Box(23000, 0, 25000, 1700)],
              "pSD": [db.Box(-1000, 0, 19000, 1700), db.Box(21500, 0, 25000, 1700)],
              "Metal1": [db.Box(-1000, 0, 23000, 1700), db.Box(23500, 0, 25000, 1700)]}
    for layer in ("Activ", "pSD", "Metal1"):
        shapes[layer].append(db.Box(9000, 0, 16000, 8000))
    texts = [("Metal1", rules.kit["label_purpose"], "VEE", 0, 100)] + hbt_labels(TRANS)
    cl = sketch(rules, shapes, texts)
    assert ptap.ties(cl, "VEE") == [good]
    assert ptap.ties(cl, "VCC") == []


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("dx, dy, figure, passed", [
    (4815, 1340, 4.998, True),
    (4820, 1340, 5.003, False),
    (4817, 1340, 5.0, True),                # 24999089 dbu²
    (4818, 1340, 5.001, False),             # 25008724 dbu²
    (3000, 4000, 5.0, True),                # exactly the limit
    (3000, 4005, 5.004, False),
])
def test_ptap_limit(rules, side, dx, dy, figure, passed):
    rr = ptap.run(ptap_cell(rules, [tie_box(dx, dy, side)]), None, rules.limits["PTAP.a"])
    assert rr.examined == 1 and len(rr.results) == 1
    r = rr.results[0]
    assert (r.figure, r.passed, r.limit) == (figure, passed, "5.000 µm")
    assert r.detail.endswith(f"(dx {dx}, dy {dy} dbu)")


@pytest.mark.parametrize("inside", ["left", "right"])
def test_ptap_nearer_side_counts(rules, inside):
    outside = "right" if inside == "left" else "left"
    near, far = tie_box(4815, 1340, inside), tie_box(4820, 1340, outside)
    rr = ptap.run(ptap_cell(rules, [near, far]), None, rules.limits["PTAP.a"])
    assert rr.status == "pass"
    assert f"to the tie at ({near.left}, {near.bottom})" in rr.results[0].detail


def test_ptap_without_ties_fails(rules):
    rr = ptap.run(ptap_cell(rules, [tie_box(100, 1340, "left")], net="VCC"), None, rules.limits["PTAP.a"])
    assert rr.status == "fail"
    assert (rr.results[0].figure, rr.results[0].detail) == ("none", "no ptap1 tied to VEE")


def test_ptap_without_hbts_has_no_subject(rules):
    rr = ptap.run(ptap_cell(rules, [tie_box(100, 1340, "left")], trans=()), None, rules.limits["PTAP.a"])
    assert rr.status == "no subject" and not rr.results


def test_ptap_trans_not_a_rectangle_is_an_error(rules):
    corners = ((10000, 1800), (14900, 1800), (14900, 7110), (12000, 7110), (12000, 5000), (10000, 5000))
    bent = db.Polygon([db.Point(x, y) for x, y in corners])
    with pytest.raises(QaError, match="is not a rectangle"):
        ptap.run(ptap_cell(rules, [tie_box(100, 1340, "left")], trans=(bent,)), None, rules.limits["PTAP.a"])


def test_ptap_p_diffusion_in_nwell_is_no_tie(rules):
    cont = tie_box(100, 1340, "left")
    cl = ptap_cell(rules, [cont], extra={NWELL: [cont.enlarged(300, 300)]})
    assert ptap.ties(cl, "VEE") == []


def test_ptap_run_on_the_built_cell(rules, gds_dir):
    rr = ptap.run(CellLayout(rules, gds_dir / f"{CELL}.gds", CELL), None, rules.limits["PTAP.a"])
    assert rr.status == "pass" and rr.examined == 6
    assert all(r.figure == 1.34 and "(dx 0, dy 1340 dbu)" in r.detail for r in rr.results)


def test_ptap_run_on_the_built_cell_for_another_net(rules, gds_dir):
    rr = ptap.run(CellLayout(rules, gds_dir / f"{CELL}.gds", CELL), None, rules.limits["PTAP.a"], net="VCC")
    assert rr.status == "fail"
    assert [r.detail for r in rr.results] == ["no ptap1 tied to VCC"] * 6


def test_ptap_run_without_the_strip_contacts(rules, gds_dir, tmp_path):
    def edit(ly, top):
        erase(ly, top, rules.layer("Cont"), keep=lambda s: s.bbox().bottom != 300)

    gds = edited(gds_dir, edit, tmp_path / f"{CELL}.gds")
    runs = deck.run_cell(rules, gds, CELL, ["PTAP.a"])
    assert runs[0].status == "fail" and deck.exit_code(runs) == 1
    assert [r.passed for r in runs[0].results] == [False] * 6
    assert all(r.detail == "no ptap1 tied to VEE" for r in runs[0].results)
