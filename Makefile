# freshtrim build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# cores of each sign-off configuration when they run side by side; ftr_amp
# ends within a minute or two, so freshtrim takes every core
CORES_freshtrim ?= $(shell nproc)
CORES_ftr_amp ?= 2
CORES_DEFAULT ?= 2

.PHONY: all rtl test tests system bank signoff check clean plots datasheet crossings trim-sweep layout layout-plot

# everything that a bench reads
BUILT := rtl layout
all: $(BUILT)

include rtl/Makefile.inc

# drawn ftr_amp, simulated from its extraction
layout: build/gds/ftr_amp.gds

build/gds/ftr_amp.gds: layout/ftr_amp.py layout/centroids.py
	$(KLAYOUT_PYTHON) layout/ftr_amp.py $@
	$(KLAYOUT_PYTHON) layout/centroids.py $@

# layout picture for the docs
layout-plot: doc/ftr_amp_layout.png

doc/ftr_amp_layout.png: build/gds/ftr_amp.gds layout/plot.py
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=$< -rd png=$@

rtl: rtl-cosim $(RTL_OUT)/ftr_sar_reset_tb.vvp $(RTL_OUT)/ftr_bank_sar_reset_tb.vvp

# measurement code and logic tests
test tests: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory rtl-reset-test rtl-bench

# the whole circuit at the typical corner
system: all
	$(SIGNOFF) sim signoff/freshtrim.toml system --corner tt

# the bank of four columns at the typical corner, nominal circuit
bank: all
	$(SIGNOFF) sim signoff/freshtrim.toml bank --corner tt --samples 0

# logic through the stock OpenROAD flow, then its bench on the routed netlist
FLOW_OUT ?= build/flow
.PHONY: flow
flow:
	$(PYTHON) flow/run.py --out $(FLOW_OUT)

# Run every configuration at once, each with its own cores, out folder and
# log, then print each log. A failing run must not hide the others.
signoff: all
	@mkdir -p build/signoff
	@rm -f $(foreach config,$(CONFIGS),build/signoff/$(notdir $(config:.toml=)).status)
	@$(foreach config,$(CONFIGS),$(call start_signoff,$(config),$(notdir $(config:.toml=)))) wait
	@status=0; for name in $(notdir $(CONFIGS:.toml=)); do \
	  echo "== signoff run signoff/$$name.toml"; \
	  cat build/signoff/$$name.log; \
	  code=$$(cat build/signoff/$$name.status 2>/dev/null || echo 1); \
	  echo "== signoff/$$name.toml exit $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	done; exit $$status

# one configuration in the background: $(1) the file, $(2) its name
define start_signoff
echo "== signoff run $(1) on $(or $(CORES_$(2)),$(CORES_DEFAULT)) cores, log in build/signoff/$(2).log"; \
( $(SIGNOFF) run -j $(or $(CORES_$(2)),$(CORES_DEFAULT)) --out build/signoff/$(2) $(1) \
  > build/signoff/$(2).log 2>&1; echo $$? > build/signoff/$(2).status ) &
endef

check: test signoff

clean:
	rm -rf build

# datasheet plots from the last sign-off run and the datasheet runs (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# Transistor runs of the datasheet, outside CI: THD against frequency and
# amplitude and the full-scale step at tt and ss_hot, the phase margins over
# the load, ibias and the vcm source, a vcm step in both gains at ff_hot and
# ss_hot, g4 lowered at a zero crossing there and at tt, then the release of reset during
# and at the end of a 10 us supply ramp at ss_cold and ff_hot
DATASHEET_BENCHES := thd_freq thd_amp step
DATASHEET_CORNERS := tt ss_hot
DATASHEET_JOBS ?= 2
RELEASE_TIMES := release_at=3u,6u,8u,10u
datasheet: all
	@mkdir -p build/datasheet
	@for corner in $(DATASHEET_CORNERS); do for bench in $(DATASHEET_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(DATASHEET_JOBS) -L 1 sh -c \
	  '$(SIGNOFF) sim benches/datasheet.toml $$0 --corner $$1 -j 1 --out build/signoff/datasheet_$$0_$$1 > build/datasheet/$$0_$$1.txt 2>&1; grep "^$$0 " build/datasheet/$$0_$$1.txt'
	@for corner in ff_hot ss_hot; do for point in cload=0.5p,1p,4p bias_current=8u,12u rvcm=5k; do \
	  $(SIGNOFF) sim benches/datasheet.toml stb_range --corner $$corner --at $$point -j 1 \
	    --out build/signoff/datasheet_stb_range_$$corner > build/datasheet/stb_range_$$corner.txt 2>&1 || exit 1; \
	  grep "^stb_range " build/datasheet/stb_range_$$corner.txt; done; done
	@(echo "g4_glitch tt"; for corner in ff_hot ss_hot; do for bench in vcm_step vcm_step_g4 g4_glitch; do \
	  echo "$$bench $$corner"; done; done) | xargs -P $(DATASHEET_JOBS) -L 1 sh -c \
	  '$(SIGNOFF) sim benches/datasheet.toml $$0 --corner $$1 -j 1 --out build/signoff/datasheet_$$0_$$1 > build/datasheet/$$0_$$1.txt 2>&1; grep "^$$0 " build/datasheet/$$0_$$1.txt'
	@for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim benches/datasheet.toml release --corner $$corner --at $(RELEASE_TIMES) -j $(DATASHEET_JOBS) \
	    --out build/signoff/datasheet_release_$$corner > build/datasheet/release_$$corner.txt 2>&1 || exit 1; \
	  grep "^release " build/datasheet/release_$$corner.txt; done

# Shortest bench of each block at the crossings of the ranges, outside CI.
# Narrow it with make crossings CROSSINGS=fs_cold CROSSING_BENCHES=trim.
CROSSINGS := ff_low_hot ss_cold_rclow ff_hot_rchigh ff_cold_high ss_hot_high \
  ss_hot_rclow tt_high_cold fs_cold fs_hot
CROSSING_BENCHES := ac stb trim sw decision system thd thd_cm
CROSSING_JOBS ?= 2
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
	  '$(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 -j 1 --out build/signoff/cross_$$0_$$1 > build/crossings/$$0_$$1.txt 2>&1; grep "^row" build/crossings/$$0_$$1.txt'

# every trim code at one corner, outside CI (make trim-sweep TRIM_CORNER=ss_hot)
TRIM_CORNER ?= tt
trim-sweep:
	$(SIGNOFF) sim benches/trim_sweep.toml trim_sweep --corner $(TRIM_CORNER) --samples 0 -j 1 \
	  --out build/signoff/trim_sweep_$(TRIM_CORNER)
