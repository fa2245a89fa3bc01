# The QA decks

The decks judge a drawn cell against the declarations of the rule table
(`rules/gripe.yaml`): its pairs, groups and matched resistors. They run in
every `make` on every drawn cell, before the sign-off, and a finding fails
the build:

    python -m gripe qa [--rule ID] [--cell CELL] [--run-dir DIR] GDS...

Each cell gets `DIR/CELL.findings.json`, `DIR/CELL.findings.md` and
`DIR/CELL.lyrdb` (a marker database with one category per rule; open it
over the GDS in KLayout's marker browser). The exit code is 0 when every
rule passes, 1 on a finding and 2 when a rule could not run: an unreadable
GDS, a cell that is not in the table, a table without a layer the rule
needs, or a declared device that is not in the layout. The committed copies
of our cells' findings are in `reports/qa/` (`make qa-commit`), and the
sign-off holds them equal to the ones just built.

All geometry is in integer database units (1 dbu = 1 nm, grid 5 dbu). A
finding reads

    SYM.a gripe_chef_1 pair R2P/R2N GatPoly: XOR 17600 dbu² (limit 0)

## Naming the devices

A GDS carries no device names, so the decks name devices the way LVS does.
`gripe/qa/layout.py` flattens the cell and finds:

- every HBT as a TRANS region, its terminals at the kit cell's own C, B and
  E labels, its emitters as the EmWind regions inside it;
- every resistor body as GatPoly under SalBlock inside pSD (rppd) or
  GatPoly under RES (rsil), with its two heads (the rest of its GatPoly).
  W, L and orientation are taken from the body and the side its heads are on.

Nets are extracted with klayout.db over Cont, the metals and vias and the
resistor heads, named by the port labels. The layout's netlist is compared
with the cell's schematic by `NetlistComparer`, device by device, with no
merging of parallel or series devices, so every unit and every series
segment keeps the schematic's name (`RCT5A_1`, `RCT5A_2`). The method reads
nothing of the generator, so a damaged copy is named the same way.

Devices that the schematic cannot tell apart get arbitrary names from the
comparer: in the CHEF it put QT1A at x = 41.04 um and QT1C at 195.12 um,
which are no mirror pair. The table therefore declares such devices as a
group (parallel units, interchangeable tail units, the split halves of one
resistor), and a pair names groups:

    groups:
      Q1: [Q1A, Q1B]
      QT1: [QT1A, QT1B, QT1C, QT1D]
    pairs:
      - {devices: [Q1, Q2], axis: centre}
      - {devices: [QT1], axis: centre}     # a group that is its own mirror

A group is judged as one. Within a pair, units are paired by mirror
position (each unit with the one nearest its mirror image), and a unit that
LVS cannot name but that is wired in parallel to a named one (the same C, B
and E nets, or the same two resistor nets) joins its side. A declared device
of which no unit is found stops the rule with exit 2. The comparer's
unnamed and mismatched devices are written to the findings; on our clean
cells there are none.

## The rules

| ID | subject | figure | limit |
|---|---|---|---|
| SYM.a | each declared pair | XOR area per layer of the table, dbu², left of the axis | 0 |
| MAT.a | each matched group of resistors | W and L spread (dbu), segment count, orientation | 0; equal; equal |
| NX.a | each declared pair of HBTs | emitters of each side | difference 0 |
| HBT.a | every TRANS region | altered devices and foreign shapes | 0 (SG13G2 Layout Rules, Section 6.1) |

SYM.a takes the footprints of all units of a pair (the kit cell's extent
around each TRANS, each resistor's GatPoly with its heads) and their mirror
images as the window. Inside it, the shapes of every layer of the table are
compared with their own mirror image, and the XOR area left of the axis is
the figure. A body of height h nudged by one grid step s gives 2 × s × h on
each layer that the body has. The table's layers are drawing purposes, so the
kit cell's Metal1 pin shape (8/2), which is not symmetric about the device's
centre, is not judged. Geometry is compared flat, never as transformations:
the mirror image of an R0 placement is an M90 placement, which no generator
uses. The deck also computes each cell's whole-cell XOR against its
reflection for information.

MAT.a takes each device's bodies as named by the comparer and grows the
chain through any net that joins exactly two body heads and nothing else,
so an extra series segment is counted. The figures are the spread of W and L
over every body of the group, each device's segment count, and the
orientations. A body that is not a straight rectangle stops the rule.

NX.a sums emitters over every npn13G2 wired as a side's units are. A group
that is its own mirror compares each unit with its mirror partner.

HBT.a passes a TRANS region when an instance of a cell named `npn13G2`
covers it, that cell's shapes (its children's included, on every layer and
purpose, texts too) equal the kit cell's in `sg13g2_pr.gds`, it is placed
without magnification, and nothing but metal and vias (any purpose) is drawn
inside TRANS outside the kit's cells. Any orientation is accepted.

## Speed

`tests/speed_qa.py` times the decks (it is not a test). Run three times on
one core (`taskset -c 0 python3 tests/speed_qa.py`, commit 68ddd75,
2026-12-20):

| run | wall time | peak memory of the process |
|---|---|---|
| the four rules on gripe_chef_1, naming included | 0.27 to 0.40 s a run (mean of 5 runs each time) | 89 MB |
| the 84 cells of sg13g2_stdcell in whole-cell mode (whole-cell XOR, HBT.a, the search for bodies and HBTs), the GDS read included | 0.87 to 1.08 s | 89 MB |

In whole-cell mode 80 of the 84 kit cells differ from their reflection on
some layer of the table; those figures are for information and are not
judged here.
