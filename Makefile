# GRIPE: `make` builds every cell, its views and runs the sign-off;
# `make test` runs the tests. Single cells: `make build/gds/CELL.gds`.
PYTHON ?= python3
CELLS  := gripe_bias_1 gripe_efbuf_1 gripe_chef_1 gripe_fill_1 gripe_fill_2 gripe_fill_4 gripe_fill_8
GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef) build/lef/gripe_site.lef
GEN    := $(wildcard gripe/*.py gripe/draw/*.py) rules/gripe.yaml

include block/Makefile.inc

.PHONY: all build views signoff test levels lef-commit clean
all: signoff

build: $(GDS)
views: $(LEF)

build/gds/%.gds: $(GEN)
	$(PYTHON) -m gripe build $*

build/lef/%.lef: build/gds/%.gds gripe/views/lef.py
	$(PYTHON) -m gripe lef $*

build/lef/gripe_site.lef: rules/gripe.yaml gripe/views/lef.py
	$(PYTHON) -m gripe site-lef --out $@

# The block's netlist joins pins of one level only.
levels:
	$(PYTHON) -m gripe levels

# The whole sign-off; only a last line of SIGNOFF PASS is signed off.
signoff: build views levels block
	signoff run signoff/gripe.toml

test:
	$(PYTHON) -m pytest -q tests

# Refresh the committed LEF from the built one ([[rebuilt]] holds them equal).
lef-commit: views
	cp $(LEF) lef/

clean:
	rm -rf build
