PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
TABLES := build/gmid/pfet_g5v0d10v5_tt.npz
JOBS ?= 3

.PHONY: all tables sizing layout model drive test pytest signoff crossings mismatch recorded model-check model-thd frame datasheet clean

all: tables sizing layout model drive

tables: $(TABLES)

$(TABLES): sizing/gmid.py
	$(PYTHON) sizing/gmid.py

sizing: tables
	$(PYTHON) -m sizing.input_stage
	$(PYTHON) -m sizing.output_stage
	$(PYTHON) -m sizing.servo
	$(PYTHON) -m sizing.bias
	$(PYTHON) -m sizing.clamp

# leaf blocks and the top cell, build/gds/{cell}.gds
layout:
	$(PYTHON) layout/build.py --out build/gds

# Verilog-A model; the model bench compiles its own copy in its run folder
model: build/model/bedeit.osdi

build/model/bedeit.osdi: model/bedeit.va
	mkdir -p build/model
	openvaf model/bedeit.va -o $@

# the driver at the typical corner, with the drawn leaves extracted
drive: layout
	signoff sim signoff/bedeit.toml drive --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	mkdir -p build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# LONG RUNS
# These stay out of CI. Each leaves report.json and spec/table.md in its folder.
crossings: layout
	signoff run crossings/crossings.toml -j $(JOBS) --out build/signoff/crossings
	signoff run crossings/crossings_schematic.toml -j $(JOBS) --out build/signoff/crossings_schematic

mismatch: layout
	signoff run crossings/mismatch.toml -j $(JOBS) --out build/signoff/mismatch

recorded: layout
	signoff run crossings/recorded.toml -j $(JOBS) --out build/signoff/recorded

# Records on the Verilog-A model, fitted at each corner by the model bench, in build/records.
model-check: layout
	$(PYTHON) -m bedeit.records check --corners tt ss_hot ss_cold ff_cold fs_hot

model-thd: layout
	$(PYTHON) -m bedeit.records thd --corners tt ss_cold fs_hot

# the sequencer's frame with the model, in ngspice with the RTL in Icarus through d_cosim
frame: layout
	$(PYTHON) -m bedeit.records frame --corners tt

# DATASHEET PLOTS
# doc/img/*.png, each from a run that doc/plots.py starts. THD=0 leaves out the THD plot,
# whose sweep (build/records/thd_sweep.csv) comes from the model's long records.
datasheet: layout
	$(PYTHON) doc/plots.py $(if $(filter 0,$(THD)),--without thd)

clean:
	rm -rf build
