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
needs, a table device that the schematic lacks, a comparison with the
schematic that names none of the layout's devices, or a mirror span that is
not symmetric about its axis. A declared device that the layout lacks, or
that the comparison pairs with a wrong body, is a finding (below), not an
error. The committed copies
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
- every resistor body as resistor poly under SalBlock inside pSD and
  outside nSD (rppd), or under RES (rsil), with its two heads: the GatPoly
  outside SalBlock and RES that touches it. The poly is GatPoly, or PolyRes
  where no GatPoly lies under it, which is how the kit draws its clamp
  resistors. W, L and orientation are taken from the body and the side its
  heads are on. Whether PolyRes marks the body is recorded, because the
  kit's LVS deck derives its resistors from that marker.

Nets are extracted with klayout.db over Cont, the metals and vias and the
resistor heads, named by the port labels. The cell is flattened first,
because a hierarchical netlist names each subcell's nets on their own and
equal names of different nets would meet. The layout's netlist is compared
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
and E nets, or the same two resistor nets) joins its side. The comparer's
unnamed and mismatched devices are written to the findings; on our clean
cells there are none.

A declared device, group member or resistor body that the layout lacks is a
finding line of its own, its figure the count against a limit of 0:

    NX.a gripe_efbuf_1 pair QF1/QF2: 1 declared device missing (QF1) (limit 0; 5 npn13G2 units examined)

SYM.a and NX.a give it on the pair, MAT.a on the matched group, whatever the
other side holds, so a pair with both devices gone is a finding too. A
device in no pair and no matched group is reported by NX.a (an HBT) or MAT.a
(a resistor) as `device NAME (in no pair or group)`. The names are the ones
the comparison left; of parallel members wired alike it chooses which. The
rest of the pair is still judged on the devices present: SYM.a's window is
theirs with their mirror images, so the XOR shows where the device is
missing, and a pair with no device left has the missing line alone. Every
other pair and group of the cell is judged as usual. The SYM.a windows in
the findings JSON list the missing names (`missing`).

A miswired layout can make the comparer pair a declared body with a layout
device that the table contradicts: one of another type, or a body of
another W and L. With the follower Q6 of gripe_chef_1 turned by 180 degrees
its column is rewired, and RFN (2000 x 900) is paired with a tail collector
body of 600 x 2315. Such a name is taken off the layout device and treated
like a missing one, with a finding line that names what it got:

    MAT.a gripe_chef_1 group RFP/RFN: 1 declared resistor body paired with a wrong body (RFN: a 600 x 2315 body at (165540, 2977), not 2000 x 900) (limit 0; 35 resistor bodies examined)

The figure is the count of such bodies, limit 0, on the pair (SYM.a, NX.a)
and the group (MAT.a). The SYM.a windows list them under `wrong`, and none
of them under `missing`. Every other pair and group is still judged. Only
names that the comparison pairs with a mismatch are held to the table: a
body one grid step longer, wired as drawn, is paired as a match and is
MAT.a's to judge by its L.

## The rules

| ID | subject | figure | limit |
|---|---|---|---|
| SYM.a | each declared pair | XOR area per layer of the table, dbu², left of the axis | 0 |
| SYM.b | each mirror span of the cell (`mirror`) | XOR area per layer of the table, dbu², left of the span's axis; width in no span, dbu | 0; 0 |
| MAT.a | each matched group of resistors | W and L spread (dbu), segment count, orientation | 0; equal; equal |
| NX.a | each declared pair of HBTs | emitters of each side | difference 0 |
| HBT.a | every TRANS region | altered devices and foreign shapes | 0 (SG13G2 Layout Rules, Section 6.1) |
| RAIL.a | the bias rail VB on its layer | centre offset from its track, width, span | offset 0; the table's width; the cell's boundary |
| PTAP.a | every HBT | distance from its TRANS to the nearest substrate tie | the table's PTAP.a (5 µm) |
| SPC.a | the storage pair (`storage`) | edge and centre distance of the two collector bars, µm | none (reported, not judged) |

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
reflection for information, with the crossovers of the pairs on the centre
line swapped, so it reads 0 on every layer of the clean latch.

