"""Cell generators: one module a cell, each with draw(table) -> Canvas."""
from gripe.draw import bias, chef, dlatch, efbuf, fill

GENERATORS = {bias.CELL: bias.draw, efbuf.CELL: efbuf.draw, chef.CELL: chef.draw,
              dlatch.CELL: dlatch.draw}
GENERATORS.update({name: fill.drawer(name) for name in fill.SITES})
