# The headroom check

`gripe/spice/vce.py` reads the VCE of every `npn13G2` of a cell at ngspice operating
points, at each static state of the cell, against the window of the rule table
(`rules/gripe.yaml` `limits`, read through `gripe.table.load()`):

| limit | table key | value |
|---|---|---:|
| VCE ceiling, tt and ss | `vce_max_mv` | 1400 mV |
| VCE ceiling, supply above nominal | `vce_max_high_supply_mv` | 1500 mV |
| VCE floor, every conducting device | `vce_min_mv` | 500 mV |
| a device conducts at IC >= | `conducting_ua` | 10 uA |

The three VCE limits repeat the specification's rows, and a test holds them equal to
the ceilings and floor of every `*_vce_max_v` and `*_vce_min_v` row. Neither the kit's
DRC and LVS nor sign-off look at voltages across devices (`signoff help drawn`: "Not
checked: ... voltages across devices").

## What it reads

- **The netlist**: `$SIGNOFF_NETLIST` under sign-off, which holds the extracted
  netlists that `signoff extract` writes, or the schematics with
  `signoff sim ... --schematic`. It is read by the strict SPICE reader
  `gripe/spice/netlist.py`, which `gripe/draw/schematic.py` also uses: comments,
  subcircuits and `.end` only, and any other line is an unparsed line and fails.
  Every instance whose model is `npn13G2` in any case is a device (the extracted
  netlist writes `npn13g2`), and its four nodes are c, b, e, s. A bare bipolar
  (`Q`) line or an instance of another subcircuit of the file fails, because the
  cells are flat. The count is held to the schematic's (`[library] schematic` of
  `signoff/gripe.toml`, `cells/{cell}.spice`), and none found or a different count
  fails.
- **The operating point**: for each state, ngspice writes it as an ASCII raw file
  (`set filetype=ascii`, `op`, `write FILE.raw`). `gripe/spice/op.py` reads that form
  only: one plot named `Operating Point`, real, one point. An empty file, an unparsed
  line, a NaN or inf, a count that disagrees with the lines, a second plot or a node
  asked for that is not in the file fails with one line `FILE: line N: cause`.
- **VCE** is v(c) - v(e) at the device's own terminal nodes, the nodes of its line in
  the netlist. Under RC extraction they differ from the labelled nets by the wire
  drops. **IC** is `@q.xdut.<device>.qnpn13g2[ic]` (the kit's `npn13G2` subcircuit
  holds `Qnpn13G2`), saved before `op`.

A device is flagged `over` when VCE is above the ceiling, and `under` when it conducts
and VCE is below the floor. An off device (IC < 10 uA) is not held to the floor and
does not enter `vce_min_v`, because its floating emitter says nothing of saturation.

**The high-supply ceiling** applies when `$SIGNOFF_VDD` is above every corner's
nominal supply in the specification (`[[corner]]`: 3.3 V at tt, 3.135 V at ss), so at
3.465 V with either corner's models. A nominal supply at either corner (3.3 V at ss as
well) keeps the 1.4 V ceiling. A corner that is not the specification's fails.

## States

Each cell has a fixture (`FIXTURES` in `vce.py`): the cells it needs beside it, its
states, and the deck lines that place it as `Xdut` in one state. Each state is one
ngspice run of one `op` (one transient for the latch) on one thread
(`OMP_NUM_THREADS=1`, `set num_threads=1`). Before its values are read, the operating
point must show the state: v(VCC) at `$SIGNOFF_VDD` within 1 mV, and for each `(hi, lo,
volts)` of the state's record, v(hi) - v(lo) >= volts. A run fails when ngspice exits
non-zero, when its log has an error, `failed`, `aborted`, `no convergence`, `timestep
too small` or `iteration limit`, or when it writes no raw file. A failed gmin stepping
that a later stepping completes does not void the run, because ngspice goes on from
dynamic to true gmin stepping and then to source stepping.

