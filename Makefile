BUILD := build

.PHONY: all rtl tables test signoff clean

all: rtl

# RTL FOR D_COSIM
rtl: $(BUILD)/rtl/conversion.vvp

$(BUILD)/rtl/conversion.vvp: rtl/conversion_cosim.sv rtl/conversion.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# SIZING TABLES
tables:
	python3 sizing/gmid.py

# CHECKS
test: rtl
	python3 -m pytest -q tests

signoff: rtl
	signoff run signoff/jinloq.toml

clean:
	rm -rf $(BUILD)
