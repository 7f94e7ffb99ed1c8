# ftr_sar rules, included from the top Makefile and run from the project root

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_OUT  := build/rtl

SAR_SOURCES        := rtl/ftr_sar.sv rtl/ftr_bank_sar.sv
COSIM_SOURCES      := $(SAR_SOURCES) rtl/ftr_sar_cosim.sv
BANK_COSIM_SOURCES := $(SAR_SOURCES) rtl/ftr_bank_sar_cosim.sv

.PHONY: rtl-cosim rtl-reset-test rtl-bench

# d_cosim objects that the decks load through ivlng
rtl-cosim: $(RTL_OUT)/ftr_sar_cosim.vvp $(RTL_OUT)/ftr_bank_sar_cosim.vvp

$(RTL_OUT)/ftr_sar_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s ftr_sar_cosim -o $@ $(COSIM_SOURCES)

$(RTL_OUT)/ftr_bank_sar_cosim.vvp: $(BANK_COSIM_SOURCES)
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s ftr_bank_sar_cosim -o $@ $(BANK_COSIM_SOURCES)

# reset test at one column and at four
$(RTL_OUT)/ftr_sar_reset_tb.vvp: $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s ftr_sar_reset_tb -o $@ $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv

$(RTL_OUT)/ftr_bank_sar_reset_tb.vvp: $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -P ftr_sar_reset_tb.COLUMNS=4 -s ftr_sar_reset_tb -o $@ $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv

# Fails on any unknown output or failed check, and on a missing result line
rtl-reset-test: $(RTL_OUT)/ftr_sar_reset_tb.vvp $(RTL_OUT)/ftr_bank_sar_reset_tb.vvp
	@for name in ftr_sar_reset_tb ftr_bank_sar_reset_tb; do \
	  $(VVP) -n $(RTL_OUT)/$$name.vvp | tee $(RTL_OUT)/$$name.log; \
	  grep -qx 'unknown_outputs = 0' $(RTL_OUT)/$$name.log || exit 1; \
	  grep -qx 'failures = 0' $(RTL_OUT)/$$name.log || exit 1; \
	done

# Reset test and the self-checking bench around the model, logs in build/rtl/logic
rtl-bench:
	$(or $(PYTHON),python3) benches/logic.py --out $(RTL_OUT)/logic
