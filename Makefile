PYTHON ?= python3
CONFIG := signoff/adc.toml
BUILD := build

.PHONY: setup all logic capdac layout pex rc picture test adc settling crossed signoff clean

all: logic capdac layout pex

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

# the drawn sampling core and the views that LVS and extraction read, rebuilt only when a
# source of the core changes, so that make all and make test draw and extract it once
CORE_SOURCES := layout/sampling_core.tcl layout/build.sh layout/finish_gds.py \
	$(addprefix circuit/,clock_buffer.sp retimer.sp trim_bias.sp delay_trim.sp boot_switch.sp sampling_core.sp)
GDS := $(BUILD)/layout/sampling_core.gds
PEX := $(BUILD)/layout/sampling_core_pex.sp

layout: $(GDS)

$(GDS): $(CORE_SOURCES)
	sh layout/build.sh

# the netlists that the adc configuration simulates: Magic's extraction through signoff, with each
# device's fingers merged into one instance (tools/merge_parallel.py says why that is exact
# for the nominal models and the more pessimistic for mismatch), and the same with the
# isolbox lines added back (the wells view)
pex: $(PEX)

$(PEX): $(GDS) tools/merge_parallel.py signoff/core.toml
	signoff extract signoff/core.toml sampling_core
	$(PYTHON) tools/merge_parallel.py build/extracted/sampling_core.spice $(PEX) \
	    --wells circuit/sampling_core.sp $(BUILD)/layout/sampling_core_wells.sp

# Outside CI: the edges bench at typ and fast on the core extracted with resistance, as drawn and
# flipped about the axis, beside the capacitance-only extraction, and each switch's input
# resistance from its pin. The range row may miss on the resistive netlists, which CI does not
# judge; a run that gives no figure fails.
RC := $(BUILD)/rc

rc: layout
	mkdir -p $(RC)
	$(PYTHON) tools/rc_compare.py mirror $(BUILD)/layout/sampling_core.gds $(RC)/sampling_core_mirrored.gds
	sed 's/^parasitics = "c"$$/parasitics = "rc"/' signoff/core.toml > $(RC)/core.toml
	sed 's|^layout = .*|layout = "$(RC)/sampling_core_mirrored.gds"|' $(RC)/core.toml > $(RC)/core_mirrored.toml
	grep -q '^parasitics = "rc"$$' $(RC)/core.toml
	grep -q 'sampling_core_mirrored.gds' $(RC)/core_mirrored.toml
	signoff sim signoff/core.toml edges --corner typ,fast -j 2 --out $(RC)/c > $(RC)/c.log
	signoff sim $(RC)/core.toml edges --corner typ,fast -j 2 --out $(RC)/rc > $(RC)/rc.log \
	  || grep -q '^row edge_range, missed' $(RC)/rc.log
	signoff sim $(RC)/core_mirrored.toml edges --corner typ,fast -j 2 --out $(RC)/mirrored > $(RC)/mirrored.log \
	  || grep -q '^row edge_range, missed' $(RC)/mirrored.log
	$(PYTHON) tools/rc_compare.py report $(RC)/c.log $(RC)/rc.log $(RC)/mirrored.log \
	  $(RC)/rc/netlists/sampling_core.spice

# the layout note's picture, with the blocks named where they are drawn (um)
picture: layout
	$(PYTHON) tools/plot_layout.py $(BUILD)/layout/sampling_core.gds doc/sampling_core_layout.png \
	  --block "channel A@-200,-90" --block "channel B@160,-90" --block "retimer@-60,28" \
	  --block "delay trim@-140,28" --block "switches p@-235,28" --block "switches n@-312,28" \
	  --block "trim bank@-175,142" --block "decoupling@-75,104" --block "boot capacitors@-285,100" \
	  --block "clock buffer@-75,-150" --block "trim bias@45,-100"

test: all
	$(PYTHON) -m pytest -q tests

adc:
	signoff sim $(CONFIG) adc --corner typ

settling:
	signoff sim $(CONFIG) settling --corner slow_cold

signoff:
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# Crossed corners, outside CI: each block's shortest bench once at each crossing, without samples
CROSSED_CORNERS := slow_cold ss_cold_high ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSED_BENCHES := comparator settling soa skew

crossed: all
	mkdir -p $(BUILD)/crossed
	failed=""; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    signoff sim corners/adc.toml $$bench --corner $$corner --samples 0 \
	      --out $(BUILD)/crossed/$$bench.$$corner > $(BUILD)/crossed/$$bench.$$corner.log 2>&1 \
	      || failed="$$failed $$bench.$$corner"; \
	    grep '^row' $(BUILD)/crossed/$$bench.$$corner.log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossed runs that failed:$$failed"; exit 1; fi

clean:
	rm -rf $(BUILD)
