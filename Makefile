BUILD := build
PDK_ROOT ?= /opt/pdk

.PHONY: all rtl osdi layout extract pictures tables test signoff robustness crossings release-sweep clean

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
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: $(CORE:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py layout/pcell.py
	mkdir -p $(@D)
	python3 layout/$*.py $@

# EXTRACTION
# Magic's flat netlist of each drawn block, written by signoff, with its fingers merged for simulation.
extract: $(CORE:%=$(BUILD)/extracted/merged/%.spice)

$(BUILD)/extracted/merged/%.spice: $(BUILD)/gds/%.gds spice/%.spice signoff/%.toml layout/merge.py
	signoff extract signoff/$*.toml $*
	mkdir -p $(@D)
	python3 layout/merge.py $(BUILD)/extracted/$*.spice $@

# LAYOUT PICTURES
pictures: $(CORE:%=$(BUILD)/gds/%.gds)
	for cell in $(CORE); do \
		KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py \
			-rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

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

signoff: rtl osdi extract
	for config in $(CORE) jinloq; do signoff run signoff/$$config.toml || exit 1; done

# RECORDS OUTSIDE CI
robustness: rtl osdi extract
	python3 benches/robustness.py

crossings: rtl osdi extract
	python3 benches/crossings.py

release-sweep: rtl osdi extract
	python3 benches/release_sweep.py

clean:
	rm -rf $(BUILD)
