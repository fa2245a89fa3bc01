# GRIPE

GRIPE is a library of bipolar current-mode (CML) row cells for the IHP SG13G2
kit, with the layout QA decks that prove them. Each cell is drawn by our own
klayout.db script from one rule table (`rules/gripe.yaml`), places the kit's
fixed `npn13G2` unmodified, has a hand-written schematic (`cells/`), a LEF
abstract (`lef/`), and ngspice benches (`benches/`) run on its extracted
netlist at the typical and slow corners.

Cells drawn so far: `gripe_bias_1` (the bias cell: 0.5 mA into `IREF` makes
the tail bias `VB`), `gripe_efbuf_1` (a differential emitter-follower
buffer), `gripe_chef_1` (a Cherry–Hooper limiting stage with emitter-follower
feedback), `gripe_dlatch_1` (a CML D-latch whose storage pair crosses over
its centre line) and the fillers `gripe_fill_1`, `_2`, `_4`, `_8`. They are
placed and routed in a small receiver slice (`block/`) by OpenROAD, which
ends in a divide-by-two of two latches. Seven QA decks (pair symmetry with
crossovers, the symmetry of each mirror span of a cell, resistor matching,
equal Nx, the kit's HBT intact, the bias rail, a substrate tie near every
HBT) and a spacing report of the latch's storage collectors run on every
drawn cell in every build, and in report mode on the kit's sg13g2_stdcell
and sg13g2_io. gdstk scripts recompute the symmetry and spacing figures.
Every cell but the latch has Liberty at tt and ss (`lib/`), characterised
with ngspice on the netlists that sign-off extracts, and a Verilog model
(`cells/CELL.v`); the latch's come with its setup and hold.
`reports/figures.md` gives each cell's figures at both corners against the
specification, beside four of the kit's CMOS cells.
`signoff/pending` lists every open item.

## The two commands

    make          # draw every cell, write its views, check the block's levels,
                  # run the QA decks, route the block and run the whole sign-off
    make test     # the tests

`.ci/run` installs what they need (Python packages from PyPI, `make` and
`patch` from Debian) and runs both. What they need on the machine:

| what | used by |
|---|---|
| `PDK_ROOT`, the folder that holds `ihp-sg13g2` | every command; a missing one is a one-line error |
| `FLOW_HOME`, OpenROAD-flow-scripts' `flow` folder | `block/merge.py`, which reads the kit platform's layer map |
| Python 3.11 or newer, with klayout, PyYAML and pytest | the generators, views and tests (`tomllib`) |
| gdstk | the recomputation in `crosscheck/` and its tests |
| `signoff`, `ngspice`, `magic`, `netgen`, `klayout`, `openroad` | sign-off, benches, the routed block |

On two cores, from a clean clone with an empty HOME (`taskset -c 0,1 bash
.ci/run`, commit 849f4c8), `make test` took 10 min 26 s and the whole CI run
20 min 2 s. Most
of the tests' time goes to the damaged copies of `tests/cases/qa`, each
built and judged in a copy of the project, and to the latch's toggle and
VCE tests, which run ngspice. The characterisation alone (`make liberty`:
extraction and both corners), run in a clean clone of f25606c on the same
two cores, took 33 s.

## Sign-off

The project needs the `signoff` command (`signoff help`); `make` runs
`signoff run signoff/gripe.toml` and then writes `reports/figures.md` from
that run, whose misses CI prints. The sign-off's last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason; CI prints that list.
The specification is `signoff/gripe.limits.toml`, a locked copy that the
project never edits.

Results land in `build/signoff/gripe/`: `report.json` (verdict, figures,
every check's items), `spec/table.md` and `spec/values.csv` (every row of
the specification with its worst value and corner), and each tool's log.

While the first release is incomplete, the verdict is `SIGNOFF OPEN`. These
open groups come from parts not built yet and from rows that built cells miss
in their real use:

| group | open because |
|---|---|
| spec | `dlatch_vce_min`: with its clock at exactly the `ef` pair, the latch's storage device carries the clock pair's 48 uA leak at 0.28 V of VCE at ss (The headroom check, The latch's states) |
| spec | `efbuf_bw`: the EF buffer reaches 45.4 GHz into a CHEF input and 19.2 GHz into the divider's clock pairs at ss, under 80 GHz (Sizing of the bias cell and the EF buffer, EF buffer gain and bandwidth) |
| logic, arcs, liberty | the D-latch `gripe_dlatch_1` has no Liberty entry and no Verilog model yet |
| drc, abutment, lvs, pex, lef, original, routed, logic, arcs, liberty, spec | the divide-by-two `gripe_div2_1`, which the specification now lists, is not drawn yet |

Any other failure is a real one.

## Layout

    rules/gripe.yaml      the rule table: layers, template, cells, levels, limits
    gripe/table.py        its only reader
    gripe/draw/           primitives (npn13G2 instance, rppd, rsil, vias, rails),
                          the row template and tail unit, the in-cell router, one
                          module a cell
    gripe/spice/          the SPICE and operating-point readers, the VCE check,
                          the latch's toggle bench (`toggle.py`), the
                          characterisation (`characterise.py`)
    gripe/views/          LEF from the built GDS, the Liberty writer and reader,
                          Verilog models from Liberty
    gripe/report.py       the figure table (`python -m gripe report`)
    gripe/levels.py       the level check of a structural netlist (`python -m gripe levels`)
    gripe/qa/             the QA decks (`python -m gripe qa`), one module a rule
    reports/qa/           committed findings of our cells, made by `make qa-commit`
    reports/kit/          committed findings on the kit's libraries, made by `make qa-kit-commit`
    crosscheck/           the gdstk recomputation of the symmetry and spacing figures
    cells/                hand-written schematics, Verilog models written from lib/
    block/                the routed block: netlist, OpenROAD Tcl, KLayout merge
    benches/              ngspice decks of the specification's rows
    signoff/              gripe.toml (paths and benches), the locked limits, pending
    lef/                  committed LEF, made by `make lef-commit` from build/lef
    lib/                  committed Liberty at tt and ss, made by `make lib`
    reports/figures.md    the per-cell figure table, written by `make` after the sign-off
    doc/                  the design review table, the template, sizing notes, the
                          CHEF and the D-latch, Liberty
    tests/                pytest; tests/cases/ holds our own test inputs

One cell alone: `make build/gds/gripe_bias_1.gds`. The block alone: `make block`.
The Liberty alone: `make liberty` (`build/lib/`, from `signoff extract`'s
netlists); `make lib` refreshes the committed `lib/` and `cells/*.v` from it.
The figure table of the last sign-off: `make report`.
The decks alone: `make qa` (findings, Markdown and KLayout marker databases in
`build/qa/`); on the kit's libraries: `make qa-kit` (`build/qa-kit/`).
