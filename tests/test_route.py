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
