# freshtrim build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test tests system signoff check clean plots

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
