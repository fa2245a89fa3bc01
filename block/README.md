# The routed slice

`gripe_slice.v` is a small receiver slice built of every row cell drawn so far:
the bias cell makes VB from the reference current into IREF, an EF buffer
shifts the CML pair A/A_N down to the CHEF stage's input level, the CHEF stage
amplifies it back to a CML pair, and a second EF buffer shifts that down onto
Y/Y_N. Y and Y_N also clock two CML D-latches wired as a divide-by-two: the
first latch is transparent while Y is above Y_N, the second while Y_N is above
Y, and the second latch's Q/Q_N, fed back crossed into the first, toggles at
half the clock rate. The block is placed and routed with plain OpenROAD Tcl and
its GDS is merged with KLayout, to show that the cells abut, take power and
route in a real block, and that the result is clean in the kit's DRC and LVS.

| port | direction | level | |
|---|---|---|---|
| IREF | input | bias | reference current of the bias cell |
| A, A_N | input | cml | the slice's input pair |
| Y, Y_N | output | ef | the second EF buffer's outputs, which also clock the latches |
| Q, Q_N | output | cml | the divide-by-two's outputs |

The divide-by-two holds the `dlatch_toggle` row with Q and Q_N each driving one
gripe_efbuf_1 input; with 30 fF on each it fails at 60 GHz at ss.

The levels are the table's `block.levels`, and `python3 -m gripe levels` checks
every connection of the netlist against them.

## Running it

    make block                             # the cells, their LEF, the flow and the merge
    signoff run signoff/gripe.toml --only routed -v

`make` runs `make block` before the sign-off. `PDK_ROOT` (the folder that holds
`ihp-sg13g2`) and `FLOW_HOME` (OpenROAD-flow-scripts' `flow` folder) must be
set, because the flow reads the kit's technology LEF and `merge.py` reads the
layer map under `$FLOW_HOME`. `openroad` must be on the PATH. The top Makefile
includes `block/Makefile.inc` after `CELLS`, `LEF` and `GDS` are set. Step by
step, from the project root, once the cells and their LEF are built:

    python3 -m gripe template-tcl            # build/block/template.tcl
    openroad -exit -no_init block/flow.tcl   # build/block/6_final.{odb,def,v}
    python3 block/merge.py                   # build/block/6_final.gds

The last flow run took 5.5 s (the last line of its log) and the merge 0.5 s.
The flow log is `build/block/flow.log`, the router's violations
`build/block/6_route_drc.rpt` (empty when clean). Nothing under `build/` is
committed.

## The flow (block/flow.tcl)

1. The flow reads the kit's technology LEF
   (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`),
   `build/lef/gripe_site.lef`, every other `build/lef/gripe_*.lef` and
   `block/gripe_slice.v`, and links `gripe_slice`. The row height, the site and
   the VB rail's height come from `build/block/template.tcl`, which
   `python3 -m gripe template-tcl` writes from the rule table.
2. Floorplan on `gripe_site`: five rows of 10.8 um, 560 sites (268.8 um)
   wide, the core at (21.6, 21.6) um, two row heights inside the die on each
   side. A row holds the widest cell (the CHEF stage, 236.16 um) but not the
   six cells side by side (644.16 um), so they land in more than one row and
   VB must cross rows. The cells take 6956.9 um2 of the 14515.2 um2 core (48 %).
   Rows alternate N and FS, so neighbouring rows share a rail. Every routing
   layer gets tracks at 0.48 um across x and 0.42 um across y, the tech LEF's
   pitches. Signals route on Metal2 to Metal5. `place_pins` puts the block's
   pins on Metal2 (top and bottom edges) and Metal3 (sides).
3. `global_placement`, `detailed_placement`, then `filler_placement` with
   `gripe_fill_8 gripe_fill_4 gripe_fill_2 gripe_fill_1`. There is no
   buffering and no repair, so no kit cell enters the block. In the last run
   the rows held, from the bottom: the bias cell (N); the first EF buffer and
   the second latch (FS); the CHEF stage (N); the second EF buffer and the
   first latch (FS); fillers only (N).
4. Supplies: `add_global_connection` joins every VCC pin to VCC (power) and
   every VEE pin to VEE (ground), and the fillers' VB pins to VB. `pdngen`
   draws Metal1 followpins 2.0 um wide over the rails (two flipped rows' 1.0 um
   rails meet at the row edge) and **Metal4 straps 1.2 um wide, a VCC/VEE pair
   every 14.4 um** (1.2 um apart), with via stacks from Metal1 to Metal4 at
   every rail. The pitch is small because the rails carry the tail currents of
   CML stages (The row template, Rails: width and the VEE budget). The straps
   are the block's VCC and VEE pins.
5. VB: within a row the cells' and fillers' Metal3 rails (0.5 um wide, centre
   8.82 um from the cell's bottom edge, so 8.82 um below the top edge in an FS
   row) join by abutment. Between rows the flow draws two Metal4 straps 0.8 um
   wide as special wiring of net VB, each with two Via3 onto every row's VB
   rail. VB is a special net, so the router leaves it alone. The first strap
   stands in the middle of the gap between the first two supply pairs and the
   second three strap pitches (43.2 um) to its right. The flow stops if either
   comes within 1 um of a supply strap. In the last run they stood at x =
   33.12 and 76.32 um, with Via3 at y = 30.42, 34.38, 52.02, 55.98 and
   73.62 um.
6. `global_route`, `detailed_route -or_seed 42 -droute_end_iter 64`, then
   `check_placement`. The flow writes `build/block/6_final.odb`, `.def` and
   `.v`.

## The merge (block/merge.py)

Every cell GDS carries a copy of the kit's `npn13G2` cell. merge.py first
compares each later copy with the first by KLayout's `LayoutDiff` (each copy
with its subcells, in a layout of its own) and stops if one differs.
KLayout then reads the DEF with the technology LEF and the GRIPE LEFs and the
layer map of the kit's flow platform, `$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.map`.
Each macro comes in as an empty cell of its name (LEF geometry is never
produced), which the cell's GDS then fills. The GDS files are read with
`SkipNewCell`, so the block holds one `npn13G2`. The merge stops if a macro
stays empty, a kit cell is held twice or a stray top cell appears, and writes
`build/block/6_final.gds` with top cell `gripe_slice`.

## What the router needed from the template

- Nothing beyond the LEF: no blockages and no track offsets. The EF buffer's
  and the bias cell's inputs are on the pin grid (centres 0.24 um + k x
  0.48 um from the cell's left edge), half a pitch from the block's Metal2
  tracks. The CHEF stage's ports and the latch's Q, Q_N, CLK and CLK_N are
  Metal2 risers at other offsets, and the latch's D and D_N risers are centred
  on a track. The detailed router reaches all of them, and the last run's
  violation report is empty (the first pass left four Metal2 spacing
  violations, which the second cleared).
- The VB rail's height, which the flow takes from the rule table through
  `template.tcl` and turns into each row's rail from the row's orientation.
- Room at the row edges. The via stacks of the supply straps put Metal2 pads
  up to 0.865 um and Metal3 pads up to 0.82 um from the row edge (measured on
  the merged GDS). The cells' own Metal2 starts at least 1.09 um above the
  bottom edge (a Via2 landing on the CHEF stage's lowest Metal3 track, whose
  centre is 1.29 um up) and ends at least 1.19 um below the top edge (the
  latch's risers that end 9.61 um up), so it keeps 0.225 um or more from the
  pads. The cells' own Metal3, the VB rail aside, keeps 1.19 um from the
  bottom edge (the CHEF stage and the latch) and 1.29 um from the top edge
  (the latch).