A cross-coupled pair crosses its own axis, so the table declares each
crossing as a crossover of the pair, a box in dbu that is its own mirror
image about the pair's axis, with the two wiring layers it swaps:

    pairs:
      - devices: [QS1, QS2]
        axis: centre
        crossover:
          - {box: [x1, y1, x2, y2], swap: [Metal2, Metal3]}

Inside the box Q runs on Metal2 on one side of the axis and on Metal3 on
the other, Q_N the reverse, and each Via2 lies off the axis. The crossover
is then its own image under the mirror combined with the swap of the two
layers. The box joins the pair's window. Inside it, Metal2 left of the axis
is compared with the mirror image of Metal3 right of it, and the reverse.
Every other layer (Via2 included), and every layer outside the box, is
compared with its own mirror image as before. The figure is still the XOR
of each layer left of the axis, with a limit of 0. A crossover drawn as a
plain mirror image (both nets straight across on Metal2) fails on Metal2 and
Metal3, and so does a true crossover where none is declared. The box must
hold the whole crossing, because a track that reaches one grid step past it
is judged plainly there. A box that is not symmetric about the axis, two
boxes of one pair that overlap, or a swapped layer that the table lacks
stop the rule. The findings JSON records the boxes in the pair's window
(`crossover`, each with its `box` and `swap`), and the Markdown names them.

A pair window holds only its devices, so a collector riser between two
columns, a load's riser or the latch's Via2 exit pads (their tops at 8.01 to
8.21 µm, above every footprint) could move on one side unseen. SYM.b judges
the rest of the cell. The table gives each cell its mirror spans:

    mirror: [whole]                      # the boundary about its centre line
    mirror:
      - {range: [x1, x2], axis: x}       # two latches side by side
      - {range: [x3, x4], axis: x', crossover: [{box: [...], swap: [Metal2, Metal3]}]}

A span's window is its x range over the height of the boundary and the
cell's shapes. Inside it every layer of the table is compared with its
mirror image about the span's axis, with the span's own crossovers and
those of every pair on the same axis swapped as SYM.a swaps them, and the
XOR left of the axis is the figure, limit 0. The findings name the span and
the layer:

    SYM.b gripe_chef_1 span whole Metal2: XOR 44400 dbu² (limit 0; 24 span layers examined)

The spans together must cover the cell's width (its boundary and its
shapes): one more result of the rule, `spans`, gives the width in no span,
limit 0. A span whose range is not symmetric about its axis, a crossover
that is not, or two crossovers of one span that overlap stop the rule.
gripe_efbuf_1, gripe_chef_1, gripe_dlatch_1 and the fillers are `whole`.
The bias cell has no mirror span (its reference device and helper are no
pair), so SYM.b has no subject there.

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
inside TRANS outside the kit's cells. Any orientation is accepted. A cell
without TRANS and without the kit cell has no subject.

RAIL.a finds the shapes of the bias-rail layer (`template.bias_rail`,
Metal3) that carry the VB label, and takes as the rail the band in which
they cover the longest stretch in x, the one nearest the track among equals.
Shapes merged into it, such as via landings or a stub, leave the band
alone, and a rail drawn in abutting pieces is one rail. The band's centre
must lie on offset + track × pitch (8820 dbu), its height must be the
declared width (500 dbu), and it must run from the boundary's left edge to
its right edge, exactly. A cell without the labelled shape fails with "no
VB shape on Metal3"; a cell without prBoundary stops the rule.

PTAP.a takes as a tie every Cont inside Activ and pSD, outside NWell and
outside every TRANS, under Metal1 of the table's tie net (VEE), as probed
in the extracted nets. A ptap1 without a contact, or on another net, is
no tie. Each HBT is a result of its own: the distance from its TRANS box to
the nearest tie box, edge to edge, judged squared in integer dbu against
5000², and printed in µm with its dx and dy. On our cells every HBT is
1.340 µm above the strip under the VEE rail.

