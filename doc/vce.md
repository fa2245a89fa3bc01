# The headroom check: VCE of every npn13G2

`gripe/spice/vce.py` reads the VCE of every `npn13G2` of a cell at ngspice operating
points, at each static state of the cell, against the window of the rule table
(`rules/gripe.yaml` `limits`, read through `gripe.table.load()`):

| limit | table key | value |
|---|---|---:|
| VCE ceiling, tt and ss | `vce_max_mv` | 1400 mV |
| VCE ceiling, supply above nominal | `vce_max_high_supply_mv` | 1500 mV |
| VCE floor, every conducting device | `vce_min_mv` | 500 mV |
| a device conducts at IC >= | `conducting_ua` | 10 uA |

Neither the kit's DRC and LVS nor sign-off look at voltages across devices
(`signoff help drawn`: "Not checked: ... voltages across devices").

## What it reads

- **The netlist**: `$SIGNOFF_NETLIST` under sign-off: the extracted netlists that
  `signoff extract` writes, or the schematics with `signoff sim ... --schematic`.
  The cell's `.subckt` is read strictly (comments, subcircuits, `.end`; any other line
  is an unparsed line and fails). Every instance whose model is `npn13G2` in any case
  is a device (the extracted netlist writes `npn13g2`); its four nodes are c, b, e, s.
  The count is held to the schematic's (`[library] schematic` of `signoff/gripe.toml`,
  `cells/{cell}.spice`); none found, or a different count, fails.
- **The operating point**: for each state, ngspice writes it as an ASCII raw file
  (`set filetype=ascii`, `op`, `write FILE.raw`). `gripe/spice/op.py` reads that form
  only: one plot named `Operating Point`, real, one point. An empty file, an unparsed
  line, a NaN or inf, a count that disagrees with the lines, a second plot or a node
  asked for that is not in the file fails with one line `FILE: line N: cause`.
- **VCE** is v(c) - v(e) at the device's own terminal nodes, the nodes of its line in
  the netlist (under RC extraction they differ from the labelled nets by the wire
  drops); **IC** is `@q.xdut.<device>.qnpn13g2[ic]` (the kit's `npn13G2` subcircuit
  holds `Qnpn13G2`), saved before `op`.

A device is flagged `over` when VCE is above the ceiling, and `under` when it conducts
and VCE is below the floor; an off device (IC < 10 uA) is not held to the floor and
does not enter `vce_min_v`.

**The high-supply ceiling** applies when `$SIGNOFF_VDD` is above every corner's
nominal supply in the specification (`signoff/gripe.limits.toml` `[[corner]]`: 3.3 V
at tt, 3.135 V at ss), so at 3.465 V with either corner's models. A nominal supply at
either corner (3.3 V at ss as well) keeps the 1.4 V ceiling. A corner that is not the
specification's fails.

## States

Each cell has a fixture (`FIXTURES` in `vce.py`): the cells it needs beside it, its
states, and the deck lines that place it as `Xdut` in one state. Each state is one
ngspice run (one thread: `OMP_NUM_THREADS=1`, `set num_threads=1`) of one `op`.
Before its values are read, the operating point must show the state: v(VCC) at
`$SIGNOFF_VDD` within 1 mV, and each `(hi, lo, volts)` of the state's record,
v(hi) - v(lo) >= volts. A run whose ngspice exits non-zero, whose log has an error,
`failed`, `aborted`, `no convergence`, `timestep too small` or `iteration limit`, or
that writes no raw file, fails.

