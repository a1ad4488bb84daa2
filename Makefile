# dobtoa build and checks

PYTHON ?= python3
BUILD := build
CORNER ?= typical
CONFIG := signoff/channel.toml

.PHONY: all setup rtl layout channel test signoff results bench plots layout-plots crossed headroom model-record datasheet-data clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
CELLS := preamp disc_front disc_back trim_dac
CONFIGS := channel preamp disc_front disc_back trim_dac

all: rtl layout

# install the Python packages the benches and tests import
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# compile the wake-up sequencer for d_cosim
rtl: $(BUILD)/rtl/wake_cosim.vvp

$(BUILD)/rtl/wake_cosim.vvp: rtl/wake_cosim.sv rtl/wake_sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ -s wake_cosim rtl/wake_cosim.sv rtl/wake_sequencer.sv

# sequencer bench and reset test in Icarus, into build/logic
.PHONY: logic
logic:
	$(PYTHON) -m dobtoa.logic

# sequencer through the stock OpenROAD flow, into build/flow
FLOW_GDS := $(BUILD)/flow/results/sky130hd/wake_sequencer/base/6_final.gds

.PHONY: flow flow-plot
flow:
	$(PYTHON) -m dobtoa.flow

$(FLOW_GDS): flow/config.mk flow/constraint.sdc flow/post_cts.tcl rtl/wake_sequencer.sv
	$(PYTHON) -m dobtoa.flow

# doc/wake_sequencer_routed.png from the routed sequencer
flow-plot: $(FLOW_GDS)
	$(PYTHON_KLAYOUT) doc/plot_flow.py

# draw the core in Magic
layout: $(CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/shapes.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) $<

# main job: the whole channel at one corner
channel: setup rtl layout
	signoff sim $(CONFIG) channel --corner $(CORNER)

# any bench at one corner: make bench BENCH=frontend CORNER=slow_cold
bench: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup rtl
	$(PYTHON) -m pytest -v tests

signoff: setup rtl layout
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# results tables of the README and the datasheet from the last signoff run of each configuration
results:
	$(PYTHON) doc/results.py

# doc/channel_typical.png from the channel bench
plots: setup rtl layout
	$(PYTHON) doc/plot_channel.py

# doc/preamp_layout.png and doc/disc_front_layout.png
layout-plots: layout
	$(PYTHON_KLAYOUT) doc/plot_layout.py $(CELLS)

# walk, width and correction from the model at three corners, into doc/model_record.md
model-record: setup rtl layout
	$(PYTHON) -m dobtoa.model_record

# datasheet tables and plots outside CI, about 70 CPU minutes, runs cached in build/datasheet
datasheet-data: setup layout
	$(PYTHON) doc/datasheet_runs.py
	$(PYTHON) doc/plot_datasheet.py

# every bench, or those in BENCHES, at the six crossed corners through signoff, outside CI,
# into doc/crossed_corners.md
crossed: setup rtl layout
	$(PYTHON) -m dobtoa.crossed $(BENCHES)

# frontend bench with resistance extracted, outside CI, the table for doc/rc_frontend.md
.PHONY: rc-record
rc-record: setup rtl layout
	signoff sim benches/rc.toml frontend --corner typical,slow_cold,fast_hot -j 2 --out $(BUILD)/rc-frontend
	$(PYTHON) -m dobtoa.rc_record after=$(BUILD)/rc-frontend

# headroom of the tails and loads at one corner, on the schematic
headroom: setup rtl
	signoff sim benches/schematic.toml headroom --corner $(CORNER) --schematic

clean:
	rm -rf $(BUILD)
