# The row template

Every GRIPE row cell is drawn on one template, set in the rule table
(`rules/gripe.yaml`, `template`) and drawn by `gripe/draw/template.py` and
`gripe/draw/primitives.py`. All figures here are in um, and the table holds
them in dbu.

## Site and height

- Site `gripe_site`: 0.48 um wide (one Metal2 pitch of the kit's technology
  LEF, so columns line up with the kit's CoreSite), 10.8 um tall. Every cell
  is a whole, even number of sites wide, so its centre line, the axis of its
  mirrored pairs, lies on the drawing grid.
- Rows flip (MX) to share rails, as standard-cell rows do.

## Bands, from the bottom edge

| y (um) | band | what is there |
|---|---|---|
| 0 – 1.0 | VEE rail | Metal1, the full width; under it the ptap1 strip: Activ 0.2 – 0.7 (0.105 in from each side), pSD 0 – 0.9 (flush), Cont every 0.34 um |
| 1.39 – 1.69 | low band | Metal1: resistor bottom heads and the wires from collectors that leave their HBT downwards; Metal2 input pins below an HBT |
| 0.9 – 8.01 | HBT row | the kit's npn13G2 substrate ring (pSD) starts at 0.9 in either orientation, so TRANS spans 1.8 – 7.11 for every HBT |
| 7.4 – 7.8 | Y track | Metal2: a signal track above TRANS (outputs, IREF) |
| 8.57 – 9.07 | VB rail | Metal3, the full width, on track 21 of a 0.42 um pitch (centre 8.82) |
| 9.8 – 10.8 | VCC rail | Metal1, the full width |

Resistor bodies stand between HBT rings (their EXTBlock 0.31 from any ring's
pSD, EXTB.c), from y = 1.82 up, heads contacted on Metal1.

## Sides

At each side, pSD is flush or at least 0.155 in, Activ at least 0.105 in,
EXTBlock at least 0.31 in and metal other than the rails at least 0.2 in, so
any two cells abut in any flip (sign-off's abutment check, every pair and
flip).

## Tail units

Every tail unit of every cell, and the bias cell's reference device, is drawn
by one primitive (`Row.tail_unit` in `gripe/draw/template.py`): the collector
resistor, the HBT and the emitter resistor side by side, in either order. The
HBT is flipped, and its base rises to the VB rail through a stacked Via1 and
Via2. A Metal2 strap takes its emitter to the emitter resistor's top head,
whose bottom head sits on the VEE rail, and its collector runs along the low
band to the collector resistor. The mirror compares each tail's emitter path
with the reference's, so they must extract alike: every emitter strap
extracts to 13.56 ohm in all three cells.

## Rails: width and the VEE budget

- Metal1 carries 1 mA per um of width (SG13G2 Process Specification, Section
  2.15, JMAXM1). The first rails (0.6 um) carried 0.6 mA, less than one EF
  buffer draws, so they were widened to 1.0 um. A cell's current enters the
  rail at each device's foot (0.5 to 1 mA each) and leaves towards the straps
  on both sides.
- The tail currents are mirrored as a voltage (VB) from the bias cell, so
  any VEE difference between the bias cell and a tail moves that tail.
  10 mV moved eight EF buffers' tails by -3.5 % and +3.3 % at tt (the
  `bias_mirror` bench, schematic). The budget is 10 mV
  (`limits.vee_drop_mv`), inside the row's ±5 %.
- What it asks of the block: Metal1 is 0.11 ohm/sq typical and 0.135 at most
  (RSMET1), so a 1.0 um rail is at most 0.135 ohm per um. Between two Metal4
  straps at pitch P, a 0.5 mA foot midway drops 0.25 mA x 0.135 ohm/um x P/2,
  which is 0.34 mV at P = 20 um. A whole EF buffer (2 mA) inside one span
  drops at most 1.35 mV. Each strap reaches the rails through Via1, Via2 and
  Via3, at most 20 ohm a via and 9 typical (RVIA1–3).
- The routed slice (`make block`) straps VCC and VEE on Metal4 every
  14.4 um (1.2 um wide) over Metal1 followpins 2.0 um wide (two flipped rows'
  rails), with 4 x 2 vias a level (from the block's DEF). That is 2.5 ohm a
  level at most and 7.5 ohm a stack (3.4 typical). A stack takes the current
  of one span of two rows. An EF buffer spreads 2 mA over 59.5 um, about
  0.5 mA a span, so two such rows put about 1 mA through a stack: 7.5 mV at
  the vias' maximum and 3.4 mV typical, inside the 10 mV budget. The CHEF
  stage draws 6 mA (12 tail units of 0.5 mA) over 236.16 um, 0.37 mA a span
  on average, so it stays inside the same budget. The block is checked again
  when it grows.
- Inside a cell the rail takes a share of its own. With every tail drawing
  0.5 mA, the extracted VEE wiring puts the CHEF stage's emitter resistor
  feet 4.1 to 4.4 mV above its VEE port, against 1.55 mV for the bias cell's
  reference (The CHEF stage, Tail units and the VEE rail). The rail width was
  not changed for it.

## Pins

Signal pins are on Metal2. In the EF buffer and the bias cell, inputs are
below an HBT (low band), each centred on a column of the pin grid (0.24 um +
k x 0.48 um), and a pair's pins mirror each other about the cell's centre
line. Outputs and IREF are on the Y track, a horizontal Metal2 piece across
several columns. In the CHEF stage each port is a Metal2 riser of its net
(see "Routing inside a cell"), not on the pin grid. VB is on its Metal3 rail,
VCC and VEE on their Metal1 rails. Every port is labelled on its metal (label
purpose 25) with a pin shape (purpose 2), as the kit's cells are.

## What the router needed

The routed slice needed nothing beyond the LEF: no blockages and no track
offsets (The routed slice, What the router needed from the template). The
router reached every pin, off its tracks where needed, with zero violations.
Its flow takes the row height, the site and the VB rail's height from the
table (`python3 -m gripe template-tcl` writes them for the Tcl), and draws
VB's Metal4 straps between rows onto each row's rail. The supply via stacks
put Metal2 pads up to 0.865 um and Metal3 pads up to 0.82 um from a row edge.
The cells' own Metal2 starts at least 1.09 um above the bottom edge (a Via2
landing on the CHEF stage's lowest Metal3 track) and ends at least 1.385 um
below the top edge (the EF buffer's Y risers).

## Routing inside a cell

The EF buffer and the bias cell are routed by their generators directly. The
CHEF stage (56 devices) is routed by `gripe/draw/route.py` from its
schematic's nets. Each net is on one Metal3 track, on a 0.42 um pitch from
1.29 um above the bottom edge up to under the VB rail, with one track above
it. Each pin is on a Metal2 riser of a lane of its own (an HBT's centre lane,
its emitter lane and two reverse lanes, or a resistor column's two edge
lanes), with a Via2 where the riser meets its track. Tracks are chosen widest
net first, a net and its mirror twin together, for the least riser length and
no Metal2 within 0.21 um of another net's. Supplies go straight to their
rails. The router checks its own Metal2 spacing before the kit's DRC sees the
cell (`tests/test_route.py`).

Placement decides the fast nets' wiring. With the signal HBTs first and the
feedback, bypass and load resistors beyond them, the CHEF's extracted
bandwidth at ss was 27.5 GHz. With the feedback and bypass resistors between
the second pair and the follower, the loads between the follower and the
cascode, and the follower's own tail units first, it was 36.4 GHz. Both
figures are from `signoff sim signoff/gripe.toml chef_ac --corner ss` on the
extracted netlist, before the CHEF was re-sized for its extracted figures.
