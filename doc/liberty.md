# Liberty and Verilog

`lib/gripe_tt.lib` and `lib/gripe_ss.lib` hold every row cell at the two corners of the
specification (tt: 3.3 V, 25 C; ss: 3.135 V, 125 C, worst-case resistors, capacitors
and HBTs). They are characterised by `gripe/spice/characterise.py` with ngspice on the
netlists that `signoff extract` writes (`build/extracted/CELL.spice`, RC extraction),
the netlists that sign-off itself simulates. `make lib` characterises both corners,
copies the files to `lib/` and writes `cells/CELL.v` from the tt file. `make` builds
the same files under `build/` and sign-off's `[[rebuilt]]` holds the committed ones
equal to them.

## Pins

| cell | pin | direction | Liberty |
|---|---|---|---|
| `gripe_efbuf_1`, `gripe_chef_1` | `A`, `A_N` | input | capacitance, no function of their own |
| | `Y` | output | `A & !A_N`, arcs from `A` (positive) and `A_N` (negative) |
| | `Y_N` | output | `A_N & !A`, arcs from `A_N` (positive) and `A` (negative) |
| | `VB` | input | capacitance at 1 GHz, no timing |
| `gripe_bias_1` | `IREF` | input | capacitance at 100 GHz, no timing |
| | `VB` | output | no function, no timing |
| `gripe_fill_*` | `VB` | inout | capacitance of the extracted rail |

`VCC` and `VEE` are `pg_pin` groups on the `VCC` and `VEE` voltage maps. Every signal
port is its own pin. The pairing lives in sign-off's configuration
(`legal = "A ^ A_N"`), where `levels` give the drive levels and output bounds. Under
`legal` the functions say `Y = A` and `Y_N = !A`. OpenSTA times `A` and `A_N` as
independent nets and knows nothing of the swing, so the timing holds for CML-to-CML
paths only.

The bias cell has no logic. Its entry gives area, pins and the standing power, and
sign-off's `bias_mirror` bench stands in for logic and arcs. IREF's capacitance is
taken at 100 GHz because from about 0.1 to 10 GHz the beta-helper loop makes the node
look inductive (its capacitance reads -2.4 fF at 1 GHz at tt). The fillers have area,
supply pins and the VB rail's capacitance, which is the sum of the extracted
capacitors on VB (every other net of a filler is a supply).

## Levels

A level of the rule table (`levels` in `rules/gripe.yaml`) is the pair that every
driver of that level meets at tt and ss: a 0 is at most `low`, a 1 at least `high`.
Inputs are driven with exactly that pair, in the characterisation, sign-off's logic
and arcs, the VCE fixtures and the benches.

| level | low | high | driven by |
|---|---|---|---|
| `cml` | VCC - 0.33 V | VCC - 0.04 V | a CHEF output |
| `ef` | VCC - 1.13 V | VCC - 0.93 V | an EF buffer output |

The pairs were chosen from the settled outputs of the extracted cells, each driven
with the other level's pair. The characterisation writes every settled output with its
margin to `build/char/CORNER/levels.csv`; the figures below are from its run on the tree
of commit a1de293. A CHEF output settles at VCC - 0.020 V (1) and
VCC - 0.365 V (0) at tt, and at VCC - 0.025 V and VCC - 0.399 V at ss. An EF output
driven with the `cml` pair settles at VCC - 0.919 V and VCC - 1.206 V at tt, and at
VCC - 0.856 V and VCC - 1.143 V at ss. The EF level is the narrower one, because the
follower's VBE is 0.06 V smaller at ss than at tt. Its margins are 11 mV (a 1 at tt)
and 13 mV (a 0 at ss). `tests/test_liberty_sim.py` holds the table against both
outputs of both buffers at both corners, and holds sign-off's `levels` and the
benches' `.param` lines equal to the table.

## How a table point is measured

Each run drives the input pair through one edge: `A` and `A_N` are straight ramps
between the level's pair that cross at their common 50 % point, the 20 to 80 % time
of the ramp is the table's input slew, and both outputs carry the table's load. The
delay runs from the inputs' 50 % point to 50 % of the output's own settled swing,
and the slew between 20 and 80 % of that swing. The settled values are the output
before the edge (the operating point) and 2 ns after it. A rising `A` gives `Y`'s
rise and `Y_N`'s fall, so the two arcs into one output share their tables.

