PYTHON ?= python3
BENCHES := function linearity trim sfdr settle rout headroom
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all build test check signoff typical mismatch clean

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

# fixed-seed mismatch samples, four runs at a time, written to doc/mismatch.rst
MISMATCH := build/mismatch
SAMPLES_TT ?= 200
SAMPLES_EXTREME ?= 50
SAMPLES_SFDR ?= 5

mismatch: build
	signoff sim signoff/dac.toml linearity --corner tt --samples $(SAMPLES_TT) -j 4 --out $(MISMATCH)/linearity_tt
	signoff sim signoff/dac.toml linearity --corner ss_cold --samples $(SAMPLES_EXTREME) -j 4 --out $(MISMATCH)/linearity_ss_cold
	signoff sim signoff/dac.toml linearity --corner ff_hot --samples $(SAMPLES_EXTREME) -j 4 --out $(MISMATCH)/linearity_ff_hot
	signoff sim signoff/dac.toml sfdr --corner tt --samples $(SAMPLES_SFDR) -j 4 --out $(MISMATCH)/sfdr_tt
	$(PYTHON) tools/mismatch.py --output doc/mismatch.rst \
	  --source "make mismatch, commit $$(git rev-parse --short HEAD)" \
	  --linearity tt=$(MISMATCH)/linearity_tt --linearity ss_cold=$(MISMATCH)/linearity_ss_cold \
	  --linearity ff_hot=$(MISMATCH)/linearity_ff_hot --sfdr tt=$(MISMATCH)/sfdr_tt

clean:
	rm -rf build