SPC.a measures the storage pair of a cell that declares one (`storage:
[QS1, QS2]` in the latch). Each device is found by the names of the
comparison with the schematic, as for the other rules. Its collector is the
Metal1 bar of its placed npn13G2 under the kit cell's own C label, 1850 by
240 dbu and 1010 dbu above the device's origin at R0. The edge distance is
the least distance between the two bars, and the centre distance runs
between the centres of their boxes. Both are computed in integer dbu and
printed in µm to the nm, and the findings JSON (`storage`), the Markdown and
the marker database carry the two boxes in dbu. The figures are reported
for information and never judged, so the rule's status is `reported` and it
never fails a run. On the test pair of `tests/storage_pair.py` the line is

    SPC.a storage_pair storage QS1/QS2: edge distance 4.850 µm (dx 4850, dy 0 dbu) (limit none, reported, not judged; 2 collectors examined)

A storage device that the layout lacks is a finding of its own, as for the
other rules, and then nothing is measured. A storage device that the
schematic lacks stops the rule, and so does one that LVS names but that is
no placement of the kit's npn13G2 (a flattened HBT has no C bar of the
kit). A cell without `storage` has no subject.

## The gdstk recomputation

`crosscheck/symmetry.py` recomputes SYM.a with gdstk and nothing of the
decks' code:

    python3 crosscheck/symmetry.py --table rules/gripe.yaml \
        --findings build/qa/CELL.findings.json [--out FILE.json] build/gds/CELL.gds

It reads the GDS and the table, finds the boundary itself, and computes per
layer of the table the whole cell's XOR against its reflection and each
declared pair's XOR inside the pair's window. From the deck's findings it
reads the unit windows and nothing else (never an area): 22 identical
npn13G2 placements carry no names, so the windows must come from the deck's
naming. It then checks on its own that each pair's axis is the table's,
that each unit's two windows mirror each other exactly about it, that each
window holds exactly one device (one placement of the kit cell, or one
resistor body) wholly inside, and that the named units and the missing
names belong to the pair. A pair that lost some of its devices is judged on
the windows written (those of the devices present). A pair that lost all of
them has no window: the script says so in one line,

    crosscheck SYM.a gripe_chef_1 window Q5/Q6: pair Q5/Q6: not judged: the deck found none of its devices in the layout (missing: Q5, Q6), so it has no window

and counts it as a failed check, never as a pass.
Exit 0 when its own checks pass, 1 when one fails, 2 when it cannot run.

Crossovers come from the table. The script checks that the findings' window
records the same boxes and layers, that each box is its own mirror image
about the pair's axis and that no two overlap, and then swaps the two layers
inside each box as the deck does. The whole cell's figure swaps the
crossovers of the pairs on the centre line.

SYM.b is recomputed from the table alone: each span's window, crossovers
(its own and its axis's pairs') and XOR per layer, and the width that no
span covers. A span whose range is not symmetric about its axis stops the
script (exit 2). A crossover of a span that is not symmetric about its axis,
or two that overlap, is a failed check, as for a pair.

`crosscheck/spacing.py` recomputes SPC.a in the same way and takes the same
arguments. From the findings it reads the storage pair's collector boxes and
missing names, never a distance. It checks on its own that each box is
exactly the Metal1 polygon under the C label of one placement of the kit's
npn13G2 (at any depth and in any orientation), and that the two boxes
belong to two placements. It then computes both distances from those bars
in integer dbu. A pair that lost a device is not measured, and the script
counts that as a failed check.

`tests/test_crosscheck.py` runs the deck and the script on every drawn cell
and on every damaged copy of `tests/cases/qa/` and requires the same areas,
to the dbu², for every pair, every span and every layer, for the whole cell,
and the same width in no span. On the copies
whose unit was nudged, lengthened or turned, the script's mirror check
fails as well, and on the flattened npn13G2 its device check does, which
SYM.a alone (XOR 0) does not see. On the copy without Q5 and Q6 its window
check fails with the line above; the deck has no XOR for that pair either.
On the copy with Q6 turned the two agree with no failed check. On the copy
with Q1B mirrored, the units of the tail groups RCT1 and RET1 that keep
their names pair across the group off their mirror positions, and the
script's mirror check fails on both groups, while the areas agree.
It also requires the same areas on a storage pair drawn with klayout.db
(`tests/storage_pair.py`) whose crossover is true, drawn as a plain mirror
image, undeclared, with a Via2 off by one grid step, or with its box one
grid step too small. `tests/test_qa_spacing.py` requires the same
collector boxes and distances, to the dbu, on that pair in several
placements, including one collector moved one grid step away from the
other or toward it, which changes each distance by exactly 5 dbu.