| cell | surroundings | states |
|---|---|---|
| `gripe_bias_1` | 0.5 mA from VCC into IREF; VB loaded by `gripe_efbuf_1` (A = VCC, A_N = VCC - 0.4 V), as `benches/bias_mirror.sp` | `load1`: one load; `load8`: eight loads |
| `gripe_efbuf_1` | VB from `gripe_bias_1` fed 0.5 mA from VCC into IREF | `A_high`: A = VCC, A_N = VCC - 0.4 V; `A_low`: the reverse (levels from the table's `levels.cml`); confirmed by v(A) - v(A_N) >= 0.396 V and v(Y) - v(Y_N) >= 0.2 V (reversed for `A_low`) |

The bias cell has one input state (IREF = 0.5 mA); its load count sets QH's current
(0.269 mA at ss with one load, 0.327 mA with eight: docs/sizing.md), so both ends of
the one-to-eight range of `bias_mirror` are states.

A cell that stores (the latch) is to write each state by a clock edge in a transient,
in both clock phases, and give a state record (for instance `("q", "q_n", 0.2)`) that
the operating point must show; `confirm_state` is that check, and
`tests/cases/vce/latch_not_written.raw` is a state that was not written.

## Output

`vce_<CELL>.csv` in the run folder, a row per device and state: device, nets (c, b,
e as in the netlist), vce_v, ic_ua, state, corner (name and supply), verdict (`ok`,
`ok (off)`, `FLAG over 1.4 V`, `FLAG under 0.5 V`). The same table is printed, then
the worst over every state:

    vce_max_v = 1.2752
    vce_min_v = 0.8376

The exit status is 0 when the check ran (the specification's rows judge the figures,
and the table names each flagged device) and 2 when it cannot run; sign-off voids a
run whose command exits non-zero, so a finding does not change the status.

## How to run

As the sign-off benches, with cell lists that bring the other cell of the fixture in
(`$SIGNOFF_NETLIST` then holds both):

    [[bench]]
    name = "bias_vce"
    command = "python3 -m gripe.spice.vce gripe_bias_1"
    cell = ["gripe_bias_1", "gripe_efbuf_1"]

    [[bench]]
    name = "efbuf_vce"
    command = "python3 -m gripe.spice.vce gripe_efbuf_1"
    cell = ["gripe_efbuf_1", "gripe_bias_1"]

Alone, with the inputs that sign-off would give:

    python3 -m gripe.spice.vce gripe_efbuf_1 --netlist CELLS.spice --header HEADER.spice \
        --dir RUNDIR --vdd 3.3 --corner tt

(without `$SPICE_USERINIT_DIR` it copies the kit's `.spiceinit` into RUNDIR).

## Figures

Every figure below is from `signoff sim build/vce_try.toml BENCH --corner tt|ss
[--schematic]`, where `build/vce_try.toml` is `include = "signoff/gripe.toml"` and the
two `[[bench]]` entries above; each command runs the corner's nominal supply and
3.465 V (the `at` of the `*_vce_max_high_supply` rows). Extracted netlists are those
of that command (RC extraction). Worst device and state in brackets; no device was
flagged in any run.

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

These are with RCT drawn as one rppd body of w = 1 um, l = 7.065 um (cells/gripe_efbuf_1.spice,
and its extraction in the runs above). In the extracted `gripe_efbuf_1` the
tail units are numbered `X8`, `X10`, `X11`, `X13` (the followers keep `XQF1`, `XQF2`);
the table gives their nets. Their VCE is about 12 mV under the schematic's: each tail's
0.5 mA crosses the emitter wire to its RE (13.6 ohm, 6.8 mV) and the wire from Y or
Y_N to its RCT (15.0 to 16.0 ohm, 7.5 to 8.0 mV). The least margin is the floor at ss
3.135 V on the extracted netlist: 0.5895 V, 89.5 mV.

### Against the schematic sizing and a hand calculation

- Schematic level, against the VCE table of docs/sizing.md (`sh probe.sh vce_probe.sp
  ...`, made with the first RCT of the same resistance): every device agrees to 0.5 mV
  at tt (3.3 V and 3.465 V); at ss QR, QH and QF agree to 0.5 mV and the tail units read
  2.2 to 2.9 mV lower (the new body is 2066.7 ohm at wcs against 2064.3 ohm,
  docs/sizing.md). `tests/test_vce.py::test_schematic_against_sizing` runs the check at
  tt on `cells/*.spice` and holds QR, QH (one and eight loads), QF1, QF2, QT1A and QT2B
  to 1.5 mV of that table.
- Extracted, hand calculation: XQR of `gripe_bias_1` at tt, state load1
  (`tests/cases/vce/bias_extracted_tt.spice` and `bias_extracted_tt_load1.raw`, the
  netlist and operating point of `signoff sim build/vce_try.toml bias_vce --corner tt`).
  Its emitter node `ner` reaches RE's end `ner__emitter0xt0` through `Rw1` = 13.5617 ohm.
  VCE = V(nc) - V(ner__emitter0xt0) - IE x Rw1, IE = IC (1 + 1/735) = 0.5003 mA
  (beta 735 at tt, docs/sizing.md): 1.0723 - 0.0068 = 1.0656 V, as printed (1.0656 V);
  the labelled net alone would read 1.0723 V
  (`tests/test_vce.py::test_extracted_vce_against_hand`).

## Tests

`python3 -m pytest -q tests/test_vce.py` (36 tests, about 1 s; two of them run ngspice). Cases in
`tests/cases/vce/`: `six.spice` with `limits.raw` (1.401 V and 1.501 V flagged,
1.399 V not; 0.499 V conducting flagged, 0.501 V not; at the high supply 1.401 V not
flagged and 1.501 V flagged; a floating-emitter device at VCE 0.1 V and IC 5 uA not
held to the floor), `two.spice` with `order_a.raw` / `order_b.raw` (unequal VCE in
both orders, over devices and over states), `nan.raw`, `missing_node.raw`,
`garbled.raw`, `empty.raw`, `garbled.spice`, `nodev.spice`, `one.spice` (a schematic
with another count), `garbled.limits.toml`, `latch_not_written.raw` and
`latch_written.raw`; with no ngspice on PATH, and with a model header that holds no
models, the check fails. The hand-made operating points are written in the
form ngspice writes.

## The slice's chain (`--chain`)

`python3 -m gripe.spice.vce gripe_chef_1 --chain` (bench `slice_vce`) runs the CHEF
stage's fixture, the routed slice's chain (gripe_bias_1 fed 0.5 mA; a gripe_efbuf_1 whose
inputs sit at the CML levels, both states; the CHEF stage; the gripe_efbuf_1 it drives),
and judges every npn13G2 of every cell of it, each held to its own schematic's count; a
device of another instance than the CHEF is named INSTANCE.DEVICE in the table
`vce_gripe_chef_1_chain.csv`. Its rows (slice_vce_max, slice_vce_max_high_supply,
slice_vce_min) are the project's own, in signoff/gripe.toml. `signoff sim
signoff/gripe.toml slice_vce --corner tt|ss` on the extracted netlists: greatest VCE
1.275 V (tt), 1.212 V (ss), 1.376 V (tt, 3.465 V), 1.301 V (ss, 3.465 V); least of a
conducting device 0.653 V (tt), 0.553 V (ss).
