# The CML D-latch

## Circuit

`gripe_dlatch_1` is a three-level CML latch. Names are as in `cells/gripe_dlatch_1.spice`.

| port | direction | level | use |
|---|---|---|---|
| D, D_N | input | `cml` | data, taken while CLK is above CLK_N |
| CLK, CLK_N | input | `ef` | clock, one VBE under the data |
| Q, Q_N | output | `cml` | Q follows D while transparent, holds while CLK_N is above CLK |
| VB | input | bias | tail bias from gripe_bias_1 |
| VCC, VEE | supply | | 3.3 V and the substrate |

The clock pair steers the tail either into the data pair QD1/QD2 (node ed) or into the
cross-coupled storage pair QS1/QS2 (node es). Both pairs load Q and Q_N, which reach VCC
through RL1 and RL2 (rppd, w = 3 um, l = 1.045 um, about 113.5 ohm at tt). Each clock device is
two npn13G2 in parallel (QK1A/QK1B on CLK, QK2A/QK2B on CLK_N), one either side of the
centre line, so the clock pair is its own mirror image. The tail is six units of 0.5 mA
(QTA..QTF, the library's tail unit: base on VB, RET equal to the bias cell's RE, RCT of
w = 1 um, l = 2.06 um taking up about 0.3 V), 3 mA in all. The data and storage devices are
single npn13G2 carrying the whole tail when on (2.9 mA, under ICMAX of 3.5 mA; SG13G2
Process Specification, Section 3.1).

D and Q share the `cml` level, so a divide-by-two feeds Q straight back to D, and a CHEF
output can drive D. The clock is at `ef` and comes from a gripe_efbuf_1.

## Sizing

We sized the latch at ss on the schematic first, with `sh probe.sh` decks as in "Sizing of
the bias cell and the EF buffer" (one thread, the kit's corner sections). The divide-by-two
probe is two latches, each feeding the other's data input, clocked by an ideal sine between
the `ef` pair (0.2 V each side), the second latch loaded by a gripe_efbuf_1.

1. The starting point of the plan (2 mA, 150 ohm) toggles to about 80 GHz at ss with only
   0.40 Vppd. We took a 3 mA tail instead, which needs loads of about 120 ohm for the same
   single-ended swing. The layout allowance was the CHEF's measured loss, 15 to 25 % of its
   bandwidth (The CHEF stage, Layout allowance), so the schematic had to divide at
   60 / 0.75 = 80 GHz at ss and keep 0.5 Vppd there. With RL = 127 ohm (l = 1.2 um) it kept
   0.620 Vppd at 80 GHz and 0.508 Vppd at 100 GHz.
2. The `cml` level asks for a 0 at most VCC - 0.33 V at tt and ss, so the static swing must be
   over 0.33 V at tt. The VCE floor asks the opposite of the on storage device, whose VCE is
   its VBE less the swing. At ss its VBE at 2.9 mA is 0.93 V, so the swing must stay under
   0.43 V at ss. With RL = 127 ohm (l = 1.2 um) the swing was 0.378 V at tt and 0.405 V at
   ss, and the on storage device sat at 0.531 V. We shortened RL to l = 1.13 um, for 0.360 V
   at tt (30 mV of margin on the level) and 0.383 V at ss, where `signoff sim
   signoff/gripe.toml dlatch_vce --schematic` put the on storage device at 0.551 V.
3. Driven with the `ef` pair, the level of its clock pins, the off clock devices leak 24 uA
   each at ss (the pair sees only 0.2 V, and 43 mV of it drops in re at 1.5 mA). A storage
   or data device then carries about 48 uA at a VCE near 0.3 V, which counts as
   conducting, so the latch misses dlatch_vce_min at ss (The headroom check, The latch's
   states; the row is open in signoff/pending). Through a gripe_efbuf_1 driven with the
   `cml` pair, as in the routed block and the toggle bench, the clock swing is 0.29 V and
   the leak falls to 2.3 uA a unit at ss.
4. On the schematic at ss the divider kept 0.675 Vppd at 60 GHz and divided at 100 GHz with
   0.350 Vppd. At 80 GHz its output crossed zero at the clock rate, which the probe does not
   count as dividing. At tt it divided at every probe clock up to 120 GHz (0.564 Vppd there).

## Layout

The cell is 127.68 um wide. From the centre line outward each half holds the storage
device, the data device, the load, the two clock units and three tail units. The storage
pair shares its substrate rings across the centre line. The storage and data devices are
flipped (base up, collector bar down), and a Metal1 band from the VEE rail's spacing to the
top of the low band joins both collector bars to the bottom head of their load with no via
(see Extracted).

The storage pair's bases cross over to the far side's output above the pair. QS1's base
(net Q) rises through a Via1 and Via2 stack, runs on Metal2 up to the output track and across
the centre line, and meets Q's track through a Via2 3.7 um right of the centre line. QS2's
base (Q_N) does the same on Metal3 toward the left. Inside the declared crossover box
(60.34..67.34 um by 7.18..8.12 um) the two nets are each other's mirror image with Metal2 and
Metal3 swapped, and outside it the cell is a plain mirror image. No shape on the centre line
belongs to both nets. The table declares the box with the storage pair, and SYM.a judges it
with the two layers swapped.

## Extracted

