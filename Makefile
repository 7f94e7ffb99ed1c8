# freshtrim build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl layout layout-plot test tests system signoff check clean plots crossings

all: rtl layout

rtl: rtl-cosim

include rtl/Makefile.inc

# drawn ftr_amp, simulated from its extraction
layout: build/gds/ftr_amp.gds

build/gds/ftr_amp.gds: layout/ftr_amp.py
	$(KLAYOUT_PYTHON) layout/ftr_amp.py $@

# layout picture for the docs
layout-plot: doc/ftr_amp_layout.png

doc/ftr_amp_layout.png: build/gds/ftr_amp.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

# measurement code and logic tests
test tests: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-reset-test

# the whole circuit at the typical corner
system: rtl layout
	$(SIGNOFF) sim signoff/freshtrim.toml system --corner tt

# every configuration, every check
signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done

check: test signoff

clean:
	rm -rf build

# datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ff_low_hot ss_cold_rclow ff_hot_rchigh ff_cold_high ss_hot_high
CROSSING_BENCHES := ac stb trim sw decision system thd
crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -L 1 sh -c \
	  '$(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --out build/signoff/cross_$$0_$$1 > build/crossings/$$0_$$1.txt 2>&1; grep "^row" build/crossings/$$0_$$1.txt'
