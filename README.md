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
feedback) and the fillers `gripe_fill_1`, `_2`, `_4`, `_8`. They are placed
and routed in a small receiver slice (`block/`, `make block`) by OpenROAD.
The D-latch, the QA decks and Liberty are not built yet: `signoff/pending`
lists every open item.

## The two commands

    make          # draw every cell, write its views, run the whole sign-off
    make test     # the tests

`.ci/run` installs what they need (Python packages from PyPI, `make` and
`patch` from Debian) and runs both. The kit must be under `$PDK_ROOT`
(`ihp-sg13g2`).

## Sign-off

The project needs the `signoff` command (`signoff help`); `make` runs
`signoff run signoff/gripe.toml`. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, with its reason; CI prints that list.
The specification is `signoff/gripe.limits.toml`, a locked copy that the
project never edits.

## Layout

    rules/gripe.yaml      the rule table: layers, template, cells, limits
    gripe/table.py        its only reader
    gripe/draw/           primitives (npn13G2 instance, rppd, rsil, vias, rails),
                          the row template, the in-cell router, one module a cell
    gripe/spice/          the operating-point reader and the VCE check
    gripe/views/lef.py    LEF from the built GDS
    gripe/levels.py       the level check of a structural netlist (`python -m gripe levels`)
    cells/                hand-written schematics
    block/                the routed block: netlist, OpenROAD Tcl, KLayout merge
    benches/              ngspice decks of the specification's rows
    signoff/              gripe.toml (paths and benches), the locked limits, pending
    lef/                  committed LEF, made by `make lef-commit` from build/lef
    docs/                 the review table, the template, sizing notes
    tests/                pytest; tests/cases/ holds our own test inputs

One cell alone: `make build/gds/gripe_bias_1.gds`.