The first extraction (same probe, extracted cells, ss) divided at 30, 60, 65, 70 and 75 GHz
with 0.860, 0.722, 0.677, 0.622 and 0.540 Vppd, and failed at 80 GHz. Most of the loss is on
the emitter nodes es (17.8 fF) and ed (14.3 fF), whose tracks run out to the clock units,
against 7 fF on each of Q and Q_N. A copy with the load moved outside the clock units (es and
ed shorter, Q longer) divided to the same 75 GHz with 0.516 Vppd, so the first order was kept.

The first extracted run of sign-off's benches (`signoff run --only spec`) then failed
dlatch_vce_min at ss: the on storage device sat at 0.459 V and the on data device at 0.489 V.
The extraction put 37 ohm between each load and its collectors (the router's 0.2 um tracks,
its Metal2 risers and single vias), which drops 110 mV at 3 mA, all of it off the VCE of the
device that takes the tail. The data device is now flipped like the storage device, so both
collector bars face the low band, and a Metal1 band 0.45 um high joins them to the bottom
head of their load with no via. Sign-off's pex notes that Magic extracts no resistance in the
wires to an npn13G2, so the figures below do not hold the band's last stretch into each
collector bar. That left 12 ohm and put dlatch_vce_min at 0.518 V (ss) and
0.575 V (tt), with Q's 0 at VCC - 0.396 V at tt, 66 mV inside the `cml` level. We then
shortened RL from l = 1.13 um to 1.045 um to share the margin between the level and the VCE
floor. `signoff sim signoff/gripe.toml dlatch_vce` and `dlatch_toggle` on that copy gave
dlatch_vce_min 0.539 V (ss) and 0.596 V (tt), Q's 0 at VCC - 0.397 V at ss, and fmax 62.06 GHz
at ss (62.79 GHz before). The VCE figures of this paragraph are from the fixture of that
time, which clocked the latch through a gripe_efbuf_1 driven with the `cml` pair; the rows
with the clock at the `ef` pair are under Results.

## Results

From the whole sign-off that CI ran on a clean clone of commit 1725601 (two cores),
extracted cells:

| row | tt | ss | limit |
|---|---:|---:|---|
| dlatch_toggle (fmax) | 83.15 GHz | 62.06 GHz | at least 60 GHz |
| dlatch_swing (at a 30 GHz clock) | 0.7339 Vppd | 0.694 Vppd | at least 0.5 Vppd |
| dlatch_toggle_goal (stretch) | 83.15 GHz | 62.06 GHz | at least 100 GHz, missed |

Besides the first latch's D inputs, the second latch's Q and Q_N each drive one
gripe_efbuf_1 and nothing else. With 30 fF on each of Q and Q_N the divider fails the
60 GHz row at ss. The clock needs the edges of a limiting stage, as the routed block's
gripe_chef_1 gives; a 2 GHz sine at the `cml` pair through one gripe_efbuf_1 fails to
divide. The toggle bench searches from 10 GHz up. The toggle bench's own deck on the cells
extracted at commit f82871a shows both: at 60 GHz at ss it divides with 0.524 Vppd, and
with 30 fF added on each of Q and Q_N its output crossings fall 1.47 clock periods apart.
At 2 GHz its output crosses twice within 0.03 clock periods at tt and at ss.

The VCE rows, with the clock at exactly the `ef` pair, from `signoff sim
signoff/gripe.toml dlatch_vce --corner tt|ss` at commit 512e105, extracted cells:

| row | tt | ss | limit |
|---|---:|---:|---|
| dlatch_vce_max | 1.1114 V | 1.1015 V | at most 1.4 V |
| dlatch_vce_max_high_supply (3.465 V) | 1.1114 V | 1.1014 V | at most 1.5 V |
| dlatch_vce_min | 0.5959 V | 0.2807 V | at least 0.5 V, missed at ss |

At tt the least VCE is the on storage device's in a hold state. At ss it is the storage
device that carries the off clock devices' leak (47.9 uA) in a transparent state.

fmax was compared once with a second method on these extracted netlists: the plain deck
of `tests/test_toggle.py::test_fmax_against_meas_deck` (`tests/cases/toggle/divider_meas.sp`,
whose crossings and swings ngspice measures), run once outside the tests at 0.98 and 1.02
times fmax. It divided with 0.5157 Vppd at 60.82 GHz and failed on swing (0.4802 Vppd) at
63.30 GHz at ss, and divided with 0.5112 Vppd at 81.49 GHz and failed on swing (0.4876 Vppd)
at 84.81 GHz at tt. The test itself makes the same comparison on the schematics.

At ss the bisection passed 62.06 GHz with 0.5006 Vppd and failed 62.24 GHz on swing
(0.4981 Vppd). At 65.03 GHz the output no longer divided. The toggle bench clocks the divider
through an extracted gripe_efbuf_1, whose 1 mA pull-downs drive the clock bases and the two
clock tracks of both latches (in each latch CLK carries 12.1 fF of wiring, 9.2 fF of it to
CLK_N). On the first layout an ideal sine clock between the `ef` pair divided to 75 GHz at
ss, where the EF-driven bench found 64.66 GHz, so the clock drive takes much of the margin.
A stronger clock buffer, or clock units nearer the centre line, is the next step toward the
100 GHz goal.

SPC.a reports 3.950 um between the storage collector bars' edges and 5.800 um between their
centres (`reports/qa/gripe_dlatch_1.findings.md`), since the two devices share their rings
across the centre line.
