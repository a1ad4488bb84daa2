# dobtoa build and checks

PYTHON ?= python3
BUILD := build
CORNER ?= typical
CONFIG := signoff/channel.toml

.PHONY: all setup rtl layout channel test signoff bench plots layout-plots crossed headroom clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
CELLS := preamp disc_front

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
	for config in signoff/channel.toml signoff/preamp.toml signoff/disc_front.toml; do signoff run $$config || exit 1; done

# doc/channel_typical.png from the channel bench
plots: setup rtl layout
	$(PYTHON) doc/plot_channel.py

# doc/preamp_layout.png and doc/disc_front_layout.png
layout-plots: layout
	$(PYTHON_KLAYOUT) doc/plot_layout.py $(CELLS)

# crossed corners on the schematic, outside CI, into doc/crossed_corners.md
crossed: setup rtl
	$(PYTHON) -m dobtoa.crossed

# headroom of the tails and loads at one corner, on the schematic
headroom: setup rtl
	signoff sim benches/schematic.toml headroom --corner $(CORNER) --schematic

clean:
	rm -rf $(BUILD)
