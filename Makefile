PYTHON ?= python3
BENCHES := function linearity trim sfdr settle rout headroom timing
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all build test check signoff typical clean

all: typical

build: build/rtl/dac_decoder.vvp

build/rtl/dac_decoder.vvp: rtl/dac_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# generated sources must match their generators
test:
	$(PYTHON) tools/array_plan.py --check
	$(PYTHON) tools/stimulus.py --check
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: build
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run $$config; done

check: test signoff

# the whole dac at the typical corner, one bench after another
typical: build
	@set -e; for bench in $(BENCHES); do signoff sim signoff/dac.toml $$bench --corner tt; done
	@cat build/signoff/dac.sim.*/spec/table.md 2>/dev/null | sort -u

clean:
	rm -rf build
