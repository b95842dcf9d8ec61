PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
space := $(subst ,, )

.PHONY: all test tables march model signoff crossings flow clean
all: sequencer kit layout

# SEQUENCER
.PHONY: sequencer
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/sequencer.tcl tools/netlist_sequencer.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c rtl/sequencer.tcl
	python3 tools/netlist_sequencer.py build/sequencer/sequencer.json -o $@

# KIT CELLS FOR BENCHES
.PHONY: kit
kit: build/kit/bench_cells.spice

build/kit/bench_cells.spice: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $@ buf_2 inv_1

# LAYOUT
.PHONY: layout layout-plot
layout: build/layout/colperiph.gds

build/layout/colperiph.gds: layout/colperiph.py
	$(PYTHON) layout/colperiph.py $@

layout-plot: build/layout/colperiph.gds
	$(PYTHON) layout/plot.py $< doc/colperiph_layout.png

# GENERATED NETLISTS AND STIMULI
# Committed beside their generators; tests/test_generated.py checks them.
.PHONY: generated
generated:
	$(PYTHON) cells/array.py
	$(PYTHON) cells/nakvel_sram16x16.py
	$(PYTHON) tools/march.py stimulus

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid.py

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# OPENROAD FLOW
# The stock flow on the sequencer, in build/flow, with the flow bench's figures
flow:
	sh flow/run.sh

# BENCHES
march: all
	$(SIGNOFF) sim signoff/sram.toml march --corner $(CORNER)

model: all
	$(SIGNOFF) sim signoff/sram.toml model --corner $(CORNER)

signoff: all
	$(SIGNOFF) run signoff/sram.toml

# DATASHEET
# Plots and the figure table from the last sign-off run of the macro
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/plots.py build/signoff/sram

# CROSSINGS
# Each block's shortest bench once, outside CI, at the crossings of process,
# supply and temperature that the specification's ranges allow, and with the
# estimated wire loads at the opposite extreme of the process (snm carries
# none, so it sits out those). A missed row does not stop the sweep; each
# crossing's log ends with its exit status, and doc/corners.md records the
# figures.
CROSSINGS = ss_cold:vdd=1.6 ff_hot:vdd=1.2 fs_hot:temp=0 ss_cold:temp=70
PASSIVE_CROSSINGS = ss_cold:cwire=0.85 ff_hot:cwire=1.15
CROSSING_BENCHES = snm column sa_op input_timing first_read
PASSIVE_BENCHES = column sa_op input_timing first_read
CROSSING_JOBS = 4
crossings: all
	mkdir -p build/crossings
	for crossing in $(CROSSINGS:%=%:$(subst $(space),+,$(CROSSING_BENCHES))) $(PASSIVE_CROSSINGS:%=%:$(subst $(space),+,$(PASSIVE_BENCHES))); do \
	  corner=$$(echo $$crossing | cut -d: -f1); at=$$(echo $$crossing | cut -d: -f2); \
	  benches=$$(echo $$crossing | cut -d: -f3 | tr '+' ' '); name=$$corner-$$(echo $$at | tr '=' '_'); \
	  $(SIGNOFF) sim -j $(CROSSING_JOBS) signoff/sram.toml $$benches --corner $$corner --at $$at --samples 0 \
	    --out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
	  echo "exit status $$?" >> build/crossings/$$name.log; \
	  $(SIGNOFF) sim -j $(CROSSING_JOBS) signoff/sram.toml offset --corner $$corner --at $$at --samples 10 \
	    --out build/crossings/$$name-offset > build/crossings/$$name-offset.log 2>&1; \
	  echo "exit status $$?" >> build/crossings/$$name-offset.log; \
	done

clean:
	rm -rf build
