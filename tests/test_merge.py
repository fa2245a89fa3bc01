"""The block's merge keeps one copy of the kit's npn13G2 only when every
cell's copy equals the first."""
import sys
from pathlib import Path

import klayout.db as db

from gripe import table
from gripe.draw import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))
import merge  # noqa: E402

T = table.load()


def layout(cell):
    return GENERATORS[cell](T).ly


def test_copies_of_two_cells_are_equal():
    assert merge.same_cell(layout("gripe_chef_1"), layout("gripe_bias_1"), "npn13G2")


def test_a_changed_copy_differs():
    ref = layout("gripe_bias_1")
    top = layout("gripe_efbuf_1")
    top.cell("npn13G2").shapes(top.layer(8, 0)).insert(db.Box(0, 0, 10, 10))
    assert not merge.same_cell(ref, top, "npn13G2")
    sub = layout("gripe_efbuf_1")
    base = next(sub.cell(i) for i in sub.cell("npn13G2").called_cells())
    base.shapes(sub.layer(1, 0)).insert(db.Box(0, 0, 10, 10))
    assert not merge.same_cell(ref, sub, "npn13G2")
