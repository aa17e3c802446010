PYTHON ?= python3
CONFIG := signoff/adc.toml
BUILD := build

.PHONY: setup all logic capdac layout test adc signoff clean

all: logic capdac layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

logic: $(BUILD)/logic/sar_logic.vvp

$(BUILD)/logic/sar_logic.vvp: rtl/sar_channel.sv rtl/sar_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s sar_logic -o $@ $^

# the committed capdac netlist must be the generator's output
capdac:
	mkdir -p $(BUILD)
	$(PYTHON) tools/gen_capdac.py $(BUILD)/capdac.sp
	cmp $(BUILD)/capdac.sp circuit/capdac.sp

# the drawn sampling core and the views that LVS and extraction read
layout:
	sh layout/build.sh

test: all
	$(PYTHON) -m pytest -q tests

adc:
	signoff sim $(CONFIG) adc --corner typ

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
