"""Cell generators: one module a cell, each with draw(table) -> Canvas."""
from gripe.draw import bias, efbuf

GENERATORS = {bias.CELL: bias.draw, efbuf.CELL: efbuf.draw}
