# arubang build and test targets

PYTHON_BASE ?= $(shell command -v /usr/bin/python3 || command -v python3)
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK ?= ihp-sg13g2

RTL := $(wildcard rtl/*.sv)

.PHONY: all setup rtl synth test test-python test-rtl settle cycles whole signoff clean

all: rtl synth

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
	yosys -q -l $@ -p "read_slang $(RTL); synth -top arubang_ctrl; stat" > /dev/null

synth: build/rtl/synth.log

# Tests
test: setup rtl synth test-python test-rtl

test-python: setup
	$(PY) -m pytest -q tests

test-rtl: rtl
	$(MAKE) -C tests/rtl

# Closed-loop runs at the typical corner
settle: setup rtl
	signoff sim signoff/arubang.toml settle --corner typ

cycles: setup rtl
	signoff sim signoff/arubang.toml cycles --corner typ

whole: setup rtl
	mkdir -p build/runs
	signoff sim runs/whole.toml whole --corner typ 2>&1 | tee build/runs/whole-typ.log

signoff: setup rtl
	signoff run signoff/arubang.toml

clean:
	rm -rf build
