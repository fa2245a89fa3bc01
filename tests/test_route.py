"""The in-cell router: one Metal3 track a net, one Metal2 lane a pin; a net
of one pin, a net with no free track and two nets' Metal2 too close fail."""
import klayout.db as db
import pytest

from gripe import table
from gripe.draw import GENERATORS
from gripe.draw.route import RouteError, Router
from gripe.draw.template import Row
from gripe.geometry import box

T = table.load()


def resistor_row(n=2):
    """A row with n resistors of the bias cell's RE, side by side."""
    row = Row(T, "gripe_bias_1")
    row.cv.rails_and_strip(19200)
    rs = [row.res("RE", 1000 + 4000 * i) for i in range(n)]
    return (row, *rs)


def two_resistor_row():
    return resistor_row(2)


def m3_tracks(row):
    m3 = db.Region(row.cv.top.begin_shapes_rec(row.cv.li("Metal3"))).each()
    return [p for p in m3 if p.bbox().height() == 200]   # not the VB rail


def test_a_net_gets_one_track_and_a_riser_per_pin():
    row, a, b, c = resistor_row(3)
    r = Router(row, axis=9600)
    r.res("n1", a, "top")
    r.res("n1", b, "top")
    r.res("n2", a, "bot")
    r.res("n2", c, "top")
    got = r.route()
    assert set(got) == {"n1", "n2"} and got["n1"] != got["n2"]
    assert len(m3_tracks(row)) == 2
    r.check()


def test_a_net_of_bottom_heads_is_a_metal1_strap():
    """Two bottom heads with no other Metal1 between them: one strap, no via."""
    row, a, b = two_resistor_row()
    r = Router(row, axis=9600)
    r.res("n1", a, "bot")
    r.res("n1", b, "bot")
    assert r.route() == {"n1": "Metal1 low band"}
    assert m3_tracks(row) == []
    vias = db.Region(row.cv.top.begin_shapes_rec(row.cv.li("Via1")))
    assert vias.is_empty()


def test_a_strap_blocked_by_another_net_takes_a_track():
    """A third head of another net between the two: no strap, a track."""
    row, a, b, c = resistor_row(3)
    r = Router(row, axis=9600)
    r.res("n1", a, "bot")
    r.res("n1", c, "bot")
    r.res("n2", b, "bot")
    r.res("n2", b, "top")
    got = r.route()
    assert got["n1"] != "Metal1 low band"
    r.check()


def test_a_net_of_one_pin_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    r.res("lonely", a, "top")
    with pytest.raises(RouteError, match="net lonely has one pin"):
        r.route()


def test_no_free_track_fails():
    row, a, b, c, d = resistor_row(4)
    r = Router(row, axis=9600)
    r.tracks = r.tracks[:1]
    r.used = {r.tracks[0]: []}
    r.res("n1", a, "top")
    r.res("n1", c, "top")
    r.res("n2", b, "top")
    r.res("n2", d, "top")
    with pytest.raises(RouteError, match="no free track"):
        r.route()


def test_metal2_of_two_nets_too_close_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    r.drawn = [("n1", box(0, 0, 300, 1000)), ("n2", box(509, 0, 809, 1000))]
    with pytest.raises(RouteError, match="too close"):
        r.check()
    r.drawn = [("n1", box(0, 0, 300, 1000)), ("n2", box(510, 0, 810, 1000))]
    r.check()


def test_supply_pin_that_cannot_reach_its_rail_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    with pytest.raises(RouteError, match="cannot reach its rail"):
        r.res("VEE", a, "top")


def test_the_chef_routes_mirror_symmetric():
    """Every Metal2 and Metal3 shape of the CHEF stage has its mirror image
    about the centre line (labels aside): a pair drawn as one device and its
    mirror routes as one."""
    cv = GENERATORS["gripe_chef_1"](T)
    w = db.Region(cv.top.begin_shapes_rec(cv.li("prBoundary"))).bbox().width()
    for layer in ("Metal2", "Metal3", "Via1", "Via2"):
        reg = db.Region(cv.top.begin_shapes_rec(cv.li(layer))).merged()
        mir = reg.transformed(db.Trans(db.Trans.M90, w, 0))
        assert (reg ^ mir).is_empty(), layer


def test_metal2_near_an_emitter_plate_of_another_net_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    r.plates = [("e1", box(0, 0, 1850, 1555))]
    r.drawn = [("n1", box(2059, 0, 2359, 1000))]
    with pytest.raises(RouteError, match="Metal2 of e1 .* and of n1 .* are too close"):
        r.check()
    r.drawn = [("n1", box(2060, 0, 2360, 1000))]
    r.check()
    r.drawn = [("e1", box(1000, 0, 1300, 3000))]     # its own net may touch it
    r.check()


def test_via1_on_metal1_of_another_net_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    r.metal1 = [("n1", box(0, 0, 600, 600)), ("n2", box(700, 0, 1300, 600))]
    r.vias = [("n1", box(200, 200, 390, 390))]
    r.check()
    r.vias = [("n1", box(900, 200, 1090, 390))]
    with pytest.raises(RouteError, match="Via1 of n1 .* lands on Metal1 of n2"):
        r.check()


def test_via1_off_its_own_metal1_fails():
    row, a, b = two_resistor_row()
    r = Router(row, axis=4800)
    r.metal1 = [("n1", box(0, 0, 600, 600))]
    r.vias = [("n1", box(500, 200, 690, 390))]     # half off the strip
    with pytest.raises(RouteError, match="lands on no Metal1 of its net"):
        r.check()


def _unit_window(cv, q, re):
    """Metal1, Metal2, Via1 and Cont from the tail's centre over its emitter
    resistor, above the ptap1 strip and up to the top of TRANS, moved so that the tail's centre is at 0 and
    the resistor lies to its right."""
    rec = cv.devices
    qx = rec[q]["x"]
    body = db.Region([b["outline"] for b in rec[re]["bodies"]]).bbox()
    right = body.center().x > qx
    x2 = body.right if right else body.left
    win = box(qx, T.template["ptap_strip"]["psd_top"], x2, rec[q]["TRANS"].top)
    out = {}
    for layer in ("Metal1", "Metal2", "Via1", "Cont"):
        reg = db.Region(cv.top.begin_shapes_rec(cv.li(layer))) & db.Region(win)
        tr = db.Trans(-qx, 0) if right else db.Trans(db.Trans.M90, qx, 0)
        out[layer] = reg.transformed(tr).merged()
    return out


def test_every_tail_unit_is_drawn_alike():
    """The emitter path of every tail unit (tail, strap, emitter resistor and
    its tie to VEE) equals the bias cell's reference device's, in every cell."""
    ref = _unit_window(GENERATORS["gripe_bias_1"](T), "QR", "RE")
    units = {"gripe_efbuf_1": [("QT1A", "RET1A"), ("QT1B", "RET1B"), ("QT2A", "RET2A"),
                               ("QT2B", "RET2B")],
             "gripe_chef_1": [(f"QT{n}", f"RET{n}") for n in
                              ("1A", "1B", "1C", "1D", "2A", "2B", "2C", "2D", "5A", "5B",
                               "6A", "6B")]}
    for cell, pairs in units.items():
        cv = GENERATORS[cell](T)
        for q, re in pairs:
            got = _unit_window(cv, q, re)
            for layer, reg in ref.items():
                assert (got[layer] ^ reg).is_empty(), (cell, q, layer)
