# dobtoa build and checks

PYTHON ?= python3
BUILD := build
CORNER ?= typical
CONFIG := signoff/channel.toml

.PHONY: all setup rtl channel test signoff bench plots clean

all: rtl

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

# main job: the whole channel at one corner
channel: setup rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

# any bench at one corner: make bench BENCH=frontend CORNER=slow_cold
bench: setup rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup rtl
	$(PYTHON) -m pytest -v tests

signoff: setup rtl
	signoff run $(CONFIG)

# doc/channel_typical.png from the channel bench
plots: setup rtl
	$(PYTHON) doc/plot_channel.py

clean:
	rm -rf $(BUILD)
