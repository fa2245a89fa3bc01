"""A cell of two kit npn13G2 wired as the latch's storage pair, with a
crossover of Q and Q_N between Metal2 and Metal3, drawn with klayout.db for
the SYM.a crossover, SPC.a and their gdstk recomputations."""
import shutil
from pathlib import Path

import klayout.db as db
import yaml

from gripe import table
from gripe.qa import deck, layout

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "tests" / "cases" / "qa" / "storage_pair.spice"
CELL = "storage_pair"
STEP = 5

# The cell is 20000 x 10800 with its centre line at x 10000. QS1 and QS2 are
# placed at R0 with their origins 3350 either side of it (y 5000), so their
# kit cells (-3350..3350 x -3330..3780) meet on the axis and the pair window
# is 3300..16700 x 1670..8780. The collector bars (-925..925 x 1010..1250)
# are at 5725..7575 and 12425..14275, y 6010..6250: 4850 dbu apart at their
# edges and 6700 at their centres.
AXIS = 10000
HALF_PITCH = 3350
Y = 5000
EDGE_DX = 2 * HALF_PITCH - 2 * 925
CENTRE_DX = 2 * HALF_PITCH

# The crossover box 8000..12000 x 6500..7700 holds two tracks 200 wide,
# a at y 6500..6700 and b at 7500..7700, with Via2 at x 9600 and 10400,
# 400 either side of the axis. Q runs on Metal2 along a to its via, then on
# Metal3 up a jog at x 9600 and along b to the right; Q_N runs on Metal2
# along b and down a jog at x 10400 to its via, then on Metal3 along a to the
# right. Mirrored about the axis with Metal2 and Metal3 swapped, the
# crossover is itself.
BOX = [8000, 6500, 12000, 7700]
TRACK = 200
CROSSED = {
    "Metal2": [(8000, 6500, 9700, 6700), (8000, 7500, 10500, 7700), (10300, 6500, 10500, 7700)],
    "Metal3": [(9500, 6500, 9700, 7700), (9500, 7500, 12000, 7700), (10300, 6500, 12000, 6700)],
    "Via2": [(9505, 6505, 9695, 6695), (10305, 6505, 10495, 6695)],
}
# Both nets straight along their tracks on Metal2: a plain mirror image
PLAIN = {"Metal2": [(8000, 6500, 12000, 6700), (8000, 7500, 12000, 7700)]}


def build(path, t, wiring=CROSSED, moves=None, flip=(), swap_sides=False, omit=()):
    """The cell as GDS. moves: {device: (dx, dy)}; flip: devices placed MX
    (collector below base); swap_sides puts QS1 right of the axis; omit:
    devices left out with their labels."""
    moves = moves or {}
    ly = db.Layout()
    ly.dbu = t.kit["dbu_um"]
    kit = db.Layout()
    kit.read(str(t.hbt_gds()))
    npn = ly.create_cell(t.kit["hbt_cell"])
    npn.copy_tree(kit.cell(t.kit["hbt_cell"]))
    top = ly.create_cell(CELL)
    top.shapes(ly.layer(*t.layer("prBoundary"))).insert(db.Box(0, 0, 2 * AXIS, 10800))
    purpose = t.kit["label_purpose"]

    def label(layer, text, x, y):
        top.shapes(ly.layer(*t.layer(layer, purpose))).insert(db.Text(text, db.Trans(x, y)))

    sides = (-1, 1) if not swap_sides else (1, -1)
    for dev, side, (c_net, b_net) in (("QS1", sides[0], ("Q_N", "Q")), ("QS2", sides[1], ("Q", "Q_N"))):
        if dev in omit:
            continue
        dx, dy = moves.get(dev, (0, 0))
        x, y = AXIS + side * HALF_PITCH + dx, Y + dy
        up = -1 if dev in flip else 1
        orientation = db.Trans.M0 if dev in flip else db.Trans.R0
        top.insert(db.CellInstArray(npn.cell_index(), db.Trans(orientation, x, y)))
        label("Metal1", c_net, x, y + up * 1130)
        label("Metal1", b_net, x, y - up * 1140)
        label("Metal2", "es", x, y)
    for name, boxes in wiring.items():
        for b in boxes:
            top.shapes(ly.layer(*t.layer(name))).insert(db.Box(*b))
    ly.write(str(path))
    return path


def entry(crossover=True):
    cell = {
        "ports": ["Q", "Q_N"],
        "directions": {"Q": "OUTPUT", "Q_N": "OUTPUT"},
        "devices": {d: {"type": "npn13G2", "nx": 1, "role": "storage pair"} for d in ("QS1", "QS2")},
        "pairs": [{"devices": ["QS1", "QS2"], "axis": "centre"}],
        "matched": [],
        "storage": ["QS1", "QS2"],
        "levels": {"Q": "cml", "Q_N": "cml"},
    }
    if crossover:
        cell["pairs"][0]["crossover"] = [{"box": list(BOX), "swap": ["Metal2", "Metal3"]}]
    return cell


def table_path(folder, change=None, crossover=True):
    """A copy of the table with the cell added; change(cell) edits its entry."""
    d = yaml.safe_load(table.DEFAULT_PATH.read_text())
    d["cells"][CELL] = entry(crossover)
    if change:
        change(d["cells"][CELL])
    p = Path(folder) / "gripe.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


def schematic(folder, monkeypatch):
    """The cell's schematic where the decks look for it."""
    (Path(folder) / "cells").mkdir(exist_ok=True)
    shutil.copy(SCHEMATIC, Path(folder) / "cells" / f"{CELL}.spice")
    monkeypatch.setattr(layout, "ROOT", Path(folder))


def judged(tmp_path, monkeypatch, rules=None, change=None, crossover=True, **drawing):
    """(runs, GDS, table path, table) of the deck on a fresh drawing."""
    path = table_path(tmp_path, change, crossover)
    t = table.load(path)
    gds = build(tmp_path / f"{CELL}.gds", t, **drawing)
    schematic(tmp_path, monkeypatch)
    return deck.run_cell(t, gds, CELL, rules), gds, path, t
