# GRIPE: `make` draws every cell, writes its views, checks the block's levels,
# routes the block, characterises the cells, runs the whole sign-off and
# writes the figure table; `make test` runs the tests.
PYTHON ?= python3
CELLS  := gripe_bias_1 gripe_efbuf_1 gripe_chef_1 gripe_dlatch_1 gripe_fill_1 gripe_fill_2 gripe_fill_4 \
          gripe_fill_8
# The cells with Liberty and Verilog views (the latch's come with its setup and hold)
LIBCELLS := $(filter-out gripe_dlatch_1,$(CELLS))
GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef) build/lef/gripe_site.lef
GEN    := $(wildcard gripe/*.py gripe/draw/*.py gripe/spice/netlist.py) rules/gripe.yaml
KITLIB := sg13g2_stdcell sg13g2_io
CORNERS := tt ss
LIBS   := $(CORNERS:%=build/lib/gripe_%.lib)
VERILOG := $(LIBCELLS:%=build/verilog/%.v)

.PHONY: all build views signoff test levels qa qa-commit qa-kit qa-kit-commit lef-commit kit clean \
        liberty lib report
all: signoff

include block/Makefile.inc

build: $(GDS)
views: $(LEF)

# A generator may read its cell's schematic (the CHEF routes its nets by name).
.SECONDEXPANSION:
build/gds/%.gds: $(GEN) $$(wildcard cells/$$*.spice) | kit
	$(PYTHON) -m gripe build $*

build/lef/%.lef: build/gds/%.gds gripe/views/lef.py
	$(PYTHON) -m gripe lef $*

build/lef/gripe_site.lef: rules/gripe.yaml gripe/views/lef.py
	$(PYTHON) -m gripe site-lef --out $@

# The netlists that sign-off simulates, for the characterisation; its logs go
# to a folder of their own, because sign-off empties its log folder first.
build/extracted/.stamp: $(GDS) $(CELLS:%=cells/%.spice)
	signoff extract signoff/gripe.toml --out build/extract $(CELLS)
	touch $@

# Liberty at each corner of the specification, from those netlists
build/lib/gripe_%.lib: build/extracted/.stamp $(LEF) rules/gripe.yaml signoff/gripe.toml \
                       gripe/spice/characterise.py gripe/views/liberty.py
	$(PYTHON) -m gripe.spice.characterise --corner $*

liberty: $(LIBS)

# Verilog models from the committed Liberty ([[rebuilt]] holds cells/*.v equal)
build/verilog/%.v: lib/gripe_tt.lib gripe/views/verilog.py rules/gripe.yaml
	$(PYTHON) -m gripe.views.verilog lib/gripe_tt.lib --out build/verilog $*

# Refresh the committed Liberty and Verilog from a fresh characterisation.
lib: $(LIBS)
	cp $(LIBS) lib/
	$(PYTHON) -m gripe.views.verilog lib/gripe_tt.lib --out cells $(LIBCELLS)

# The kit and the flow's platform files are read from these two folders.
kit:
	@[ -n "$$PDK_ROOT" ] || { echo "make: PDK_ROOT is not set (the folder that holds ihp-sg13g2)"; exit 1; }
	@[ -n "$$FLOW_HOME" ] || { echo "make: FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"; exit 1; }

# The block's netlist joins pins of one level only.
levels:
	$(PYTHON) -m gripe levels

# The QA decks on every drawn cell; a finding fails the build.
qa: build
	$(PYTHON) -m gripe qa $(GDS) --run-dir build/qa

# Refresh the committed findings from the last run ([[rebuilt]] holds them equal).
qa-commit: qa
	mkdir -p reports/qa
	cp $(CELLS:%=build/qa/%.findings.md) reports/qa/

# The decks on the kit's own libraries, in report mode: only a rule that
# cannot run fails.
qa-kit: | kit
	for lib in $(KITLIB); do $(PYTHON) -m gripe qa --library $$lib --run-dir build/qa-kit || exit 1; done

qa-kit-commit: qa-kit
	mkdir -p reports/kit
	cp $(KITLIB:%=build/qa-kit/%.md) reports/kit/

# The whole sign-off; only a last line of SIGNOFF PASS is signed off. The
# figure table is written from the run it leaves.
signoff: build views levels qa qa-kit block liberty $(VERILOG)
	signoff run signoff/gripe.toml
	$(PYTHON) -m gripe report

report:
	$(PYTHON) -m gripe report

test: | kit
	$(PYTHON) -m pytest -q tests

# Refresh the committed LEF from the built one ([[rebuilt]] holds them equal).
lef-commit: views
	cp $(LEF) lef/

clean:
	rm -rf build
