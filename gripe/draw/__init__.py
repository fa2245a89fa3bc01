"""Cell generators: one module a cell, each with draw(table) -> Canvas."""
from gripe.draw import bias, efbuf, fill

GENERATORS = {bias.CELL: bias.draw, efbuf.CELL: efbuf.draw}
GENERATORS.update({name: fill.drawer(name) for name in fill.SITES})
