# =============================================================================
# Makefile  netlists, main chain run and test suite
# =============================================================================

SHELL   := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp

CELLS   := pixel pixel_twin column_source column_sink_twin bias_tree ota \
           cap_array amp_switches level_shifter tx_driver pixel_tile
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc

SIM_NETS := $(patsubst %,build/xschem/sim/%.spice,$(CELLS))
LVS_NETS := $(patsubst %,build/xschem/lvs/%.spice,$(CELLS))

.PHONY: all netlist rtl chain test layout layout-plot datasheet crossings flow \
        model-params sweep clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the commit a generated record names, for a recipe's shell to read before
# its run and before any redirect empties the record
record_commit = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ' with local changes')

all: chain

# netlists
netlist: $(SIM_NETS) $(LVS_NETS)

build/xschem/sim/%.spice: xschem/%.sch xschem/%.sym | build/xschem/sim
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem/sim -N $*.spice $< >/dev/null
	@grep -q '^.subckt $* ' $@

build/xschem/lvs/%.spice: xschem/%.sch xschem/%.sym | build/xschem/lvs
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' -o build/xschem/lvs -N $*.spice $< >/dev/null
	@grep -q '^.subckt $* ' $@

build/xschem/sim build/xschem/lvs:
	mkdir -p $@

# the tile's netlists carry the pixel and the column source
build/xschem/sim/pixel_tile.spice build/xschem/lvs/pixel_tile.spice: \
    xschem/pixel.sch xschem/pixel.sym xschem/column_source.sch xschem/column_source.sym

# sequencer for the d_cosim runs
rtl: build/rtl/sequencer.vvp build/rtl/row_timing.spice

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/row_timing.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I rtl -o $@ $<

# the row timing as .param lines, for the decks
build/rtl/row_timing.spice: rtl/row_timing.svh benches/row_timing.tcl
	tclsh benches/row_timing.tcl $< $@

# drawn cells, the amplifier's LVS netlist and the pictures
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
AMP_LVS := $(patsubst %,build/xschem/lvs/%.spice,ota cap_array amp_switches)

layout: build/layout/column_amp.gds build/layout/column_amp.spice build/layout/column_amp_pex.spice \
        build/layout/column_source.gds build/layout/pixel.gds build/layout/pixel_tile.gds

# each drawn cell prints its size, which the log must hold
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	@grep '^$* ' build/layout/$*.log

# the tile reads the drawn pixel and column source
build/layout/pixel_tile.gds: build/layout/pixel.gds build/layout/column_source.gds

build/layout/column_amp.spice: $(AMP_LVS) spice/column_amp.spice
	@mkdir -p build/layout
	cat $^ > $@

# the amplifier as simulated: Magic's flat extraction with its fingers merged
build/layout/column_amp_pex.spice: build/layout/column_amp.gds layout/column_amp_pex.tcl layout/fingers.tcl
	cd build/layout && $(MAGIC) ../../layout/column_amp_pex.tcl </dev/null >column_amp_pex.log 2>&1
	@test -s build/layout/column_amp_fingers.spice || { tail -20 build/layout/column_amp_pex.log; exit 1; }
	tclsh layout/fingers.tcl build/layout/column_amp_fingers.spice $@

layout-plot: build/layout/column_amp.gds build/layout/column_source.gds build/layout/pixel.gds \
             build/layout/pixel_tile.gds
	$(PYTHON_EXE) layout/plot.py build/layout/column_amp.gds doc/column_amp_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/column_source.gds doc/column_source_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/pixel.gds doc/pixel_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/pixel_tile.gds doc/pixel_tile_layout.png

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh
	tclsh flow/report.tcl build/flow

# datasheet curves from one typical run of each bench, outside CI
datasheet: netlist rtl layout
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	doc/plots.sh

# main job: the whole chain at typical
chain: netlist rtl layout
	signoff sim signoff/saslin.toml chain --corner tt

# test suite: everything from source, measurement tests, every configuration
# The configurations run side by side, because the small ones would
# otherwise wait for the column's; the column takes every core and each of
# the others two, and their logs are printed in order once all have ended.
CORES := $(shell nproc)

test: netlist rtl layout
	tclsh tests/all.tcl
	@rm -rf build/test; mkdir -p build/test; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cores=2; \
	  [ $$name = saslin ] && cores=$(CORES); \
	  { signoff run -j $$cores $$config > build/test/$$name.log 2>&1; \
	    echo $$? > build/test/$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# crossed corners, outside CI: each block's shortest bench at every crossing,
# judged by signoff; its own table is the record, failures too. The commit
# is read before the run, the one it starts from, and before the redirect
# empties the table, which git would otherwise count as a local change.
crossings: netlist rtl layout
	@mkdir -p build; set -o pipefail; status=0; \
	commit="$(record_commit)"; \
	signoff run crossings/crossings.toml --out build/crossings 2>&1 | tee build/crossings.log || status=$$?; \
	{ echo "# generated by 'make crossings' on $$(date -u +%F), commit $$commit, from signoff's table"; \
	  echo; tail -n 1 build/crossings.log; echo; cat build/crossings/spec/table.md; } > doc/crossings_table.md; \
	exit $$status

# typical parameters of the real-number model, for the sequencer's bench
# The commit is read before the redirect empties typical.params, which git
# would otherwise count as a local change.
model-params: netlist rtl layout
	rm -rf build/model-params
	signoff sim signoff/saslin.toml model --corner tt --out build/model-params
	commit="$(record_commit)"; \
	{ echo "# generated by 'make model-params' from the model bench at tt, commit $$commit"; \
	  cat build/model-params/spec/model/tt/saslin_column.params; } > model/typical.params

# full linearity through the model at every corner, transistors at tt;
# outside CI
sweep: netlist rtl layout
	tclsh model/sweep.tcl build/sweep doc/model_sweep.md
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	gnuplot -e "curves='build/sweep/curves_tt.txt'; picture='doc/model_residual.png'" doc/sweep.gp

clean:
	rm -rf build
