PYTHON ?= python3
CONFIG := signoff/adc.toml
BUILD := build

.PHONY: setup all logic capdac test adc settling signoff clean

all: logic capdac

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

test: all
	$(PYTHON) -m pytest -q tests

adc:
	signoff sim $(CONFIG) adc --corner typ

settling:
	signoff sim $(CONFIG) settling --corner slow_cold

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
