# The CHEF stage

## Circuit

`gripe_chef_1` is the Cherry-Hooper amplifier with emitter-follower feedback of
Holdenried, Haslett and Lynch (Analysis and Design of HBT Cherry-Hooper Amplifiers With
Emitter-Follower Feedback for Optical Communications, Fig. 1). Names are as in
`cells/gripe_chef_1.spice`. The input pair Q1/Q2 (tail IEE1 = 2 mA) drives the second pair
Q3/Q4 (IEE2 = 2 mA) at its bases v1/v2. The outputs Y/Y_N reach VCC through R2 then R1, and
the followers Q5/Q6 follow the taps t1/t2 and feed back to v1/v2 through RF (the paper's Rf).
Each follower has a 1 mA pull-down. Against the paper's circuit it has these changes:

- Each side of the input pair is two parallel npn13G2 (Q1A/Q1B, Q2A/Q2B).
- A cascode QC3/QC4, base on vcas, stands between Q3/Q4's collectors (x3/x4) and Y/Y_N
  and holds Q3's VCE under 1.4 V.
- A bypass resistor RB runs from each tap t1/t2 straight to v1/v2, beside the follower and
  RF (see "The input level and the level shift").
- vcas is made by the followers' own current. Q5 and Q6 have their collectors on vcas, which
  reaches VCC through RCBA || RCBB (two equal rppd bodies, one per side). Their summed
  current is about 2 mA in both static states (1.80 + 0.24 mA at tt), so vcas sits 0.088 V
  (tt) and 0.106 V (ss) under VCC. Differentially vcas is a virtual ground, because the two
  followers' signal currents cancel there. No extra current and no extra device are spent
  on it.

Every tail is a stack of tail units (npn13G2 Nx=1, base on VB, emitter resistor RE equal to
gripe_bias_1's, rppd w = 2 um, l = 3.6 um), 0.5 mA each. IEE1 is 4 units (QT1A..D), IEE2 is 4
units (QT2A..D), and each follower has 2 units (QT5A/B, QT6A/B), so there are 12 units and
6 mA, and 22 npn13G2 in all. The ports are `A A_N Y Y_N VB VCC VEE`, with no other bias pin.
Every npn13G2 is Nx=1, and the resistors are `rppd` and `rsil`. The corners are those of
"Sizing of the bias cell and the EF buffer": tt (typical, 3.3 V, 25 C), ss (hbt/res/cap wcs,
mos ss, 3.135 V, 125 C), and 3.465 V with either set.

The input A/A_N is at `ef` (a gripe_efbuf_1 output: VCC - 0.817 V high at ss, one VBE under
`cml`). The output Y/Y_N is at `cml` (high VCC - 0.015 V, low VCC - 0.372 V at tt and
VCC - 0.408 V at ss, from the VCE probe below). Y follows A. The preferred chain is
gripe_efbuf_1 -> gripe_chef_1 -> gripe_efbuf_1 -> gripe_chef_1 ...

## The input level and the level shift

Fully switched (A high), Q1's VCE is, with the paper's follower feedback alone (no RB),

    VCE1 = VBE(driver follower) + VBE1 - VBE5 - Rf * IEE1

since v1 = VCC - VBE5 - Rf IEE1 and Q1's emitter is at VCC - VBE(driver) - VBE1. With the
values of the first schematic probe (R1 = 25 ohm rsil, R2 = 175 ohm, Rf = 250 ohm,
IEE1 = 1.5 mA, cascode base 0.3 V under VCC, input at `ef`) this was 0.359 V at ss (first
row of the exploration table), under the 0.5 V floor.

A shift at the input was tried first. A reached Q1's base through a series rppd of 400 ohm,
with one tail unit (0.5 mA) pulling that base down, for 0.2 V of shift. The series resistor
and Q1's input capacitance (with its Miller part) make a pole inside the band (the paper's
eq. (6), whose R's then holds the 400 ohm). On the chosen schematic (row d4 of the
exploration table) it takes the ss bandwidth from 41.5 to 9.8 GHz and the tt bandwidth from
52.6 to 11.1 GHz. A shift made of R x I with a smaller R needs a larger I: 100 ohm would need
2 mA a side, 4 mA more, about 13 mW against the 25 mW row. No shift at the input was kept.

The shift is made in the feedback network instead. RB from the tap to v1 carries part of
Q1's collector current around the follower, so the DC drop from t1 to v1 is no longer
VBE5 + Rf IC1 but a share of it. For the signal RB sits in parallel with RF + re5 + rd5, so
the feedback resistance of eqs. (9) and (10) becomes (R'f + rd5) || RB. At ss, fully
switched (the VCE probe's operating point), the t1-to-v1 drop is 1.052 V (1.06 mA in RB,
0.93 mA in RF, VBE5 0.872 V at 1.9 mA). Without RB it would be VBE5 + RF x 2 mA, about
1.26 V. v1 rises by about 0.2 V in the on state and about 0.18 V in the off state.

The price is headroom above v1: a higher v1 lowers Q3's VCE (Q3's collector sits a VBE under
vcas), so vcas was brought from 0.3 V to about 0.1 V under VCC, which lowers the cascode's
VCE when it conducts (its collector is down at VCC - 0.4 V). For the three devices that
conduct in one static state, Q1, Q4 and QC4 (A high), the sum of their VCEs does not depend
on RB or vcas. With v2 - v1 the swing at the first stage's collectors and VCC - Y_N the
output swing:

    VCE1 + VCE4 + VCEc4 = VBE(driver follower) + VBE1 + VBE4 - (v2 - v1) - (VCC - Y_N)

RB and vcas only share it out. At ss on the first sizing's schematic it is
0.564 + 0.576 + 0.578 = 1.718 V (v2 - v1 = 0.390 V, VCC - Y_N = 0.407 V), and each of the
three is 0.06..0.08 V above the floor. This is the binding corner, because at tt each VBE is
about 0.06 V larger and each rppd about 10 % smaller.

## Chosen values

These are the first sizing, on the schematic. The cell's values now are under "Final
values".

The resistances are from `sh run.sh rfin.sp tt 3.3 25` and `sh run.sh rfin.sp ss 3.135 125`
(appendix). For the hand work rppd is R = 260 ohm/sq x l/(w + 0.012 um) + 70 ohm.um/w, as in
"Sizing of the bias cell and the EF buffer", and rsil is R = 7 ohm/sq x l/(w + 0.01 um) +
8.72 ohm.um/w, fitted to three rsil bodies of the kit model within 0.5 %.

| resistor (instances) | type | bodies | each body | R tt 25 C | R ss 125 C |
|---|---|---|---|---:|---:|
| R1 (XR1P, XR1N) | rsil | 1 | w = 2 um, l = 2.195 um | 12.03 ohm | 17.21 ohm |
| R2 (XR2P, XR2N) | rppd | 1 | w = 2 um, l = 1.045 um | 170.1 ohm | 183.4 ohm |
| Rf (XRFP, XRFN) | rppd | 1 | w = 2 um, l = 1.12 um | 179.8 ohm | 194.3 ohm |
| RB (XRBP, XRBN) | rppd | 1 | w = 1 um, l = 3.23 um | 899.8 ohm | 995.1 ohm |
| RCB (XRCBA, XRCBB, in parallel) | rppd | 2 in parallel | w = 4 um, l = 1.055 um | 85.9 ohm each | 92.7 ohm each |
| RCT1A..D | rppd | 1 | w = 1 um, l = 2.45 um | 699.5 ohm | 770.2 ohm |
| RCT2A..D | rppd | 1 | w = 1 um, l = 2.995 um | 839.4 ohm | 927.3 ohm |
| RCT5A/B, RCT6A/B (_1, _2) | rppd | 2 in series | w = 1 um, l = 4.01 um | 2 x 1100.1 ohm | 2 x 1220.1 ohm |
| RET* (12) | rppd | 1 | w = 2 um, l = 3.6 um | 500.2 ohm | 554.0 ohm |

The current densities are all within the 1.2 mA/um of rppd (SG13G2 Process
Specification, Section 2.8, IMRPPD): R2 carries 2 mA in 2 um, RF up to 1 mA in 2 um, RB
about 1.1 mA in 1 um, RCB about 1 mA in 4 um each and the tail collector resistors 0.5 mA in
1 um. rsil's current is limited by its contacts (Section 2.7), and R1 carries up to 2 mA
over a 2 um wide head.

The reasons follow, as hand numbers at ss with r'd = VT/IC + re, re = 28.5 ohm for Nx=1
from the model card and VT = 34.3 mV at 125 C.

- Currents. IEE2 = 2 mA with R1 + R2 = 182 ohm (tt) gives a limiting swing of
  2 (R1 + R2) IEE2 = 0.73 Vppd at tt (paper, eq. (2)), over the 0.6 row, and the `cml` low
  level VCC - 0.4 V. IEE1 = 2 mA (4 units) and two Q1 devices a side: the first stage's gain
  is about (R'f + rd5) / (r'd1 (1 + R1/r'd3)) (eq. (4)), and r'd1 = VT/IC1 + re1 falls from
  74 ohm (1.5 mA, one device) to 48 ohm (2 mA, two devices, re1 = 14 ohm): the largest
  gain-bandwidth per milliwatt among the variants tried (exploration table). Each
  follower keeps the 1 mA of the first probe, because one tail unit per follower gave no
  more gain x bandwidth (exploration, other variants). That is 6 mA in all, 19.8 mW at tt.
- Rf and RB. The feedback resistance (Rf + re5 + rd5) || RB is about (194 + 28 + 18) || 995
  = 193 ohm at ss. RB/(RF + RB) sets how much of the DC drop goes around the follower
  (previous section), and RB = 5 x RF shares the floor headroom out evenly among Q1, Q4 and
  QC4.
- R1 and R2. With the feedback resistance fixed by the gain, R1 sets Q (eq. (11): Q rises
  with R1 + r'd3 over r'd3 and falls with R'f and with C1 over CL). The probe's 25 ohm gave
  Q 0.64 at ss, and 12 ohm gives 0.597 (ss) and 0.584 (tt). rsil's temperature coefficient
  (3100 ppm/K, Section 2.7) raises R1 by 43 % at ss against 8 % for rppd, and so lifts the
  ss Q against tt. With R1 as rppd (two 50 ohm bodies in parallel, w = 4 um) the ss Q fell
  below tt's instead (exploration rows b6 and c8). Either way the tt-ss difference is about
  0.02..0.03.
- Tail collector resistors. Each centres its unit's VCE between the floor at ss 3.135 V and
  the ceiling at 3.465 V (table below). RCT1 and RCT2 of 220 and 480 ohm put QT1 at 1.432 V
  at ss 3.465 V (0.07 V under the 1.5 V ceiling, 0.6 V over the floor at 3.135 V), and
  700 and 840 ohm take 0.24 and 0.18 V more.

The chef_ac bench prints equations (9) and (10) as q_eq9 and f0_eq10_ghz, from replica
devices. Wiring, the follower's own dynamics and the input pole are not in them. On the
first sizing's schematic they gave q_eq9 = 0.492 and f0_eq10 = 71.4 GHz at ss (C1 = 21.1 fF,
CL = 7.3 fF), and 0.475 and 91.1 GHz at tt, against a fitted Q of 0.597 and f0 of 50.6 GHz at
ss. There the equations put f0 about 1.4 times the fitted f0 and read Q about 0.1 low. On
the extracted cell of "Final values" the ratio is about 1.85 (q_eq9 0.513 and f0_eq10
77.6 GHz at ss, against a fitted Q of 0.625 and f0 of 42.0 GHz), because the extracted
cell adds wiring that the equations leave out.

## Layout allowance

The EF buffer lost 10.7 % (tt) and 10.8 % (ss) of its bandwidth from schematic to RC
extraction (Sizing of the bias cell and the EF buffer, EF buffer gain and bandwidth). The
CHEF has five internal signal nodes per side (v1, t1, e5, x3 and Y), and its devices were
estimated to span a row of about 150 um (22 HBTs at 6.7 um plus resistor columns, while the
drawn cell is 236.16 um wide), so its loss was expected to be larger. The allowance taken was 15..25 %, a schematic bandwidth of 41..47 GHz at ss, with Q
near 0.55..0.58, since wiring on Y (CL) raises Q and wiring on v1 (C1) lowers it (eq. (11)).

The first sizing reached 41.5 GHz at ss (18.5 % over 35 GHz), 17.38 dB (1.38 dB over 16 dB)
and Q 0.597. This is inside the allowance's lower half for bandwidth, with Q 0.02 above the
range aimed for. Among the variants tried, every one with Q at ss within 0.56..0.60 had
37..42 GHz at 17.0..17.4 dB. Their gain-bandwidth at ss, about 280..310 GHz, does not allow
both 20..30 % of bandwidth margin and Q <= 0.58 at >= 16.5 dB, so the drawn cell was
extracted and measured as soon as it was drawn ("Extracted sizing").

## Results (schematic)

These figures were made before the CHEF's cell and bench entries were committed, by
`signoff sim` on a copy of signoff/gripe.toml with the `gripe_chef_1` cell and the chef_ac
and chef_tran bench entries added: `chef_ac --schematic --corner tt` (and `--corner ss`, and
each with `--at vdd=3.465`), and the same for `chef_tran`. The committed configuration now
holds those entries.

| figure | row | tt 3.3 V | ss 3.135 V | tt 3.465 V | ss 3.465 V |
|---|---|---:|---:|---:|---:|
| gain_db (AC at 1 GHz) | >= 16 | 20.14 | 17.38 | 20.16 | 17.42 |
| bw_ghz | >= 35 | 52.56 | 41.48 | 52.66 | 41.65 |
| q | 0.52..0.64 | 0.584 | 0.597 | 0.585 | 0.598 |
| f0_ghz | - | 65.93 | 50.62 | 65.95 | 50.63 |
| gbw_ghz | >= 500 (stretch) | 534.1 | 306.9 | 536.3 | 309.4 |
| gain_dc_db (DC slope, information) | - | 21.56 | 18.33 | 21.58 | 18.37 |
| q_eq9 / f0_eq10_ghz (information) | - | 0.475 / 91.1 | 0.492 / 71.4 | 0.475 / 91.1 | 0.491 / 71.5 |
| swing_vppd | >= 0.6 | 0.711 | 0.774 | 0.713 | 0.778 |
| tail_error_pct (range of 5 values from an earlier chef_tran: one for each tail and one from the pins) | -7..7 | -0.226..0.023 | -0.327..-0.039 | 0.047..0.295 | 0.154..0.452 |
| power_mw | <= 25 | 19.76 | 18.75 | 20.80 | 20.82 |

The DC slope reads about 1 dB above the 1 GHz gain at both corners. The difference is the
thermal feedback of the self-heated devices, which settles below the thermal pole (about
30 MHz). The bench takes gain_db from AC at 1 GHz, the plateau that data above that rate
see.

The stretch row (gbw_ghz >= 500) is met at tt and missed at ss (307 GHz).

### VCE of every npn13G2, both input states

The command is `sh run.sh vce.sp CORNER VDD TEMP cells/gripe_chef_1.spice`, with vce.sp
written by `python3 mkvce.py cells/gripe_chef_1.spice > vce.sp` (appendix). The CHEF is
driven by a gripe_efbuf_1 from ideal `cml` levels and loaded by a gripe_efbuf_1, and
gripe_bias_1 makes VB. In state 1 the driver's A input is at VCC and its A_N input at
VCC - 0.4 V, and state 2 is the reverse. VCE is read at the instance's own C and E nets and
IC from the device. Devices of one group read alike (Q1A = Q1B, QT1A = ... = QT1D, ...), and
by symmetry state 2 is state 1 with the sides swapped.

| device | tt 3.3 V s1: VCE / IC | ss 3.135 V s1 | tt 3.465 V s1 | ss 3.465 V s1 |
|---|---:|---:|---:|---:|
| Q1A, Q1B | 0.682 V / 0.995 mA | 0.564 / 0.993 | 0.682 / 0.998 | 0.563 / 0.997 |
| Q2A, Q2B (off) | 1.043 / 0 | 0.954 / 0 | 1.043 / 0 | 0.954 / 0 |
| Q3 (off) | 0.990 / 0 | 0.965 / 0 | 0.990 / 0 | 0.966 / 0 |
| Q4 | 0.629 / 1.991 | 0.576 / 1.982 | 0.629 / 1.997 | 0.576 / 1.992 |
| QC3 (off) | 0.642 / 0 | 0.577 / 0 | 0.642 / 0 | 0.576 / 0 |
| QC4 | 0.646 / 1.987 | 0.578 / 1.970 | 0.645 / 1.993 | 0.577 / 1.979 |
| Q5 | 0.844 / 1.804 | 0.785 / 1.912 | 0.844 / 1.811 | 0.785 / 1.924 |
| Q6 | 0.765 / 0.243 | 0.697 / 0.369 | 0.765 / 0.245 | 0.697 / 0.373 |
| QT5A, QT5B | 1.020 / 0.499 | 0.752 / 0.498 | 1.181 / 0.500 | 1.074 / 0.500 |
| QT6A, QT6B | 1.097 / 0.500 | 0.838 / 0.499 | 1.258 / 0.501 | 1.160 / 0.501 |
| QT1A..D | 0.942 / 0.498 | 0.839 / 0.499 | 1.105 / 0.500 | 1.165 / 0.501 |
| QT2A..D | 0.985 / 0.499 | 0.834 / 0.499 | 1.148 / 0.500 | 1.159 / 0.501 |

Extremes against the window:

| limit | worst device and case | value | margin |
|---|---|---:|---:|
| VCE <= 1.4 V (tt, ss) | QT6A/B (s1; QT5A/B in s2), tt 3.3 V | 1.097 V | 0.303 V |
| VCE <= 1.5 V (3.465 V) | QT6A/B, tt 3.465 V | 1.258 V | 0.242 V |
| VCE >= 0.5 V, conducting | Q1A/B (fully on), ss 3.135 V | 0.563 V | 0.063 V |

Every device conducts in one state or the other. The ones off in a state (Q2, Q3, QC3 in
s1) are held by the ceiling only, which they meet. The floor margins of Q1, Q4 and QC4 at ss
are 0.063..0.078 V, the headroom stack of the level-shift section, and wiring in the VCC and
VEE rails and in the tail paths takes from them after layout.

## Extracted sizing

The cell is drawn by `gripe/draw/chef.py` and measured on its RC extraction. Each trial
was run from the project's root by `make build/gds/gripe_chef_1.gds`, `python3 -m gripe lef
gripe_chef_1` and `signoff extract signoff/gripe.toml gripe_chef_1`, then `signoff sim
signoff/gripe.toml chef_ac --corner ss` (and `--corner tt`), and the same for `chef_tran`
and `chef_vce` (whose runs include `--at vdd=3.465`). DRC and LVS were run by `signoff run
... --only drc,lvs` on a copy of signoff/gripe.toml under another name (chef_x), so that its
run folder stood apart from the main one.

chef_tran's `tail_error_pct` is taken from the cell's pins only, as 100 x ((mean current out
of its VEE pin - mean current into its VB pin) / (12 x 0.5 mA) - 1), with 0 V sources VDEE
and VDVB in those leads. An earlier version probed each tail's emitter net, which the
extracted netlist does not name (the tail units are permutable), so it failed on the
extracted cell.

### The first extracted measurement

The first drawing placed the signal HBTs first (input pair, second pair, cascode, follower),
then the load, feedback, bypass and cascode-bias resistors, then the tail units with the
follower's last. This drawing was never committed. `signoff sim signoff/gripe.toml chef_ac
--corner tt|ss` on its extracted netlist gave tt 22.08 dB / 32.10 GHz / Q 0.523 and ss
19.43 dB / 27.51 GHz / Q 0.557, and `chef_vce` a least VCE of a conducting device of
0.4915 V (tt) and 0.4264 V (ss, the cascodes). Against the schematic's 41.5 GHz at ss,
layout took a third of the bandwidth. The first committed cell, next, was placed to keep
the fast nets short (The row template, Routing inside a cell).

### The first committed cell (values of "Chosen values")

| figure | row | tt 3.3 V | ss 3.135 V |
|---|---|---:|---:|
| gain_db | >= 16 | 21.03 | 18.48 |
| bw_ghz | >= 35 | 46.52 | 36.38 |
| q | 0.52..0.64 | 0.746 (missed) | 0.733 (missed) |
| f0_ghz | - | 44.26 | 35.16 |
| gbw_ghz | >= 500 (stretch) | 524.1 | 305.3 |
| swing_vppd | >= 0.6 | 0.859 | 0.923 |
| tail_error_pct | -7..7 | -4.17 | -3.82 |
| power_mw | <= 25 | 18.98 | 18.10 |
| vce_min_v (conducting) | >= 0.5 | 0.536 | 0.470 (missed) |
| vce_max_v | <= 1.4 | 1.069 | 1.042 |
| vce_max_v at 3.465 V | <= 1.5 | 1.193 | 1.112 |

At ss the least VCE is the conducting cascode (XQC4 with A high, XQC3 with A low), 0.470 V,
then the input pair, 0.491 V (`vce_gripe_chef_1.csv`). The extracted load is larger than the
drawn bodies. The net t1 is a star of three wire branches, each with one Via1 and one Via2
(R1's end 23.1 ohm, R2's end 20.7 ohm, RB's end and Q5's base 27.0 ohm), and Y has 12.6 ohm
more. So R1 acts as about 35 ohm instead of 12 and the output swing is 0.92 Vppd at ss
(0.77 on the schematic), which takes VCE from the stack Q1 + Q4 + QC4.

### Sensitivity on the first committed extraction (scratch)

A scratch script (not kept in the project) took the extracted `gripe_chef_1`
from the chef_ac run's `cells.spice`, changed w and l of resistor instances, zeroed named
wire resistors or dropped the coupling capacitors of a net, and ran the chef_ac decks of
`signoff sim` at ss and tt and an `op` deck of the VCE probe's circuit (A high) at ss, each
ngspice with one thread. The wiring stays that of the first committed layout, so these are
estimates. The figures are ss gain dB / bw GHz / Q, tt Q, and the least VCE of a conducting
device at ss.

| variant (tt ohm of the drawn body) | ss | tt Q | least VCE ss |
|---|---|---:|---:|
| committed | 18.48 / 36.4 / 0.733 | 0.746 | 0.470 |
| t1 star's R1 branch (23.1 ohm) set to 0 | 19.35 / 27.0 / 0.546 | 0.515 | 0.516 |
| wiring capacitance of v1, v2 removed | 18.48 / 44.2 / 0.820 | 0.856 | - |
| wiring capacitance of e5, e6 removed | 18.48 / 36.9 / 0.717 | 0.726 | - |
| R1 rsil w 2 l 0.5 (6.1) | 18.78 / 33.2 / 0.663 | 0.688 | 0.491 |
| R1 rsil w 8 l 0.5 (1.5), RF w 2 l 0.9 (151), R2 w 2 l 0.81 (140) | 16.92 / 33.4 / 0.608 | 0.641 | 0.530 |
| R1 w 8 l 0.5, RF l 0.7 (125), R2 l 0.81 | 16.16 / 35.7 / 0.630 | 0.665 | 0.551 |
| R1 w 8 l 0.5, RF l 0.75, R2 l 0.65 (119), RB w 1 l 2.2 (635) | 15.01 / 35.9 / 0.601 | 0.630 | 0.587 |
| R1 w 8 l 0.5, RF l 0.5 (100), R2 l 0.95 (158), RB w 2 l 3.45 (481), RCB l 1.5 | 16.02 / 35.5 / 0.630 | 0.620 | 0.503 |
| as the last, R2 l 0.9 (151) | 15.73 / 35.8 / 0.625 | 0.613 | 0.517 |
| IEE1 6 units, followers 1 unit each, R1 w 8 l 0.5, RF l 0.6, R2 l 0.65, RB w 1 l 1.8 (units added or removed in the netlist) | 16.74 / 35.6 / 0.608 | 0.614 | Q4 0.315 |

The resistance from VCC to the t1 star's centre sets Q most, by about -0.008 in Q and
-0.4 GHz a ohm at ss. Along resistor values alone, the points with Q <= 0.64 at both corners
and bw >= 35 GHz at ss have 15.0..16.0 dB at ss, so the rows are met, if at all, only at
their edges.

### Trials on the drawn cell

Each trial changed the table and the schematic together, and the replica bodies of the
chef_ac bench. The other devices were as first committed.

| trial | values (rsil / rppd, w x l um) | ss gain / bw / Q | tt gain / bw / Q | other rows |
|---|---|---|---|---|
| 1 | R1 8 x 0.5, R2 2 x 0.95, RF 2 x 0.5, RB 2 x 3.45, RCBA/B 4 x 1.5 | 14.44 / 44.0 / 0.842 | 17.22 / 56.2 / 0.884 | swing 0.830 (ss), 0.782 (tt); tail -3.74, -4.01 %; power 18.11, 19.01 mW; VCE min 0.504 (ss), 0.502 (tt); max 1.007, 1.262; at 3.465 V 1.221 (ss), 1.422 (tt); DRC and LVS of gripe_chef_1 clean |
| 2 | as 1, R1 2 x 0.5 | 15.03 / 40.4 / 0.730 | - | - |
| 3 | as 1, R1 8 x 2.195 | 14.38 / 44.6 / 0.862 | - | - |

The DRC and LVS run of trial 1 (chef_x) failed only on gripe_dlatch_1, which had no
schematic or LEF then.

None holds the rows. Trial 1 lost 1.6 dB of gain and gained 0.21 of Q against the estimate
made on the first committed wiring (16.02 / 35.5 / 0.630), because the drawn resistors move
the wiring. In trial 2 the short R1 no longer reaches the VCC rail directly. Its VCC end has
6.7 ohm of wire (3.7 + 2.9), so R1 with its wiring is again about 36 ohm and Q stays at
0.73. A wide R1 (trials 1 and 3) raised Q further, and the cause was not found.

The first values were put back. With them Q is over the 0.64 limit by 0.093 (ss) and 0.106
(tt), and the least VCE of a conducting device at ss is 0.030 V under 0.5 V (0.031 V at ss
3.465 V). Every other row holds. Moving tail units between the tails was not tried on the
drawn cell, because the table, the schematic and COLUMNS would all change, and the estimate
above gains little and leaves Q4 at 0.315 V. The drawing was changed next ("Final
values").

## Final values

The drawing was changed first, and then the load and feedback were re-sized. Each of the
three changes to the drawing was measured on the extracted netlist at ss with the first
values (`signoff sim signoff/gripe.toml chef_ac --corner ss` after a rebuild and
`signoff extract`):

1. The load tap t1 (t2) is drawn on the low band's Metal1 from RB's bottom head under Q5's
   base strip to R2's and R1's bottom heads, with no via (`LOW_NETS` in gripe/draw/chef.py
   and the router's `_strap`), so its three wire branches of 21 to 27 ohm are gone. Q fell
   from 0.73 to 0.57 and the least VCE at ss rose to 0.534 V, while the bandwidth fell to
   29.4 GHz.
2. Q3 (Q4) is placed flipped, so that its base leaves upwards beside the input pair's
   collectors and v1 (v2) no longer runs down a reverse lane through Q3's TRANS. With the
   resistors of the third row of the table below, bandwidth at ss rose from 35.5 to
   38.8 GHz. A scratch run with v1's wiring capacitance removed had given 44.3 GHz, so v1
   is the node that layout costs most.
3. The follower tail collector resistors RCT5*/RCT6* are drawn at w = 0.6 um, l = 2.315 um,
   a third of the area on e5. Two such bodies are 2200.4 ohm against the 1 um bodies'
   2200.5 ohm, by an operating point of both with the kit's model. Bandwidth moved by
   0.01 GHz.

Then R1, R2 and Rf were re-sized, each pair edited in the table and the schematic together
and the cell rebuilt and extracted each time, and measured by chef_ac and chef_vce at tt and
ss. The first three rows have the layout of steps 1 and 3, the rest step 2 too.

| R2 l | Rf l | R1 l | ss gain / bw / Q | tt gain / bw / Q | least VCE ss |
|---:|---:|---:|---|---|---:|
| 0.85 | 1.0 | 2.195 | 16.69 / 30.9 / 0.551 | 19.53 / 36.8 / 0.523 | 0.546 |
| 0.85 | 1.0 | 4.0 | 16.40 / 35.5 / 0.633 | 19.22 / 41.8 / 0.591 | 0.536 |
| 0.9 | 0.9 | 3.6 | 16.44 / 35.5 / 0.632 | 19.27 / 41.9 / 0.593 | 0.548 |
| 0.9 | 0.9 | 3.6 (Q3 flipped) | 16.44 / 38.8 / 0.665 | 19.27 / 46.6 / 0.629 | 0.548 |
| 0.9 | 0.9 | 3.0 | 16.54 / 37.1 / 0.635 | 19.37 / 44.8 / 0.605 | 0.552 |
| 0.9 | 0.9 | 2.8 | **16.57 / 36.6 / 0.625** | **19.41 / 44.1 / 0.597** | 0.553 |

R1 is rsil and R2 and Rf are rppd, all w = 2 um, with lengths in um. Two placements with
the cascode moved were tried and dropped. With the cascode between RB and the follower its
base strip cut the t1 strap (ss 17.80 / 44.1 / 0.817, least VCE 0.458), and with the cascode
between the input pair and Q3 the ss figures were 17.71 / 27.3 / 0.493.

The final values are R1 rsil w 2 l 2.8 um (14.20 ohm at tt), R2 and Rf rppd w 2 l 0.9 um
(151.4 ohm each at tt) and RCT5*/RCT6* as in step 3, with the rest as in "Chosen values".
The resistances are from an ngspice operating point with the kit's models (res_typ). The
extracted figures of the final cell below are from `signoff sim signoff/gripe.toml
chef_ac|chef_tran|chef_vce --corner tt|ss` (chef_vce also `--at vdd=3.465`), with the tail
units as drawn before the change of the next section:

| figure | row | tt 3.3 V | ss 3.135 V |
|---|---|---:|---:|
| gain_db | >= 16 | 19.41 | 16.57 |
| bw_ghz | >= 35 | 44.15 | 36.56 |
| q | 0.52..0.64 | 0.597 | 0.625 |
| f0_ghz | - | 53.84 | 42.01 |
| gbw_ghz | >= 500 (stretch) | 412.4 | 246.4 |
| q_eq9, f0_eq10_ghz (information) | - | 0.493, 98.1 | 0.513, 77.6 |
| swing_vppd | >= 0.6 | 0.667 | 0.726 |
| tail_error_pct | -7..7 | -4.12 | -3.77 |
| power_mw | <= 25 | 18.99 | 18.10 |
| vce_min_v (conducting) | >= 0.5 | 0.653 | 0.553 |
| vce_max_v | <= 1.4 | 1.092 | 0.980 |
| vce_max_v at 3.465 V | <= 1.5 | 1.253 | 1.159 |

Every row holds at both corners, with small margins at ss: gain 0.57 dB, bandwidth
1.56 GHz, and Q 0.015 under its ceiling. The gain x bandwidth goal (a stretch row) is missed
at 246 GHz at ss. The eqs. (9) and (10) figures, evaluated on replica devices and bodies
without wiring, read Q about 0.1 low and f0 about 1.8 times the fitted f0.

## Tail units and the VEE rail

Every tail unit of every cell, the bias cell's reference device included, is now drawn by
one primitive (`Row.tail_unit` in gripe/draw/template.py). It draws the tail transistor, its
Metal2 emitter strap to the emitter resistor's top head, the emitter resistor and its tie to
VEE, and the collector's run along the low band to the collector resistor. Before, each CHEF
tail's emitter reached its resistor through a Metal3 track, with a Via1 and a Via2 at each
end. That was 32.4 ohm of extracted emitter wiring against 13.6 ohm in the bias cell and the
EF buffer, so at 0.5 mA each CHEF tail's emitter path dropped 9.4 mV more than the
reference's. Now
the wire resistor between each tail's emitter and its resistor extracts to 13.56 ohm in all
three cells, on the netlists of `signoff extract signoff/gripe.toml gripe_bias_1
gripe_efbuf_1 gripe_chef_1`.

The figures below are from `signoff sim` on those netlists, run on a copy of
signoff/gripe.toml under another name (`chef_tran`, `chef_ac` and `chef_vce`, each with
`--corner tt` and `--corner ss`). The chef_vce runs include 3.465 V. The schematic row is
from `signoff sim` with `--schematic` on such a copy.

| chef_tran tail_error_pct (row -7..7) | tt 3.3 V | ss 3.135 V |
|---|---:|---:|
| schematic | -0.233 | -0.335 |
| extracted, before the redraw ("Final values") | -4.12 | -3.77 |
| extracted, after the redraw | -1.147 | -1.149 |

A voltage dV between a tail's emitter path and the reference's moves the tail's current by
dV / (0.5 mA x (RE + re + VT/IC)). The denominator is 290 mV at tt and 326 mV at ss, so 10 mV
moves a tail by about 3.4 % at tt (the bias_mirror bench moved eight EF buffers' tails by
-3.5 % and +3.3 % for 10 mV of VEE). By that, the 9.4 mV of the old emitter wiring accounts
for 3.2 % at tt and 2.9 % at ss, against the 2.97 % and 2.62 % that the redraw recovered.

What remains is the CHEF's VEE rail. A resistor-network solve of the extracted VEE wiring
(a scratch numpy script over the wire resistors between the VEE nodes of each extracted
netlist, with the VEE port at 0 V and 0.5 mA into the foot of every emitter resistor)
gives:

| cell | tail units | feet of the emitter resistors above the VEE port |
|---|---:|---:|
| gripe_bias_1 | 1 (the reference) | 1.55 mV |
| gripe_efbuf_1 | 4 | 2.2 to 2.4 mV |
| gripe_chef_1 | 12 | 4.1 to 4.4 mV (mean 4.20 mV) |

The CHEF's feet sit 2.65 mV above the reference's on average, which by the sensitivity
above is 0.91 % of tail current at tt and 0.81 % at ss. The extracted figures are 0.914 %
(tt) and 0.814 % (ss) below the schematic's. In the routed block the rails are strapped
every 14.4 um on Metal4, which shortens that path, while the bench ties the CHEF's VEE at
one port. The template's rail width was not changed for it.

Q is that of a second-order all-pole response H = G0/(1 - x^2 + jx/Q) matched to |H| at
the points 1 dB and 3 dB under the 1 GHz gain, as the chef_ac bench does; a fit to the
complex response reads higher, above 0.64 at ss (a least-squares fit of G0, f0 and Q to
the complex response from 1 GHz to the -3 dB point reads 0.758 at ss, on the chef_ac
circuit extracted at commit 4806c1d). The redrawn cell's figures in the whole sign-off
(`make`, which ends in `signoff run signoff/gripe.toml`; values from its spec/values.csv,
chef_vce also at 3.465 V):

| figure | row | tt 3.3 V | ss 3.135 V |
|---|---|---:|---:|
| gain_db | >= 16 | 19.62 | 16.77 |
| bw_ghz | >= 35 | 44.62 | 36.90 |
| q | 0.52..0.64 | 0.602 | 0.630 |
| gbw_ghz | >= 500 (stretch) | 427.1 | 254.5 |
| swing_vppd | >= 0.6 | 0.687 | 0.746 |
| tail_error_pct | -7..7 | -1.147 | -1.149 |
| power_mw | <= 25 | 19.57 | 18.60 |
| stage_power_mw (information) | - | 26.15 | 24.83 |
| vce_min_v (conducting) | >= 0.5 | 0.649 | 0.542 |
| vce_max_v | <= 1.4 | 1.055 | 0.988 |
| vce_max_v at 3.465 V | <= 1.5 | 1.216 | 1.124 |

At ss the gain is 0.77 dB and the bandwidth 1.90 GHz over their rows, and Q is 0.010 under
its ceiling. The stretch row chef_gbw_goal is missed at both corners.

## Power: the stage and its buffer

`power_mw`, which the chef_power row judges, is vdd times the CHEF's own VCC current: its
12 tail units and the followers' share of RCB. Every CHEF in a chain needs the EF buffer
after it (among the cells drawn, only the EF buffer's inputs take the `cml` level of a CHEF
output), so chef_tran also prints
`stage_power_mw`, vdd times the CHEF's and that EF buffer's VCC currents together, for
information. The bias cell is in neither: one bias cell serves a whole row. The EF buffer
adds four tail units, 6.6 mW at tt.

## Exploration (scratch runs, schematic)

Each row is a variant of the cell written by a scratch generator. It was simulated with
the chain and the fit of the chef_ac bench (100 points a decade instead of 200, and no eqs.
(9), (10)) by `sh run.sh ac.sp ss 3.135 125 VARIANT.spice` and `sh run.sh ac.sp tt 3.3 25
VARIANT.spice`, and with vce.sp at ss 3.135 V for the least VCE of a conducting device. All
rows but the first have IEE2 = 2 mA and vcas 0.1 V under VCC (RCB 43 ohm).

| row | variant | ss gain dB / bw GHz / Q | tt gain dB / bw GHz / Q | least VCE at ss |
|---|---|---|---|---|
| probe | R1 25 rsil, R2 175, Rf 250, IEE1 1.5 mA, no RB, vcas 0.3 V under VCC | 16.81 / 45.3 / 0.640 | 19.41 / 55.4 / 0.598 | Q1 0.359 |
| a | as probe, Rf 300, RB 1500, R1 25 rppd | 16.95 / 39.2 / 0.571 | 19.17 / 54.9 / 0.593 | Q1 0.516 |
| a1 | a, IEE1 2 mA | 18.15 / 39.1 / 0.575 | 20.29 / 54.8 / 0.598 | Q1 0.396 |
| b6 | a1, two Q1 devices, Rf 250, RB 1000, R1 20 rppd | 19.39 / 36.9 / 0.582 | 21.81 / 51.0 / 0.605 | Q1 0.476 |
| c8 | b6, R1 15 rsil, R2 160, Rf 180, RB 900 | 16.72 / 44.5 / 0.618 | 19.49 / 56.0 / 0.600 | Q1 0.558 |
| d1 | c8, R1 10 rsil | 17.01 / 39.9 / 0.569 | 19.78 / 50.8 / 0.560 | Q1 0.565 |
| d4 (chosen) | d1, R1 12 rsil, R2 170 (RCT1, RCT2 still 220, 480 ohm) | 17.41 / 41.5 / 0.597 | 20.17 / 52.6 / 0.584 | Q1 0.562 |
| d4 + input shift | d4, A to Q1 through 400 ohm rppd, 0.5 mA pull-down on Q1's base | 17.00 / 9.8 / 0.357 | 19.95 / 11.1 / 0.346 | Q3 0.576 |

Other variants were run: IEE2 2.5 mA with R2 140 ohm, two Q3 devices a side, two cascode
devices a side, one tail unit per follower, and two follower devices. Each gave at most the
gain x bandwidth at ss of the variant it was taken from (row a, 276 GHz, or the same with R1
as 25 ohm rsil, 303 GHz), in all 247..287 GHz.

## Things seen on the way

- At 125 C every deck here needed dynamic gmin stepping for the operating point, as in
  "Sizing of the bias cell and the EF buffer" (Things seen on the way). The benches carry
  .nodeset values for IREF and VB.
- A tail error from emitter voltages compares each unit's emitter current with the bias
  cell's reference device through equal emitter resistors. A VEE drop along the rail under a
  unit counts in it with the wrong sign, because a unit whose local VEE is 10 mV high carries
  less current but reads a higher emitter voltage. The schematic table above was made with a
  chef_tran that printed that error for each tail as well as the one from the pins.
  chef_tran now prints only the one from the pins (see "Extracted sizing"), which has no
  such error.

## Appendix: scripts and decks

`run.sh` (run from the folder that holds it and a copy of the kit's `.spiceinit`):

```sh
#!/bin/sh
# usage: sh run.sh DECK tt|ss VDD TEMP CELLFILE
M=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $2 in
  tt) S="hbt_typ res_typ cap_typ mos_tt";;
  ss) S="hbt_wcs res_wcs cap_wcs mos_ss";;
esac
T=$4; CELL=$5; OUT=run_$(basename $1 .sp)_$2_$3.sp
set -- "$1" "$2" "$3" $S
{ head -n 1 "$1"
  echo ".lib $M/cornerHBT.lib $4"; echo ".lib $M/cornerRES.lib $5"
  echo ".lib $M/cornerCAP.lib $6"; echo ".lib $M/cornerMOSlv.lib $7"
  echo ".temp $T"; echo ".param vdd=$3"
  cat cells/gripe_bias_1.spice cells/gripe_efbuf_1.spice $CELL
  tail -n +2 "$1"; } > $OUT
SPICE_USERINIT_DIR=. PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $OUT
```

The `cells/...` paths are the project's, and CELLFILE is the CHEF netlist.

`mkvce.py`, which writes vce.sp from the CHEF netlist:

```python
import sys
cell = open(sys.argv[1]).read()
devs = [l.split() for l in cell.splitlines() if l.startswith('XQ')]
pins = ('vcc', 'vee', 'y', 'y_n', 'a', 'a_n', 'vb')
def node(x):
    return 'v(%s)' % (x if x in pins else 'xdut.' + x)
print('''chef vce probe
VCC VCC 0 {vdd}
IREF VCC IREF DC 0.5m
Xbias IREF VB VCC 0 gripe_bias_1
VA ia VCC DC 0
VAN ian VCC DC -0.4
Xdrv ia ian A A_N VB VCC 0 gripe_efbuf_1
Xdut A A_N Y Y_N VB VCC 0 gripe_chef_1
Xload Y Y_N la lan VB VCC 0 gripe_efbuf_1
.nodeset v(IREF)=1.9 v(VB)=1.1
.control
foreach st 1 2
  if $st = 2
    alter VA dc = -0.4
    alter VAN dc = 0
  end
  op''')
for d in devs:
    n = d[0][1:].lower(); c, e = d[1].lower(), d[3].lower()
    print(f'  let vce = {node(c)} - {node(e)}')
    print(f'  let ic = 1e3*@q.xdut.x{n}.qnpn13g2[ic]')
    print(f'  echo "VCE $st {n} $&vce $&ic"')
print('end\n.endc\n.end')
```

`rfin.sp`: one body of each chosen geometry (rsil w=2 l=2.195; rppd w=2 l=1.045, w=2 l=1.12,
w=1 l=3.23, w=4 l=1.055, w=1 l=2.45, w=1 l=2.995, w=1 l=4.01, um), each from a 1 V source
through a 0 V ammeter to ground (substrate at 0), `op`, and 1/i printed for each.

