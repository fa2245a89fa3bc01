# GRIPE review table

Each finding of the design review held before the first issue (the project's
design review, one round: operation O, limits and errors L, budgets B), with
the test or run that shows it handled, or, where the part is not built yet,
the part of the plan and the open item (`signoff/pending`) that will cover it.
A status says only what has been run.

| # | finding, in short | status | test or run |
|---|---|---|---|
| O1 | a cross-coupled storage pair drawn as a plain mirror shorts on the axis; with a real crossover its plain mirror XOR is never zero | not built: no latch yet. The table's pair schema already takes `crossover` boxes. | will be: the clean latch with zero XOR on every pair and crossover and lvs passing; damaged copies (crossover Via2 moved one grid step, crossover drawn as a plain mirror). Open items `gripe:*:gripe_dlatch_1*`, `todo:qa:symmetry`, `todo:cases:symmetry`. |
| O2 / L1 | a grid-step sliver allowance hides a one-step nudge; float um arithmetic splits a step | handled in the table and the generators: every length is an integer in dbu on the 5 dbu grid; the reader rejects anything else. The symmetry deck is not built. | `tests/test_table.py::test_off_grid_length`, `::test_length_not_integer_dbu`, `::test_resistor_off_grid`; `tests/test_primitives.py::test_cell_is_drawn_from_the_table` (no vertex of a drawn cell off the grid). Deck and gdstk agreement: `todo:qa:symmetry`, `todo:crosscheck:gdstk`. |
| O3 | counting EmWind per TRANS never differs, so nx never fires | handled in the drawing: a device of Nx emitters is Nx instances of the kit's fixed npn13G2 (no PCell). The nx rule is not built. | `tests/test_primitives.py::test_cell_is_drawn_from_the_table` (instances = the table's summed Nx; no PCell or library proxy; the placed npn13G2 equals the kit's on every layer). Rule and copies: `todo:qa:nx`, `todo:cases:nx`, `todo:fault:nx_changed`. |
| O4 / L3 | on kit libraries every rule errors for a missing layer or passes without looking | not built. | `todo:report:sg13g2_stdcell`, `todo:report:sg13g2_io`. |
| O5 / L4 | the CHEF's Q1 under the VCE floor; off devices under any floor; a held latch's op on the balanced point; absolute levels drift with the supply | partly handled: pin levels are stated relative to VCC in the table (`vdd - 0.4`); the EF buffer and bias cell were sized in the VCE window at tt, ss and 3.465 V on the schematic (every device conducting). The VCE check itself is not built. | `docs/sizing.md` (schematic VCE of every device, both input states, tt, ss, 3.465 V, with the commands that made them). VCE benches: `gripe:spec:bias_vce_*`, `gripe:spec:efbuf_vce_*`, `todo:check:vce`. |
| L2 | a damaged copy caught by the wrong check; a rule that cannot run looks like a catch | not built: no deck and no `[[fault]]` yet. | `todo:fault:*`, `todo:cases:*`. |
| L5 | pickers of a worst value take NaN; a case-sensitive reader finds no `npn13g2`; VCE between labelled nets; bisection reports the top of its range | partly: the table reader is strict (garbled file, missing and unknown keys, wrong kit, off-grid numbers each fail with one line naming the file and the key). The operating-point reader is not built. | `tests/test_table.py` (one test per kind of bad table). Reader: `todo:check:vce`. |
| B1 | characterisation plus the upset study can pass CI's time | run counts are in the table's `runs`; no characterisation yet. | CI's time on two cores, in each issue's closing note. |
| B2 | a fault that patches the table re-characterises everything | per-cell targets exist (`make build/gds/CELL.gds` redraws one cell); no fault yet. | `todo:fault:*`. |
| B3 | an issue that draws and characterises a cell cannot fit a session | per-cell make targets; this issue drew two cells without characterisation. | closing notes' timings. |
| B4 | the CHEF needs 221 GHz of gain x bandwidth at ss after layout | sized at ss on the schematic first (41.5 GHz, Q 0.597), measured extracted early: 27.5 GHz with the first placement; placement, a via-free load tap and a re-sizing on the extracted netlist brought it to 16.57 dB, 36.56 GHz, Q 0.625 at ss (246 GHz of gain x bandwidth) | `docs/chef.md` (every attempt with its figures); rows chef_gain, chef_bw, chef_q of `signoff run` |
| B5 | at ss the divider toggles fast only with too little swing | not built. | `gripe:spec:dlatch_*`. |

## Findings of this project's own runs