The grid is the table's `runs.delay_grid`: input slews of 5, 15 and 40 ps by loads
of 2, 10 and 30 fF (an EF input is about 2.3 fF, a CHEF input about 22 fF). Times are
written in ns to five decimals. The bias cell makes VB in every run, fed 0.5 mA from a
supply of its own (sign-off's `fixture`), so the cell's standing power is its own.

To agree with sign-off's re-simulation to well under the specification's 0.5 ps arc
tolerance, the runs use the settings of sign-off's own arcs decks: wire resistances
under 0.05 ohm are raised to 0.05 ohm, and the solver options are
`method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, with a time step of 10 ps plus a
hundredth of the ramp and a ceiling of ten steps.

Input capacitance is the charge that the input source moves over a run, less its
standing base current (stepped at the switching point), over the input swing, as
the mean of every run. On the CHEF this comes out about 10 % above sign-off's own
measure (22.2 fF against 20.2 to 20.5 fF at tt), inside sign-off's factor of 1.35.
`cell_leakage_power` is the standing power of the cell (supply and inputs, the mean
over both input states): a CML cell draws it whether it switches or not. No
internal power is written.

Each corner is one job list of 15 ngspice runs (three slews by two edges for each
buffer, each run stepping through the three loads; one VB run for each buffer; one
bias run), one thread a run, as many at a time as the process may use cores. A run
that fails, an output that does not cross its thresholds, or a settled output
outside its level stops the characterisation with a one-line message, and no file
is written.

## Verilog

`gripe/views/verilog.py` writes `cells/CELL.v` from `lib/gripe_tt.lib`: the signal
ports in the rule table's order, an `assign` for each Liberty function, and a
`specify` path for every arc whose rise and fall delays are the middle point of its
tables (15 ps slew, 10 fF load).

## What checks the tables

Sign-off's `arcs` re-simulates one grid point of every table and any sharp bend, the
pin capacitances and the leakage, and `logic` runs every legal input state against
the levels. Our own tests cover what it does not re-simulate:

- `tests/test_liberty_sim.py::test_chef_largest_point_against_the_table` re-simulates
  the largest slew and load of every CHEF arc at tt with a deck of its own (default
  tolerances, a 0.5 ps step ceiling, ngspice's `meas`) and holds the committed table
  to it within 5 % or 0.5 ps.
- VB's and IREF's capacitance by a second simulation (the pin driven by a voltage
  source), the bias cell's standing power against a closed form (RPD's current
  from VCC and the reference at VB + VBE), and a filler's VB capacitance against
  the sum of its extracted capacitors.
- `tests/test_characterise.py`, `tests/test_liberty.py` and `tests/test_verilog.py`
  cover the measurements, the Liberty writer and reader and the Verilog writer on
  synthetic waveforms and small files.

## The figure table

`python -m gripe report` (run by `make` after the sign-off) writes
`reports/figures.md` from the sign-off's `report.json` and `spec/values.csv`, the
specification and our Liberty files. It opens with the commit, the date of the run and
its verdict. Each cell of the specification has its area, its standing power at tt and
at ss (cell_leakage_power, in mW), every specification row with its `about`, the worst
value at tt and at ss, the limit, the least margin and the status, and the Liberty
delay of each arc. The routed slice's chain rows have a section of their own. Four of
the kit's cells (sg13g2_buf_1, sg13g2_buf_4, sg13g2_dlhq_1, sg13g2_dfrbp_1) follow,
read from the kit's Liberty at its nearest corners (typical 1.20 V 25 C for tt, slow
1.08 V 125 C for ss): area, delay, leakage, internal energy and power at 1 GHz.

Every delay and energy in the table, ours and the kit's, is read at 20 ps input slew
and 10 fF load, a point inside our grid and the kit's, and each table is interpolated
there as OpenSTA does. A table that does not hold the point stops the command. The
kit's power is its internal energy (rise_power plus fall_power, one output cycle) times
a toggle rate of 1 GHz in output cycles, plus its leakage. The buffers are paired with
sg13g2_buf_1 and sg13g2_buf_4, the latch with sg13g2_dlhq_1 and the divide-by-two with
sg13g2_dfrbp_1, and for each pair the table gives the toggle rate at which the kit cell
would draw our cell's standing power.

The misses close the report, and `python -m gripe report --misses` prints only them, as
CI does. A missed row gives every value of its worst corner in the bench's order, and the
reason of its open item in signoff/pending as the run's report.json carries it. A cell that is not built yet, such as gripe_div2_1, has its rows listed as not
measured and its missing Liberty entry among the misses, and CI prints these without
failing. A missing or garbled input ends the command with exit code 2.
