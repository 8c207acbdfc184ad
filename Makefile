PYTHON ?= python3
JOBS ?= 4
BENCHES := function linearity trim sfdr settle rout headroom powerup timing latch_hold line_setup model
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
PIP_PACKAGES := pytest numpy matplotlib
SUDO := $(shell [ "$$(id -u)" -eq 0 ] || echo sudo)

.PHONY: all install build layout picture test check signoff typical crossings mismatch datasheet datasheet-tables model-sweep model-mismatch model-fault clean FORCE

all: install typical

# the apt and pip packages that are missing; ngspice, Magic, the flow and signoff come with the machine
install:
	@command -v git >/dev/null || { $(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq git; }
	@$(PYTHON) -m pip --version >/dev/null 2>&1 || { $(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq python3-pip; }
	@missing="$$(for package in $(PIP_PACKAGES); do $(PYTHON) -c "import $$package" 2>/dev/null || echo $$package; done)"; \
	if [ -n "$$missing" ]; then echo "installing $$missing"; $(PYTHON) -m pip install -q $$missing; fi

build: build/rtl/dac_decoder.vvp

build/rtl/dac_decoder.vvp: rtl/dac_decoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

layout: build/layout/cs_array.gds

# the hand-written netlist must match the plan's slot map before the array is drawn from it
build/layout/cs_array.gds: layout/cs_array.tcl tools/array_plan.py tools/drawn_array.py spice/cs_array.sp
	mkdir -p $(dir $@)
	$(PYTHON) tools/array_plan.py --check --slots build/layout/cs_array.slots
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/cs_array.tcl > magic.log 2>&1 < /dev/null
	$(PYTHON) tools/drawn_array.py build/layout/cs_array.ext $@ --check || { rm -f $@; false; }

# klayout's python module lives in $(PYTHON_EXE), not in the system python
picture: build/layout/cs_array.gds
	$(PYTHON_EXE) tools/layout_picture.py $< doc/cs_array.png

# generated sources must match their generators
test:
	$(PYTHON) tools/array_plan.py --check
	$(PYTHON) tools/crossings.py --check
	$(PYTHON) tools/stimulus.py --check
	$(PYTHON) -m pytest -q tests

# every configuration, whole: signoff/dac.toml on DAC_CORES cores, the others beside it on SIDE_CORES at a
# lower priority, so they take the cores it leaves idle, one after another; each configuration's output
# is kept in build/ci and printed whole when it ends, so every verdict reads on its own
LONG_CONFIG := signoff/dac.toml
SIDE_CONFIGS := $(filter-out $(LIMITS) $(LONG_CONFIG),$(CONFIGS))
DAC_CORES ?= 8
SIDE_CORES ?= 2
# about a quarter of a core that a dac run also wants, so a timing run of 152 s stays within 10 of its 30 minutes
SIDE_NICE ?= 5

signoff: build layout
	@mkdir -p build/ci
	@signoff run $(LONG_CONFIG) -j $(DAC_CORES) > build/ci/dac.log 2>&1 & long=$$!; \
	failed=0; \
	for config in $(SIDE_CONFIGS); do \
	  log=build/ci/$$(basename $$config .toml).log; \
	  nice -n $(SIDE_NICE) signoff run $$config -j $(SIDE_CORES) > $$log 2>&1 || failed=1; \
	  cat $$log; \
	done; \
	wait $$long || failed=1; \
	cat build/ci/dac.log; \
	exit $$failed

check: test signoff

# the whole dac at the typical corner, nominal, JOBS benches at a time, then one table of their rows
TYPICAL := build/typical

typical: build layout
	@$(MAKE) --no-print-directory -j $(JOBS) $(BENCHES:%=$(TYPICAL)/%.done)
	@awk 'FNR <= 2 && NR > 2 {next} {print}' $(BENCHES:%=$(TYPICAL)/%/spec/table.md)

FORCE:

$(TYPICAL)/%.done: FORCE
	@mkdir -p $(TYPICAL)
	@echo "typical: $*"
	@signoff sim signoff/dac.toml $* --corner tt --samples 0 -j 1 --out $(TYPICAL)/$* > $(TYPICAL)/$*.log 2>&1 || { cat $(TYPICAL)/$*.log; false; }
	@touch $@

# every bench of a block at the crossings of the operating ranges, outside CI
crossings: build layout
	signoff sim crossings/static.toml headroom rout powerup
	signoff sim crossings/dynamic.toml timing settle

# fixed-seed mismatch samples, written to doc/mismatch.rst with the cell currents' spread
MISMATCH := build/mismatch
SAMPLES_TT ?= 200
SAMPLES_EXTREME ?= 50
SAMPLES_SFDR ?= 5
MISMATCH_JOBS ?= 4

mismatch: build layout
	signoff sim signoff/dac.toml linearity --corner tt --samples $(SAMPLES_TT) -j $(MISMATCH_JOBS) --out $(MISMATCH)/linearity_tt
	signoff sim signoff/dac.toml linearity --corner ss_cold --samples $(SAMPLES_EXTREME) -j $(MISMATCH_JOBS) --out $(MISMATCH)/linearity_ss_cold
	signoff sim signoff/dac.toml linearity --corner ff_hot --samples $(SAMPLES_EXTREME) -j $(MISMATCH_JOBS) --out $(MISMATCH)/linearity_ff_hot
	signoff sim signoff/dac.toml sfdr --corner tt --samples $(SAMPLES_SFDR) -j $(MISMATCH_JOBS) --out $(MISMATCH)/sfdr_tt
	$(PYTHON) tools/mismatch.py --output doc/mismatch.rst \
	  --source "make mismatch at commit $$(git rev-parse --short HEAD), blocks from their schematics and cs_array extracted" \
	  --linearity tt=$(MISMATCH)/linearity_tt --linearity ss_cold=$(MISMATCH)/linearity_ss_cold \
	  --linearity ff_hot=$(MISMATCH)/linearity_ff_hot --sfdr tt=$(MISMATCH)/sfdr_tt

# the datasheet's curves at tt; tones, linearity samples and step come from the sign-off run in SIGNOFF_RUN
# (a run folder of signoff/dac.toml, such as CI's) where it holds them, and are simulated here otherwise
SHEET := build/datasheet
SIGNOFF_RUN ?=
SHEET_SOURCES := $(wildcard spice/*.sp) spice/cells.toml build/layout/cs_array.gds
unless_held = $(if $(and $(SIGNOFF_RUN),$(wildcard $(SIGNOFF_RUN)/$(1))),,$(2))
SHEET_RUNS := $(SHEET)/trim_sweep/done $(SHEET)/noise_tt/spec/noise/tt/noise.dat \
  $(call unless_held,spec/sfdr/tt/sfdr.dat,$(SHEET)/sfdr_tt/spec/sfdr/tt/sfdr.dat) \
  $(call unless_held,spec/model/tt/sfdr49.dat,$(SHEET)/sfdr49_tt/spec/sfdr49/tt/sfdr49.dat) \
  $(call unless_held,spec/linearity/tt_sample_1/linearity.dat,$(SHEET)/linearity_tt/spec/linearity/tt_sample_1/linearity.dat) \
  $(call unless_held,spec/settle/tt/settle.dat,$(SHEET)/settle_tt/spec/settle/tt/settle.dat)

datasheet: $(SHEET_RUNS)
	$(if $(SIGNOFF_RUN),signoff_commit=$$(git -C $(SIGNOFF_RUN) rev-parse --short HEAD) &&) \
	$(PYTHON) tools/datasheet_plots.py --runs $(SHEET) --out doc --source "make datasheet at commit $$(git rev-parse --short HEAD)" \
	  $(if $(SIGNOFF_RUN),--signoff $(SIGNOFF_RUN) --signoff-source "signoff run of commit $$signoff_commit")

$(SHEET)/sfdr_tt/spec/sfdr/tt/sfdr.dat: bench/sfdr.sp bench/stimulus/tone11.sp $(SHEET_SOURCES) | build
	signoff sim signoff/dac.toml sfdr --corner tt -j 1 --out $(SHEET)/sfdr_tt

$(SHEET)/sfdr49_tt/spec/sfdr49/tt/sfdr49.dat: bench/sfdr49.sp bench/stimulus/tone49.sp $(SHEET_SOURCES) | build
	signoff sim bench/datasheet.toml sfdr49 --corner tt -j 1 --out $(SHEET)/sfdr49_tt

# two fixed-seed samples, with no nominal run
$(SHEET)/linearity_tt/spec/linearity/tt_sample_1/linearity.dat: bench/linearity.sp $(SHEET_SOURCES)
	signoff sim signoff/dac.toml linearity --corner tt --samples 2 -j 1 --out $(SHEET)/linearity_tt

$(SHEET)/settle_tt/spec/settle/tt/settle.dat: bench/settle.sp bench/stimulus/step.sp $(SHEET_SOURCES) | build
	signoff sim signoff/dac.toml settle --corner tt -j 1 --out $(SHEET)/settle_tt

# signoff sim leaves no file of its own that says a command bench ran, so the target is a stamp
$(SHEET)/trim_sweep/done: bench/trim_sweep.py bench/trim.py $(SHEET_SOURCES)
	signoff sim bench/datasheet.toml trim_sweep --corner tt --at iref=45e-6,50e-6,55e-6 -j 1 --out $(SHEET)/trim_sweep
	test $$(grep -l '^ifs_trim31_ma' $(SHEET)/trim_sweep/spec/trim_sweep/tt_iref_*/command.log | wc -l) -eq 3
	touch $@

$(SHEET)/noise_tt/spec/noise/tt/noise.dat: bench/noise.sp $(SHEET_SOURCES)
	signoff sim bench/datasheet.toml noise --corner tt -j 1 --out $(SHEET)/noise_tt

# the datasheet's tables from a whole sign-off run of every configuration, such as CI's on a clean clone
RUNS ?= build/signoff

datasheet-tables:
	commit=$$(git -C $(RUNS) rev-parse --short HEAD) && \
	$(PYTHON) tools/datasheet_tables.py --runs $(RUNS) --root $(RUNS)/../.. --commit $$commit --out doc/datasheet_tables.rst

# model benches at tt: the short one's parameter file feeds the long model records, the whole one the fault record
MODEL_TT := build/model_tt
MODEL_BLOCKS_TT := build/model_blocks_tt
MODEL_SOURCES := bench/model.py $(wildcard tools/model_*.py) tools/sfdr.py tools/wrdata.py model/dac_model.sv \
  model/tone_tb.sv $(wildcard spice/*.sp) spice/cells.toml bench/supplies.sp bench/trim16.sp \
  bench/static_lines.sp signoff/dac.toml signoff/dac.limits.toml bench/static.toml bench/timing.toml bench/model.toml \
  build/layout/cs_array.gds
TONE_SOURCES := bench/sfdr.sp bench/sfdr49.sp bench/decoder_front.sp bench/decoder_timing.sp \
  bench/stimulus/tone11.sp bench/stimulus/tone49.sp build/rtl/dac_decoder.vvp
FAULT := tests/faults/dummy_load_on_one_gate.patch

$(MODEL_BLOCKS_TT)/parameters.txt: $(MODEL_SOURCES)
	rm -rf $(MODEL_BLOCKS_TT)
	signoff sim signoff/dac.toml model_blocks --corner tt --out $(MODEL_BLOCKS_TT)
	cp "$$(find $(MODEL_BLOCKS_TT) -name model_parameters.txt | head -n 1)" $@
	git rev-parse --short HEAD > $(MODEL_BLOCKS_TT)/commit

$(MODEL_TT)/parameters.txt: $(MODEL_SOURCES) $(TONE_SOURCES)
	rm -rf $(MODEL_TT)
	signoff sim signoff/dac.toml model --corner tt --out $(MODEL_TT)
	cp "$$(find $(MODEL_TT) -name model_parameters.txt | head -n 1)" $@
	git rev-parse --short HEAD > $(MODEL_TT)/commit

model-sweep: $(MODEL_BLOCKS_TT)/parameters.txt
	$(PYTHON) tools/model_sweep.py --parameters $< --csv doc/model_sweep.csv --doc doc/model.rst \
	  --work build/model_sweep --source "the model_blocks bench at tt, commit $$(cat $(MODEL_BLOCKS_TT)/commit)"

model-mismatch: $(MODEL_BLOCKS_TT)/parameters.txt
	$(PYTHON) tools/model_mismatch.py --parameters $< --mismatch doc/mismatch.rst --doc doc/model.rst \
	  --work build/model_mismatch --source "the model_blocks bench at tt, commit $$(cat $(MODEL_BLOCKS_TT)/commit)"

# the fault is applied to a copy of the committed tree, so the working tree is never patched
model-fault: $(MODEL_TT)/parameters.txt
	rm -rf build/model_fault
	mkdir -p build/model_fault/tree/build
	git archive HEAD | tar -x -C build/model_fault/tree
	git rev-parse --short HEAD > build/model_fault/commit
	cp -r build/layout build/rtl build/model_fault/tree/build/
	cd build/model_fault/tree && git init -q && git apply --verbose ../../../$(FAULT)
	cd build/model_fault/tree && signoff sim signoff/dac.toml model --corner tt --out ../run
	$(PYTHON) tools/model_compare.py $(MODEL_TT) build/model_fault/run --patch $(FAULT) --doc doc/model.rst \
	  --source "the unpatched one at commit $$(cat $(MODEL_TT)/commit) and the patched one at commit $$(cat build/model_fault/commit)"

clean:
	rm -rf build