| # | finding | status | test or run |
|---|---|---|---|
| G1 | the kit's npn13G2 places its base cell mirrored (MX): its collector bar is the upper one and its emitter plate spans y -0.785..0.770 um, not as first assumed | fixed in `gripe/draw/primitives.py` (`NPN_R0`) | `tests/test_primitives.py::test_npn_pins_are_the_kits` reads the kit's cell and compares every pin box |
| G2 | with RCT drawn as two 1.5 um bodies, the EF buffer's extracted bandwidth at ss was 78.96 GHz, under the 80 GHz row | RCT redrawn as one 1 um body of the same resistance (1885 ohm): 82.03 GHz | `signoff run signoff/gripe.toml` (row efbuf_bw); `docs/sizing.md` |
| G4 | the CHEF stage's extracted bandwidth at ss fell from 41.5 GHz (schematic) to 27.5 GHz with the first placement: wiring capacitance on v1, e5, t1 and Y, and via resistance in the 12 ohm R1 path (gain up 1 dB, Q up) | placement changed so the fast nets stay short (36.4 GHz, Q 0.73 at ss); the stage re-sized on its extracted netlist (docs/chef.md) | `signoff sim signoff/gripe.toml chef_ac --corner ss` on the extracted netlist; the whole `signoff run` (rows chef_*) |
| G5 | the router's own Metal2 spacing check let two nets' pieces 0.209 um apart pass (a box grown by 0.209 um only touched the other) | fixed: grown by the full 0.21 um | `tests/test_route.py::test_metal2_of_two_nets_too_close_fails` |
| G3 | Metal1 carries 1 mA per um of width (SG13G2 Process Specification, Section 2.15, JMAXM1); the first 0.6 um VCC and VEE rails carried 0.6 mA, less than one EF buffer draws (2 mA) once its current runs along the rail to a strap | rails widened to 1.0 um; the routed block straps VCC and VEE on Metal4 every 14.4 um; the drop between straps and through the via stacks is estimated against the 10 mV VEE budget in `docs/template.md` (a hand calculation, not a simulation of the block's grid) | `docs/template.md` ("Rails: width and the VEE budget"); the routed block passes `routed` in `signoff run` |

## Cases of the second review of the plan

Two cases found by reading the plan; each is kept here as the project saw it
and what was run for it.

| # | case | status | test or run |
|---|---|---|---|
| R2-1 | pins joined across a VBE of level: CHEF to CHEF and EF output to latch data; each cell's bench passes on its own levels while the slice's devices saturate or break down | the rule is in place: the table names a level for every signal and bias pin (`levels`: `cml` high VCC, low VCC - 0.4 V; `ef` one VBE below; `bias`), the block's ports have levels too, and `python -m gripe levels` fails on any connection of two levels and on a net with other than one driver. The CHEF stage is drawn with its input at the `ef` level and its output at `cml`, and the routed slice is EF buffer, CHEF, EF buffer; its VCE bench runs the CHEF in that chain (an EF buffer drives it, another loads it). The latch is not drawn: its data pins get their levels when it is. The slice's chain (bias cell, EF buffer, CHEF stage, EF buffer) has its own VCE bench and rows in the project's configuration: every npn13G2 of every cell judged. The case itself, run on the schematic with a CHEF stage driving a second one directly (a scratch deck, `signoff sim` at tt and ss): the second stage's input pair sat at VCE 0.085 V (tt) and 0.097 V (ss), saturated, as the case said; the level check refuses that connection. | `tests/test_levels.py` (the block is clean; an EF output into an EF input is caught, both pins; two drivers; unknown pin, garbled and missing files fail to run); `tests/test_levels.py::test_chef_into_chef_is_caught`; `make levels` on the block in every `make`; the chef_vce rows and the rows slice_vce_max, slice_vce_max_high_supply and slice_vce_min of `signoff run` (met: least 0.553 V at ss, greatest 1.275 V at tt, 1.376 V at tt 3.465 V); open items `gripe:*:gripe_dlatch_1*`, `todo:check:vce:gripe_dlatch_1` |
| R2-2 | the VEE rail drop between the bias cell and a tail has no budget: 10 mV moves a tail by 3.6 %, and a CHEF's current along a 1 um Metal1 rail can drop tens of mV between straps | budget set: at most 10 mV between the bias cell and any tail it feeds (`limits.vee_drop_mv`). `bias_mirror` now also runs eight loads with their VEE 10 mV above and 10 mV below the bias cell's, and those figures are judged by the same row (bias_tail_error, ±5 %). The rails were widened from 0.6 to 1.0 um. | schematic, `signoff sim signoff/gripe.toml bias_mirror --schematic --corner tt|ss`: -3.52 % and +3.25 % at tt, -3.29 % and +2.62 % at ss; the hand value of the shift agrees within 2 % (`tests/test_benches.py::test_bias_mirror_tail_current_against_hand`). The strap pitch that keeps the block inside the budget: `docs/template.md`. |
