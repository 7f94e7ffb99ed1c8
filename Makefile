# freshtrim build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test tests system signoff check clean plots crossings trim-sweep

all: rtl

rtl: rtl-cosim

include rtl/Makefile.inc

# measurement code and logic tests
test tests: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-reset-test

# the whole circuit at the typical corner
system: rtl
	$(SIGNOFF) sim signoff/freshtrim.toml system --corner tt

# every configuration, every check
signoff: rtl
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
crossings: rtl
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P 4 -L 1 sh -c \
	  '$(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --out build/signoff/cross_$$0_$$1 > build/crossings/$$0_$$1.txt 2>&1; grep "^row" build/crossings/$$0_$$1.txt'

# every trim code at one corner, outside CI (make trim-sweep TRIM_CORNER=ss_hot)
TRIM_CORNER ?= tt
trim-sweep:
	$(SIGNOFF) sim benches/trim_sweep.toml trim_sweep --corner $(TRIM_CORNER) --samples 0 -j 1 \
	  --out build/signoff/trim_sweep_$(TRIM_CORNER)
