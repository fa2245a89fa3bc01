# block: the routed slice gripe_slice

`gripe_slice.v` is a small block built of the row cells: the bias cell makes VB
from the reference current into IREF, and the emitter-follower buffer shifts
A/A_N down onto Y/Y_N. It is placed and routed with plain OpenROAD Tcl and its
GDS is merged with KLayout, to show that the cells abut, take power and route
in a real block, and that the result is clean in the kit's DRC and LVS.

## Running it

    make build views                       # the cells' GDS and LEF
    make block                             # flow and merge (block/Makefile.inc)
    signoff run signoff/gripe.toml --only routed -v

The top Makefile includes `block/Makefile.inc` after `CELLS`, `LEF` and `GDS`
are set. Step by step, from the project root:

    openroad -exit -no_init block/flow.tcl   # build/block/6_final.{odb,def,v}
    python3 block/merge.py                   # build/block/6_final.gds

The flow takes about 3 s and the merge under 1 s; `make block` from built cells
about 4 s. The flow log is `build/block/flow.log`, the router's violations
`build/block/6_route_drc.rpt` (empty when clean). Nothing under `build/` is
committed.

## What the flow does (block/flow.tcl)

1. Reads the kit's technology LEF (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`),
   `build/lef/gripe_site.lef` and every `build/lef/gripe_*.lef`; links `gripe_slice`.
2. Floorplan on `gripe_site`: three rows of 10.8 um, 135 sites (64.8 um) wide,
   the core at (21.6, 21.6) um, two row heights inside the die on each side.
   A row is narrower than the two cells side by side (93.12 um), so they land
   in different rows and VB must cross rows. The cells fill 48 % of the core.
   Rows alternate N and FS, so neighbouring rows share a rail.
   Tracks: every routing layer at 0.48 um across x and 0.42 um across y (the
   tech LEF's pitches; Metal2 and Metal4 at the site's 0.48 um). Signals route
   on Metal2 to Metal5. The block's pins go on Metal2 (top and bottom edges)
   and Metal3 (sides) by `place_pins`.
3. `global_placement`, `detailed_placement`, then `filler_placement` with
   `gripe_fill_8 gripe_fill_4 gripe_fill_2 gripe_fill_1`. No buffering, no
   repair: no kit cell enters the block.
4. Supplies: `add_global_connection` joins every VCC pin to VCC (power) and
   every VEE pin to VEE (ground); the fillers' VB pins join VB. `pdngen` draws
   Metal1 followpins 2.0 um wide over the rails (two flipped rows' 1.0 um rails
   meet at the row edge) and **Metal4 straps 1.2 um wide, a VCC/VEE pair every
   14.4 um** (1.2 um apart), with via stacks Metal1 to Metal4 at every rail.
   The pitch is small because the rails carry the mA tail currents of CML
   stages. The straps are the block's VCC and VEE pins (on Metal4).
5. VB: within a row the cells' and fillers' Metal3 rails (0.5 um wide, centre
   8.82 um from the cell's bottom edge, so 8.82 um below the top edge in an FS
   row) join by abutment. Between rows the flow draws two Metal4 straps
   0.8 um wide, each with two Via3 onto every row's VB rail, as special wiring
   of net VB; VB is a special net, so the router leaves it alone. The straps
   stand in the middle of gaps between supply pairs, and the flow stops if one
   comes within 1 um of a supply strap.
6. `global_route`, `detailed_route -or_seed 42 -droute_end_iter 64`; writes
   `build/block/6_final.odb`, `.def` and `.v`.

## The merge (block/merge.py)

KLayout reads the DEF with the technology LEF and the GRIPE LEFs (paths made
absolute at run time) and the layer map of the kit's flow platform,
`$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.map`. Each macro comes in as an empty
cell of its name (LEF geometry is never produced), which the cell's GDS then
fills. Every cell GDS carries a copy of the kit's `npn13G2` cell: merge.py
first checks that each later copy equals the first (KLayout `LayoutDiff`),
then reads the cells with `SkipNewCell`, so the block holds one `npn13G2`.
It stops if a macro stays empty, a kit cell is held twice or a stray top cell
appears, and writes `build/block/6_final.gds` with top cell `gripe_slice`.

## What the router needed from the template

- Nothing beyond the LEF: no blockages, no track offsets. The signal pins
  (IREF, A, A_N, Y, Y_N on Metal2) are not on one 0.48 um column grid (their
  centres fall at different offsets from the site grid); the detailed router
  reaches them off track, with zero violations.
- The VB rail's height: the flow computes each row's rail from 8.82 um and the
  row's orientation. A change of the rail in the template must change
  `vb_rail_y` in flow.tcl.
- The via stacks of the supply straps put Metal2 and Metal3 pads over the
  rails, up to 0.865 um from the row edge; the cells' Metal2 keeps at least
  0.42 um from them (IREF and A start 1.29 and 1.30 um above the bottom edge,
  Y and Y_N end 9.33 um above it), and VB's Metal3 0.865 um.
