BUILD := build

.PHONY: all rtl osdi layout tables test signoff robustness crossings release-sweep clean

all: rtl osdi

# RTL FOR D_COSIM
rtl: $(BUILD)/rtl/conversion.vvp

$(BUILD)/rtl/conversion.vvp: rtl/conversion_cosim.sv rtl/conversion.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# BENCH MODELS
osdi: $(BUILD)/osdi/edge_guard.osdi

$(BUILD)/osdi/edge_guard.osdi: benches/edge_guard.va
	mkdir -p $(@D)
	openvaf $< -o $@

# LAYOUT
# One script a block. Each draws the kit's PCells through KLayout, one at a time, and wires them with gdstk.
CORE := integrator switches source_sink
layout: $(CORE:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py layout/pcell.py
	mkdir -p $(@D)
	python3 layout/$*.py $@

# SIZING TABLES
tables:
	python3 sizing/gmid.py

# TEST ENVIRONMENT
# The tests run in a virtual environment of their own, so a fresh machine needs nothing but python3.
VENV := $(BUILD)/venv

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# CHECKS
test: rtl osdi $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests

signoff: rtl osdi
	signoff run signoff/jinloq.toml

# RECORDS OUTSIDE CI
robustness: rtl osdi
	python3 benches/robustness.py

crossings: rtl osdi
	python3 benches/crossings.py

release-sweep: rtl osdi
	python3 benches/release_sweep.py

clean:
	rm -rf $(BUILD)
