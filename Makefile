# arubang build and test targets

PYTHON_BASE ?= $(shell command -v /usr/bin/python3 || command -v python3)
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK ?= ihp-sg13g2

RTL := $(wildcard rtl/*.sv)
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
DRAWN := dco_core dco_coarse dco_fine
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all setup rtl synth synth-timing gds extracted layout-plot test test-python test-rtl logic settle cycles whole plant signoff clean

all: rtl synth gds extracted

# Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/.done

# Logic build checks
build/rtl/ctrl_cosim.vvp: $(RTL) benches/cosim/ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/cosim/ctrl_cosim.sv $(RTL)

rtl: build/rtl/ctrl_cosim.vvp

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_liberty -lib $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang $(RTL); synth -top arubang_ctrl; stat" > /dev/null

synth: build/rtl/synth.log

# Quick timing of the synthesised logic, ideal clocks and no wires
synth-timing:
	flow/synth_timing.sh $(or $(OUT),build/synth_timing)

# Drawn DCO cells
build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

gds: $(GDS)

# Extracted DCO cells with their MOS fingers merged
# Magic lists every finger as a device, and the 1,279 fine DAC source fingers made each
# closed-loop bench about three times slower, so the benches simulate this netlist.
build/extracted/%.spice: build/gds/%.gds layout/%.py spice/%.sp
	signoff extract signoff/dco.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@

extracted: $(MERGED)

.SECONDARY: $(DRAWN:%=build/extracted/%.spice)

layout-plot: $(GDS)
	$(KLAYOUT_PYTHON) doc/plots/plot_layout.py build/gds doc/plots/dco_layout.png

# Tests
test: setup rtl synth test-python test-rtl

test-python: setup
	$(PY) -m pytest -q tests

test-rtl: logic

# Logic bench around the behavioural plant
# A failed check is judged by the logic_bench row of signoff run, where a listed miss stays
# on the pending list, so only a bench that cannot run stops make here.
logic: rtl
	python3 benches/logic/run_logic.py

# Closed-loop runs at one corner
# signoff sim prints its rows only at the end, so the bench's own log is followed while it runs.
CORNER ?= typ

define follow_bench
	@mkdir -p build/sim
	@out=build/sim/$(2)-$(CORNER); log=$$out/spec/$(2)/$(CORNER)/command.log; \
	echo "$(2): signoff sim at corner $(CORNER), log in $$log"; \
	signoff sim $(1) $(2) --corner $(CORNER) --out $$out > $$out.txt 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $$log 2> /dev/null; \
	wait $$pid; status=$$?; \
	cat $$out.txt; exit $$status
endef

settle: setup rtl extracted
	$(call follow_bench,signoff/arubang.toml,settle)

cycles: setup rtl extracted
	$(call follow_bench,signoff/arubang.toml,cycles)

whole: setup rtl extracted
	$(call follow_bench,runs/whole.toml,whole)

# Logic-bench plant from the typical corner's model bench, and the power deck's codes from it
plant: setup rtl extracted
	rm -rf build/plant
	signoff sim signoff/arubang.toml model --corner typ --out build/plant \
	  || echo "plant: signoff sim reported a missed row or a failure, so the plant is written only if the run left its params.json"
	@found=$$(find build/plant -name params.json); \
	count=$$(printf '%s\n' "$$found" | grep -c . || true); \
	if [ "$$count" -ne 1 ]; then echo "plant: $$count params.json files under build/plant"; exit 1; fi; \
	$(PY) -m model.plant "$$found" benches/logic/plant_typ.txt
	$(PY) benches/gen/power_deck.py > benches/power.sp
	@echo "plant: wrote benches/power.sp from the new plant file"

signoff: setup rtl extracted
	signoff run signoff/arubang.toml
	signoff run signoff/dco.toml

# Block benches at the crossings of the specification's ranges
.PHONY: crossings
crossings: setup extracted
	failed=0; \
	for corner in slow_cold fast_hot_low passive_wcs passive_bcs; do \
	  for bench in bias detector divider buffer dco; do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim runs/crossings.toml $$bench --corner $$corner --out build/corners/$$bench-$$corner || failed=1; \
	  done; \
	done; \
	for corner in typ fast slow_cold fast_hot_low; do \
	  echo "crossings: band ends and device voltages at $$corner"; \
	  signoff sim runs/crossings.toml crossing --corner $$corner --out build/corners/crossing-$$corner || failed=1; \
	done; \
	exit $$failed

# Model bench at the two crossings of the specification's ranges, recorded in runs/crossings_model.md
# The record is written also when a run fails, and then make fails.
.PHONY: crossing-model
crossing-model: setup extracted
	@mkdir -p build/corners
	failed=0; \
	for corner in slow_cold fast_hot_low; do \
	  echo "crossing-model: model bench at $$corner"; \
	  rm -rf build/corners/model-$$corner; \
	  signoff sim runs/crossings.toml model --corner $$corner --out build/corners/model-$$corner \
	    > build/corners/model-$$corner.txt 2>&1 || failed=1; \
	  tail -n 3 build/corners/model-$$corner.txt; \
	done; \
	$(PY) -m benches.blocks.record runs/crossings_model.md build/corners/model-slow_cold \
	  build/corners/model-fast_hot_low || failed=1; \
	exit $$failed

clean:
	rm -rf build
