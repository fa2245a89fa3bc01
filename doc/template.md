# The row template

Every GRIPE row cell is drawn on one template, set in the rule table
(`rules/gripe.yaml`, `template`) and drawn by `gripe/draw/template.py` and
`gripe/draw/primitives.py`. All figures are in um here; the table holds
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

At each side: pSD flush or at least 0.155 in, Activ at least 0.105 in,
EXTBlock at least 0.31 in, metal other than the rails at least 0.2 in; so any
two cells abut in any flip (sign-off's abutment check, every pair and flip).

## Rails: width and the VEE budget

- Metal1 carries 1 mA per um of width (SG13G2 Process Specification, Section
  2.15, JMAXM1). The first rails (0.6 um) carried 0.6 mA, less than one EF
  buffer draws; they are now 1.0 um: a cell's current enters the rail at each
  device's foot (0.5 to 1 mA each) and leaves towards the straps on both sides.
- The tail currents are mirrored as a voltage (VB) from the bias cell, so
  any VEE difference between the bias cell and a tail moves that tail:
  10 mV moved eight EF buffers' tails by -3.5 % and +3.3 % at tt (the
  `bias_mirror` bench, schematic). The budget is 10 mV
  (`limits.vee_drop_mv`), inside the row's ±5 %.
- What it asks of the block: Metal1 is 0.11 ohm/sq typical, 0.135 maximum
  (RSMET1), so a 1.0 um rail is at most 0.135 ohm per um. Between two Metal4
  straps at pitch P, a 0.5 mA foot midway drops 0.25 mA x 0.135 ohm/um x P/2:
  0.34 mV at P = 20 um; a whole EF buffer (2 mA) inside one span, at most
  1.35 mV. Each strap reaches the rails through Via1, Via2 and Via3, at most
  20 ohm a via and 9 typical (RVIA1–3).
- The routed block (`block/flow.tcl`, `make block`) straps VCC and VEE on
  Metal4 every 14.4 um (1.2 um wide) over Metal1 followpins 2.0 um wide
  (two flipped rows' rails), with 4 x 2 vias a level (from the block's DEF):
  2.5 ohm a level at most, 7.5 ohm a stack (3.4 typical). A stack takes the
  current of one span of two rows; an EF buffer spreads 2 mA over 59.5 um, so
  about 1 mA for two such rows: 7.5 mV at the vias' maximum, 3.4 mV typical,
  inside the 10 mV budget. A denser CML block (the CHEF stage, 5.5 mA) keeps
  this by its own span current; the block is checked again when it grows.

## Pins

Signal pins are on Metal2. In the EF buffer and the bias cell: inputs below
an HBT (low band), each centred on a column of the pin grid (0.24 um + k x
0.48 um; a pair's pins mirror each other about the cell's centre line);
outputs and IREF on the Y track, a horizontal Metal2 piece across several
columns. In the CHEF stage each port is a Metal2 riser of its net (see
"Routing inside a cell"), not on the pin grid; the block's router reached them
off its tracks. VB is on its Metal3 rail, VCC and VEE on their Metal1 rails.

## What the router needed

The routed block (`block/README.md`) needed nothing beyond the LEF: no
blockages and no track offsets; the router reached every pin, with zero
violations. Its flow takes the row height, the site and the VB rail's height
from the table (`python -m gripe template-tcl` writes them for the Tcl), and
draws VB's Metal4 straps between rows onto each row's rail. The supply via
stacks put Metal2 and Metal3 pads up to 0.865 um from a row edge; cells keep
their Metal2 at least 1.3 um from the bottom edge and 1.47 um from the top. Every
port is labelled on its metal (label purpose 25) with a pin shape (purpose 2),
as the kit's cells are.

## Routing inside a cell

The EF buffer and the bias cell are routed by their generators directly. The
CHEF stage (56 devices) is routed by `gripe/draw/route.py` from its
schematic's nets: each net on one Metal3 track (a 0.42 um pitch from 1.29 um
above the bottom edge up to under the VB rail, and one track above it), each
pin on a Metal2 riser of a lane of its own (an HBT's centre lane, its emitter
lane and two reverse lanes; a resistor column's two edge lanes), with a Via2
where a riser meets its track. Tracks are chosen widest net first, a net and
its mirror twin together, for the least riser length and no Metal2 within
0.21 um of another net's; supplies go straight to their rails. The router
checks its own Metal2 spacing before the kit's DRC sees the cell
(`tests/test_route.py`).

Placement decides the fast nets' wiring: with the signal HBTs first and the
feedback, bypass and load resistors beyond them, the CHEF's extracted
bandwidth at ss was 27.5 GHz; with the feedback and bypass resistors between
the second pair and the follower, the loads between the follower and the
cascode, and the follower's own tail units first, 36.4 GHz (both
`signoff sim signoff/gripe.toml chef_ac --corner ss` on the extracted netlist,
before the CHEF was re-sized for its extracted figures).
