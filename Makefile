# =============================================================================
# Makefile  netlists, main chain run and test suite
# =============================================================================

SHELL   := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp

CELLS   := pixel pixel_twin column_source column_sink_twin bias_tree ota \
           cap_array amp_switches level_shifter tx_driver
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc

SIM_NETS := $(patsubst %,build/xschem/sim/%.spice,$(CELLS))
LVS_NETS := $(patsubst %,build/xschem/lvs/%.spice,$(CELLS))

.PHONY: all netlist rtl chain test layout layout-plot datasheet crossings clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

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

# sequencer for the d_cosim runs
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# column_amp layout, its LVS netlist and its picture
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
AMP_LVS := $(patsubst %,build/xschem/lvs/%.spice,ota cap_array amp_switches)

layout: build/layout/column_amp.gds build/layout/column_amp.spice

build/layout/column_amp.gds: layout/column_amp.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../layout/column_amp.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/column_amp.spice: $(AMP_LVS) spice/column_amp.spice
	@mkdir -p build/layout
	cat $^ > $@

layout-plot: build/layout/column_amp.gds
	$(PYTHON_EXE) layout/plot.py $< doc/column_amp_layout.png

# datasheet curves from one typical run of each bench, outside CI
datasheet: netlist rtl layout
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	doc/plots.sh

# main job: the whole chain at typical
chain: netlist rtl layout
	signoff sim signoff/saslin.toml chain --corner tt

# test suite: everything from source, measurement tests, every configuration
test: netlist rtl layout
	tclsh tests/all.tcl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# crossed corners, outside CI: each block's shortest bench at every crossing,
# then the loop margins against the small step at the locked corners
crossings: netlist rtl layout
	python3 crossings/run.py --out build/crossings
	python3 crossings/run.py --out build/crossings/locked \
	  --corners tt,ss_cold,ss_hot,ff_hot --benches ota_loop,small_step
	{ cat build/crossings/results.md; echo; cat build/crossings/stability.md; echo; \
	  cat build/crossings/locked/stability.md; } > doc/crossings_figures.md

clean:
	rm -rf build