| cell | surroundings | states |
|---|---|---|
| `gripe_bias_1` | 0.5 mA from VCC into IREF, VB loaded by `gripe_efbuf_1` (A = VCC - 0.04 V, A_N = VCC - 0.33 V, the `cml` pair), as in the `bias_mirror` bench | `load1`: one load; `load8`: eight loads |
| `gripe_efbuf_1` | VB from `gripe_bias_1` fed 0.5 mA from VCC into IREF | `A_high`: A = VCC - 0.04 V, A_N = VCC - 0.33 V; `A_low`: the reverse (the table's `levels.cml`). Confirmed by v(A) - v(A_N) >= 0.287 V and v(Y) - v(Y_N) >= 0.145 V (reversed for `A_low`) |
| `gripe_chef_1` | driven by a `gripe_efbuf_1` (`xdrv`) whose inputs sit at the `cml` levels, loaded by a `gripe_efbuf_1` (`xload`), every tail biased by `gripe_bias_1` fed 0.5 mA | `A_high` and `A_low` of the driver's input. Confirmed by v(A) - v(A_N) >= 0.261 V and v(Y) - v(Y_N) >= 0.145 V (reversed for `A_low`) |
| `gripe_dlatch_1` | CLK and CLK_N driven with exactly the `ef` pair through 50 ohm a side, D and D_N with exactly the `cml` pair, VB from `gripe_bias_1` fed 0.5 mA | six states written by a clock edge in a transient (The latch's states, below). Confirmed by v(Q) - v(Q_N) >= 0.145 V, v(CLK) - v(CLK_N) >= 0.198 V and v(D) - v(D_N) >= 0.287 V, each reversed as the state has it |

The bias cell has one input state (IREF = 0.5 mA). Its load count sets QH's current
(0.269 mA at ss with one load, 0.327 mA with eight: Sizing of the bias cell and the EF
buffer, Results), so both ends of the one-to-eight range of `bias_mirror` are states.

The latch has no operating point of its own in the hold phase, so its states are
written in a transient (below). `tests/cases/vce/latch_not_written.raw` is a state
that was not written, which `confirm_state` catches.

### The latch's states

`gripe_dlatch_1` takes its clock at the `ef` level, so CLK and CLK_N are driven with
exactly the `ef` pair (0.2 V apart), each from a source of 50 ohm, about an EF buffer
output's. D and D_N are driven with exactly the `cml` pair, and VB comes from
`gripe_bias_1` fed 0.5 mA. Straight from ideal sources, the schematic's `q1_hold_d1` at
tt 3.465 V stopped at its hold edge on a time step too small; through 50 ohm every state
runs. With 0.2 V of clock at ss the off clock devices leak about 48 uA in all, and the
storage or data device whose base is the high output and whose collector the low one
carries it at a VCE near 0.3 V (below).

Each state is one transient of its own, and each is written by a clock edge. The
latch starts transparent with D opposite to the value, so Q starts opposite. The clock
goes to hold at 200 ps and D takes the value at 400 ps, and the edge back to
transparent at 600 ps writes it. A hold state returns to hold at 800 ps, and for D
opposite D changes back at 1000 ps. Every edge is a 20 ps ramp.

| state | clock at the end | D at the end | Q |
|---|---|---|---|
| `q1_transparent`, `q0_transparent` | transparent (CLK above CLK_N) | the value | the value |
| `q1_hold_d1`, `q0_hold_d0` | hold (CLK_N above CLK) | equal to Q | the value |
| `q1_hold_d0`, `q0_hold_d1` | hold | opposite to Q | the value |

A device that takes the 3 mA tail warms for tens of ns after its edge (rth x cth of
an npn13G2 at Nx = 1 is about 5 ns), and its VCE falls as it warms. At ss the on
storage device read 0.561 V 1 ns after the writing edge and 0.551 V after 50 ns. Each
transient therefore runs 80 ns past its last edge with a 50 ps step limit, and only
its last 2 ns are saved (`tran 50p STOP STOP-2n 50p`, then `write`). `gripe/spice/op.py` reads the raw
file as strictly as an operating point and takes its last point. When ngspice reaches
that point by a step under half the step limit, the point before it is taken instead:
on the extracted latch at ss such a last step (18.5 ps after 50 ps steps) moved Q by
26 uV and Q_N by 34 uV, while the 40 points before it lay within 0.5 uV of each other. The state must show
v(Q) - v(Q_N) of the right sign and at least half the `cml` swing, the clock phase
(v(CLK) - v(CLK_N) at 0.99 of the `ef` swing), and D at 0.99 of the `cml` swing. The VCE of
every device may then move by at most 50 uV over the saved 2 ns, or the state is
not settled and the run fails. The
values are judged as those of any operating point. Each raw file is about 0.3 MB, and
the six states take about 14 s at one corner and supply.

On the schematics (`signoff sim signoff/gripe.toml dlatch_vce --schematic --corner
tt|ss` at commit 512e105, each with its 3.465 V row), the least VCE at ss is under the floor. The worst
devices are those of `q1_*`, and their mirror images in `q0_*` read the same to 0.1 mV.

| case | vce_max_v | vce_min_v | on data device |
|---|---:|---:|---:|
| tt 3.3 V | 1.1114 (XQK2A, q1_transparent) | 0.6311 (XQS1, q1_hold_d1, 2.97 mA) | 0.6694 (XQD1) |
| ss 3.135 V | 1.1018 (XQK2A, q1_transparent) | 0.3166 (XQS1, q1_transparent, 48.4 uA): flagged | 0.6064 (XQD1) |
| tt 3.465 V | 1.1114 (XQK2A, q1_transparent) | 0.6305 (XQS1, q1_hold_d1, 2.98 mA) | 0.6688 (XQD1) |
| ss 3.465 V | 1.1018 (XQK2A, q1_transparent) | 0.3153 (XQS1, q1_transparent, 49.0 uA): flagged | 0.6055 (XQD1) |

On the extracted latch at ss (`signoff sim signoff/gripe.toml dlatch_vce --corner ss`,
the same commit)
XQS1 reads 0.2807 V at 47.9 uA in `q1_transparent` and XQD1 0.3157 V at 47.4 uA in
`q1_hold_d1`. The row dlatch_vce_min is therefore open (signoff/pending).

Of the devices that take the tail, the on storage device sits at VBE - I RL and the on
data device at VBE + 0.04 V - I RL (I = 3 mA, RL = 121 ohm), so the storage device has
the lesser margin to the 0.5 V floor. The device that carries the off clock devices'
leak sits at VBE at that leak less the output swing.

## Output

`vce_<CELL>.csv` in the run folder has a row per device and state: device, nets (c, b,
e as in the netlist), vce_v, ic_ua, state, corner (name and supply) and verdict (`ok`,
`ok (off)`, `FLAG over 1.4 V`, `FLAG under 0.5 V`). The same table is printed, then
the count of flagged rows and the worst over every state:

    flagged: 0 of 12
    vce_max_v = 1.2752
    vce_min_v = 0.8376

The exit status is 0 when the check ran and 2 when it cannot run. The specification's
rows judge the figures and the table names each flagged device. Sign-off voids a run
whose command exits non-zero, so a finding does not change the status.

## How to run

Under sign-off it runs as the benches `bias_vce`, `efbuf_vce`, `chef_vce` and `dlatch_vce` of
`signoff/gripe.toml`. Each bench's cell list brings in the other cells of the fixture,
so `$SIGNOFF_NETLIST` holds them all:

    [[bench]]
    name = "efbuf_vce"
    command = "python3 -m gripe.spice.vce gripe_efbuf_1"
    cell = ["gripe_efbuf_1", "gripe_bias_1"]

Alone, with the inputs that sign-off would give:

    python3 -m gripe.spice.vce gripe_efbuf_1 --netlist CELLS.spice --header HEADER.spice \
        --dir RUNDIR --vdd 3.3 --corner tt

Without `$SPICE_USERINIT_DIR` it copies the kit's `.spiceinit` into RUNDIR.

## Figures

The figures below were made with the earlier `cml` level (VCC and VCC - 0.4 V), before
the levels were restated as pairs that every driver meets (design review, R3-1). The
figures of the present levels are those of the last whole sign-off, in
`reports/figures.md`. The figures below were made before the `bias_vce` and `efbuf_vce` entries were
committed, by `signoff sim` on a copy of `signoff/gripe.toml` with those two entries
added (`--corner tt|ss`, and `--schematic` for the schematic columns). The committed
configuration now holds them, so `signoff sim signoff/gripe.toml bias_vce --corner tt`
makes the same run. Each command runs the corner's nominal supply and 3.465 V (the `at`
of the `*_vce_max_high_supply` rows), and the extracted netlists are those of the same
command (RC extraction). The extracted figures are of the cells as drawn before every
tail unit was drawn by one primitive (The row template, Tail units); the whole sign-off
after that change (`make`) gave the same extracted figures to 0.1 mV, since the bias
cell and the EF buffer changed only in their ptap1 contacts. The worst device and state
are in brackets. No device was flagged in any run.

### gripe_bias_1 (`bias_vce`)

| case | vce_max_v schematic | vce_max_v extracted | vce_min_v schematic | vce_min_v extracted |
|---|---:|---:|---:|---:|
| tt 3.3 V | 1.0754 (XQR, load8) | 1.0680 (XQR, load8) | 0.9471 (XQH, load8) | 0.9399 (XQH, load8) |
| ss 3.135 V | 0.9188 (XQH, load1) | 0.9107 (XQH, load1) | 0.6669 (XQH, load8) | 0.6588 (XQH, load8) |
| tt 3.465 V | 1.1860 (XQH, load1) | 1.1788 (XQH, load1) | 1.0725 (XQR, load1) | 1.0650 (XQR, load1) |
| ss 3.465 V | 1.2485 (XQH, load1) | 1.2404 (XQH, load1) | 0.8502 (XQR, load1) | 0.8425 (XQR, load1) |

### gripe_efbuf_1 (`efbuf_vce`)

| case | vce_max_v schematic | vce_max_v extracted | vce_min_v schematic | vce_min_v extracted |
|---|---:|---:|---:|---:|
| tt 3.3 V | 1.2752 (XQF2, A_high) | 1.2752 (XQF2, A_high) | 0.8376 (XQT2A, A_high) | 0.8254 (X10, A_high) |
| ss 3.135 V | 1.2122 (XQF2, A_high) | 1.2120 (XQF2, A_high) | 0.6018 (XQT2A, A_high) | 0.5895 (X10, A_high) |
| tt 3.465 V | 1.3875 (XQT1A, A_high) | 1.3756 (X8, A_low) | 0.8793 (XQF1, A_high) | 0.8792 (XQF1, A_high) |
| ss 3.465 V | 1.3133 (XQT1A, A_high) | 1.3013 (X8, A_low) | 0.8165 (XQF1, A_high) | 0.8163 (XQF1, A_high) |

These are with RCT drawn as one rppd body of w = 1 um, l = 7.065 um, as in
`cells/gripe_efbuf_1.spice`. In the extracted `gripe_efbuf_1` the tail units are
numbered `X8`, `X10`, `X11`, `X13` (the followers keep `XQF1`, `XQF2`), and the table
gives their nets. Their VCE is about 12 mV under the schematic's, because each tail's
0.5 mA crosses the emitter wire to its RE (13.6 ohm, 6.8 mV) and the wire from Y or
Y_N to its RCT (15.0 to 16.0 ohm, 7.5 to 8.0 mV). The least margin is the floor at ss
3.135 V on the extracted netlist: 0.5895 V, 89.5 mV.

### Against the schematic sizing and a hand calculation

- Schematic level, against the VCE table of "Sizing of the bias cell and the EF
  buffer" (Results), which was made by `sh probe.sh vce_probe.sp ...` with the first
  RCT of the same resistance. Every device agrees to 0.5 mV at tt (3.3 V and
  3.465 V). At ss QR, QH and QF agree to 0.5 mV and the tail units read 2.2 to 2.9 mV
  lower, because the new body is 2066.7 ohm at wcs against 2064.3 ohm (the same note,
  Chosen values). `tests/test_vce.py::test_schematic_against_sizing` runs the check
  at tt on `cells/*.spice` and holds QR, QH (one and eight loads), QF1, QF2, QT1A and
  QT2B to 1.5 mV of that table.
- Extracted, against a hand calculation: XQR of `gripe_bias_1` at tt, state load1.
  `tests/cases/vce/bias_extracted_tt.spice` and `bias_extracted_tt_load1.raw` are the
  netlist and operating point of the `bias_vce` run at tt above, cut down to what the
  calculation reads. Its emitter node `ner` reaches RE's end `ner__emitter0xt0`
  through `Rw1` = 13.5617 ohm. VCE = V(nc) - V(ner__emitter0xt0) - IE x Rw1, with
  IE = IC (1 + 1/735) = 0.5003 mA (beta 735 at tt, Sizing of the bias cell and the EF
  buffer, Reasoning), gives 1.0723 - 0.0068 = 1.0656 V, as printed (1.0656 V). The
  labelled net alone would read 1.0723 V
  (`tests/test_vce.py::test_extracted_vce_against_hand`).

## Tests

`python3 -m pytest -q tests/test_vce.py tests/test_schematic.py` runs 78 tests (67 and
11), in about 25 s here. Six of them run ngspice, and the three latch runs take most
of the time. Cases are in `tests/cases/vce/` and
`tests/cases/schematic/`, and the hand-made operating points are written in the form
ngspice writes.

| group | cases |
|---|---|
| limits | the table's VCE window held to the specification's rows (`test_limits_held_to_the_specification`); `six.spice` with `limits.raw`: 1.401 V and 1.501 V flagged and 1.399 V not, 0.499 V conducting flagged and 0.501 V not; at the high supply 1.401 V not flagged and 1.501 V flagged; a floating-emitter device at VCE 0.1 V and IC 5 uA not held to the floor |
| thresholds | `two.spice` with `threshold.raw`: two devices under the floor, 9.99 uA off and exactly 10 uA flagged, and only the conducting one sets `vce_min_v`; with `high.raw`: 1.499 V passes at the high supply and is flagged at 3.3 V, 1.501 V is flagged |
| worst | `order_a.raw` / `order_b.raw`: unequal VCE in both orders, over devices and over states; the chain's greatest and least over members in every order (three members in all six orders, two in both), held by one member or by two |
| netlist | the model name in either case; no device (`nodev.spice`), another count than the schematic's (`one.spice`), an unparsed line (`garbled.spice`) and a missing file fail |
| operating point | `nan.raw`, `missing_node.raw`, `garbled.raw`, `empty.raw` and a missing file fail |
| states | `latch_not_written.raw` is caught and `latch_written.raw` confirmed; a state at another supply is caught |
| supply and corner | the high-supply decision at 3.465 V (tt, ss), 3.3 V (tt, ss), 3.135 V (ss) and 3.301 V (tt); an unknown corner and `garbled.limits.toml` fail |
| running | no inputs, no ngspice on PATH, a model header with no models, no `PDK_ROOT` (one line, exit 2) and `--chain` on a cell without a chain fail; gmin stepping that fails and then completes stands, and one that never completes voids the run |
| output | the CSV's header and first row |
| against a second calculation | `test_extracted_vce_against_hand` and `test_schematic_against_sizing` (above) |
| chain | a member's rows are named INSTANCE.DEVICE and read its own nodes; the deck places every member once; on the schematics at tt the printed figures are the greatest VCE and the least conducting VCE over every member |
| latch | `tran_settled.raw` and `tran_unsettled.raw`: a VCE that moves 49 uV over the saved points stands and 51 uV fails, the greatest in the middle; `tran_nan.raw`, `tran_time.raw` (time going back), `tran_short.raw`, `tran_garbled.raw`, an operating point read as a transient and a transient read as an operating point fail; every state is written by a clock edge after D takes its value; with ngspice at tt, a writing edge that never comes is caught (a hold and a transparent state), both stored values read as written (the on storage or data device takes the tail), and the on devices' VCE against VBE + 0.04 V - I RL and VBE - I RL within 40 mV |
| schematic reader (`test_schematic.py`) | the connections of a small cell; an unparsed line, a missing file, another cell, a table device missing, a device not in the table, bodies not in series, a bare SPICE element, an npn13G2 without its substrate node and a wrong segment count fail; the three library schematics match the table |

## The slice's chain (`--chain`)

`python3 -m gripe.spice.vce gripe_chef_1 --chain` (bench `slice_vce`) runs the CHEF
stage's fixture, which is the routed slice's chain (gripe_bias_1 fed 0.5 mA, a
gripe_efbuf_1 whose inputs sit at the CML levels in both states, the CHEF stage, and
the gripe_efbuf_1 it drives). It judges every npn13G2 of every cell of it, each held
to its own schematic's count. A device of another instance than the CHEF is named
INSTANCE.DEVICE in the table `vce_gripe_chef_1_chain.csv`. Its rows (slice_vce_max,
slice_vce_max_high_supply, slice_vce_min) are the project's own, in
`signoff/gripe.toml`.

The whole sign-off (`make`) on the extracted netlists, after every tail unit was drawn
by one primitive:

| figure | tt 3.3 V | ss 3.135 V | tt 3.465 V | ss 3.465 V |
|---|---:|---:|---:|---:|
| greatest VCE | 1.2752 V | 1.2120 V | 1.3755 V | 1.3011 V |
| least VCE of a conducting device | 0.6489 V | 0.5423 V | - | - |

The least figure is the CHEF's own (its chef_vce row gives the same 0.5423 V at ss),
0.011 V lower than before the redraw (0.553 V), and the greatest the EF buffer's.
