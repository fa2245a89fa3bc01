"""Primitives: sizes, layers and grid; the kit's npn13G2 placed unmodified."""
import klayout.db as db
import pytest

from gripe import table
from gripe.draw import GENERATORS
from gripe.draw.primitives import NPN_R0, Canvas
from gripe.geometry import box, off_grid_shapes

T = table.load()


def region(cv, layer, purpose=None):
    return db.Region(cv.top.begin_shapes_rec(cv.li(layer, purpose)))


def kit_npn():
    ly = db.Layout()
    ly.read(str(T.hbt_gds()))
    return ly, ly.cell(T.kit["hbt_cell"])


def test_npn_pins_are_the_kits():
    ly, c = kit_npn()
    for key, (layer, b) in NPN_R0.items():
        li = ly.layer(*T.layer(layer))
        r = db.Region(c.begin_shapes_rec(li))
        if key == "ring":
            assert r.bbox() == b
        elif key == "TRANS":
            assert (r ^ db.Region(b)).is_empty()
        else:  # a pin bar is one of the cell's shapes on its metal
            assert any(p.bbox() == b for p in r.each()), (key, b)


def test_npn_flip_and_place():
    cv = Canvas(T, "t")
    r = cv.npn("Q", 10000, 5000, flip=True)
    assert r["C"].top < r["B"].bottom  # flipped: collector below base
    assert r["TRANS"] == box(-2450, -2880, 2450, 2430).moved(10000, 5000)
    assert r["C"] == box(-925, -1250, 925, -1010).moved(10000, 5000)
    inst = list(cv.top.each_inst())
    assert len(inst) == 1 and inst[0].cell.name == "npn13G2"


@pytest.mark.parametrize("w,l", [(500, 500), (1000, 4000), (2000, 3000)])
def test_rppd_sizes(w, l):
    cv = Canvas(T, "t")
    r = cv.rppd("R", 1000, 2000, w, l)
    poly = region(cv, "GatPoly")
    assert poly.bbox().width() == w
    sal = region(cv, "SalBlock").bbox()
    assert sal.height() == l and sal.width() == w + 2 * T.rule("Sal.c")
    assert region(cv, "PolyRes").bbox() == box(1000, 2000, 1000 + w, 2000 + l)
    # pSD and EXTBlock enclose the GatPoly by Rppd.b and Rppd.d
    assert region(cv, "pSD").bbox() == poly.bbox().enlarged(T.rule("Rppd.b"), T.rule("Rppd.b"))
    assert region(cv, "EXTBlock").bbox() == poly.bbox().enlarged(T.rule("Rppd.d"), T.rule("Rppd.d"))
    # contacts: Cnt.a squares, Rppd.c from the body, inside the heads
    conts = list(region(cv, "Cont").each())
    assert conts and all(c.bbox().width() == c.bbox().height() == T.rule("Cnt.a") for c in conts)
    gap = min(min(abs(c.bbox().bottom - (2000 + l)), abs(2000 - c.bbox().top)) for c in conts)
    assert gap == T.rule("Rppd.c")
    for c in conts:
        assert r["top"].contains(c.bbox().p1) or r["bot"].contains(c.bbox().p1)
    assert not off_grid_shapes(cv.ly, cv.top, T.kit["grid"])


def test_rppd_under_minimum_width_fails():
    cv = Canvas(T, "t")
    with pytest.raises(ValueError, match="R: width 495 under Rppd.a"):
        cv.rppd("R", 0, 2000, 495, 1000)


def test_via_pads_meet_minimum_area():
    cv = Canvas(T, "t")
    v = cv.via(1, 1000, 1000)
    assert v.width() == v.height() == T.rule("V1.a")
    for layer in ("Metal1", "Metal2"):
        assert region(cv, layer).area() >= 144000


def test_rails_strip_and_bias_rail():
    cv = Canvas(T, "t")
    cv.rails_and_strip(4800)
    tp = T.template
    m1 = region(cv, "Metal1")
    assert m1.bbox() == box(0, 0, 4800, tp["height"])
    br = tp["bias_rail"]
    m3 = region(cv, "Metal3").bbox()
    assert m3.center().y == br["offset"] + br["track"] * br["pitch"]
    assert m3.height() == br["width"] and m3.width() == 4800
    act = region(cv, "Activ").bbox()
    assert act.left == tp["side"]["activ_in"] and act.right == 4800 - tp["side"]["activ_in"]
    labels = {s.text.string for s in cv.top.shapes(cv.li("Metal1", T.kit["label_purpose"])).each()}
    assert labels == {"VCC", "VEE"}


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_cell_is_drawn_from_the_table(cell):
    cv = GENERATORS[cell](T)
    tp = T.template
    assert not off_grid_shapes(cv.ly, cv.top, T.kit["grid"])
    bnd = region(cv, "prBoundary").bbox()
    assert bnd.left == 0 and bnd.bottom == 0 and bnd.height() == tp["height"]
    assert bnd.width() % tp["site"]["width"] == 0
    devs = T.cells[cell]["devices"]
    npns = [d for d in devs.values() if d["type"] == "npn13G2"]
    insts = list(cv.top.each_inst())
    assert len(insts) == sum(d["nx"] for d in npns)
    nres = sum(d["segments"] for d in devs.values() if d["type"] != "npn13G2")
    assert len(list(region(cv, "PolyRes").each())) == nres
    # no PCell and no library proxy anywhere
    for c in cv.ly.each_cell():
        assert not c.is_pcell_variant() and not c.is_proxy()
    # the kit's npn13G2 is there unmodified: every layer equals the kit's
    kly, kc = kit_npn()
    ours = cv.ly.cell("npn13G2")
    assert (ours is None) == (not npns)
    for li in (kly.layer_indexes() if npns else []):
        info = kly.get_info(li)
        a = db.Region(kc.begin_shapes_rec(li))
        b = db.Region(ours.begin_shapes_rec(cv.ly.layer(info)))
        assert (a ^ b).is_empty(), info
    # every port is labelled on metal in the top cell
    labels = set()
    for name in ("Metal1", "Metal2", "Metal3"):
        for s in cv.top.shapes(cv.li(name, T.kit["label_purpose"])).each():
            labels.add(s.text.string)
    assert labels == set(T.cells[cell]["ports"])


@pytest.mark.parametrize("cell", ["gripe_efbuf_1", "gripe_chef_1", "gripe_fill_1", "gripe_fill_2",
                                  "gripe_fill_4", "gripe_fill_8"])
def test_row_cell_equals_its_reflection(cell):
    """A cell drawn as a half and its mirror, and every filler, equals its
    reflection about its centre line on every drawing layer, the ptap1
    strip's contacts included."""
    cv = GENERATORS[cell](T)
    w = region(cv, "prBoundary").bbox().width()
    for name in T.kit["layers"]:
        reg = region(cv, name).merged()
        assert (reg ^ reg.transformed(db.Trans(db.Trans.M90, w, 0))).is_empty(), name