## The kit's libraries

    python -m gripe qa --library sg13g2_stdcell|sg13g2_io [--run-dir DIR]

runs the decks on a library of the table's `libraries` in report mode: every
finding is written to `DIR/LIB.md`, `DIR/LIB.findings.json` and
`DIR/LIB.lyrdb` (items under the kit cell they were found in), and the exit
code is 0 unless a rule could not run (2).
The entry names the GDS under the kit root, the cell that holds the
library's cells when they are not top cells (sg13g2_io keeps its 22 cells
under `sg12g2_Gallery`), the row height, the supply rails with their layer,
centre and width (from the library's LEF), the tie net, and each rule's
subject there:

| rule | subject in a kit library |
|---|---|
| SYM.a | the whole cell against its reflection about its boundary's centre line, per layer |
| MAT.a | resistor bodies grouped by type and W only; the spread of L, the segment counts and the orientations are reported with each group's size |
| RAIL.a | each supply rail, as for the bias rail, and the boundary's height against the row height |
| NX.a | no subject: a kit library declares no pairs |
| SYM.b | no subject: a kit library declares no mirror span (SYM.a judges the whole cell) |
| SPC.a | no subject: a kit library declares no storage pair |
| PTAP.a, HBT.a | every HBT; no subject in a cell without one |

Grouping by W alone is deliberate: groups formed by W, L and orientation
could never differ. A device is a chain of bodies through nets that meet
exactly two body heads and carry no label, diffusion contact or gate.

`make` writes both reports (`make qa-kit`), and the sign-off holds the
committed `reports/kit/sg13g2_stdcell.md` and `reports/kit/sg13g2_io.md`
equal to them (`make qa-kit-commit` refreshes them). What they show:

- sg13g2_stdcell: every rail is on its centre and 440 dbu wide, and all
  run across the cell but one: the VSS rail of `sg13g2_nor3_2` ends at
  4325 dbu, 5 dbu past its 4320 dbu boundary (its LEF says the same). 80 of
  the 84 cells differ from their reflection on some layer. No cell has a
  resistor or an HBT.
- sg13g2_io: the two clamp resistors of `sg13g2_IOPadAnalog` are one group
  (rppd, W 500) with L 3540 and 12900 dbu, which the kit's netlist also
  gives. The RC clamp's 26 bodies form one device, as in the kit's netlist,
  and none of them, nor the secondary protection's body, carries PolyRes.
  The kit's LVS deck derives rppd from PolyRes. The corner cell's rails
  turn the corner, so its RAIL.a findings are expected.

## Speed

`tests/speed_qa.py` times the decks (it is not a test). Run three times on
one core (`taskset -c 5 python3 tests/speed_qa.py`, commit 2c55723,
2026-12-20):

| run | wall time | peak memory of the process |
|---|---|---|
| the six rules on gripe_chef_1, naming included | 0.36 to 0.39 s a run (mean of 5 runs each time) | 91 MB |
| every rule in report mode on the 84 cells of sg13g2_stdcell, the GDS read included | 0.78 to 0.82 s | 91 MB |

`tests/speed_kit.py` runs the decks on sg13g2_io and then the kit's
`run_drc.py` (default rule set, one worker) on the same GDS, each pinned to
one core, and writes `reports/kit/speed.md`, which names its run. We aim
for the decks at 10 % of the kit DRC's time or less. On commit 2c55723
(core 4, 2026-12-20) the decks took 22.6 s and 247 MB, the kit's DRC
586.8 s and 2237 MB (it found 18 markers in 7 rules), so the decks took
3.9 % of its time.
