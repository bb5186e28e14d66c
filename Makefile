PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl tables layout layout-png test signoff check converter plots clean

all: build

build: rtl tables layout

rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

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
layout-png: build/layout/hf_slice4.png

build/layout/hf_slice4.png: build/layout/hf_slice4.gds scripts/layout_png.py
	$(KLAYOUT_PYTHON) scripts/layout_png.py $< $@

test:
	$(PYTHON) -m pytest -q tests

check: build test signoff

# every configuration, whole; the last line of each run is its verdict
signoff: build
	set -e; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config; done

# the whole converter at typical: ramp codes, then SNDR and power
converter: build
	signoff sim -j 2 signoff/hagstone_flash.toml converter_ramp converter_sndr --corner tt

# datasheet plots from the last signoff run (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py build/signoff/hagstone_flash/spec

clean:
	rm -rf build
