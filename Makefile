PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl model tables layout layout-png test pending signoff check converter crossings plots flow clean

all: build

build: rtl model tables layout

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# the converter model and its bench, in Icarus
model: build/model/model_bench.vvp

build/model/model_bench.vvp: model/hf_adc_model.sv model/model_bench.sv rtl/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

tables: build/tables/.done

build/tables/.done: scripts/sizing_tables.py
	$(PYTHON) scripts/sizing_tables.py build/tables
	touch $@

# the drawn slice; gdstk from PyPI
layout: build/layout/hf_slice4.gds

build/layout/hf_slice4.gds: layout/hf_slice4.py circuits/hf_ladder.spice
	$(PYTHON) layout/hf_slice4.py $@

# its picture, through KLayout's own Python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: doc/slice_layout.png

doc/slice_layout.png: build/layout/hf_slice4.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@ 1600

test:
	$(PYTHON) -m pytest -q tests

check: build test pending signoff

# the figures not yet met, printed before the verdicts so that each run's verdict stays its last line
pending:
	@echo "==== signoff/pending"; cat signoff/pending


# every configuration, whole, one after another with every core, so that each simulation has a
# core of its own and its run time is its CPU time; the slice's configuration ends within minutes.
# The last line of each run is its verdict.
signoff: build
	mkdir -p build
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j $(JOBS) $$config > build/signoff-$$name.log 2>&1 || status=1; \
	    echo "==== signoff run $$config"; cat build/signoff-$$name.log; \
	done; \
	exit $$status

# the whole converter at typical: ramp codes, then SNDR and power
converter: build
	signoff sim -j 2 signoff/hagstone_flash.toml converter_ramp converter_sndr --corner tt

# each block's shortest bench at the corners that the ranges allow beyond the sign-off's
# three; its figures are copied into doc/crossings.rst
CROSSING_BENCHES := bias_startup clock_timing cm_servo_loop switch_ron track_hold_settling comparator_decision converter_startup
CROSSING_CORNERS := ss_hot,ff_hot_low_supply,ff_cold,ss_low_passives,ff_high_passives

crossings: build
	signoff sim -j $(JOBS) --out build/crossings signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS)

# the encoder through the stock OpenROAD flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/encoder.sh

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py build/signoff/hagstone_flash/spec

clean:
	rm -rf build
