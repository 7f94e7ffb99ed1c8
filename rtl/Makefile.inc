# ftr_sar rules, included from the top Makefile and run from the project root

IVERILOG ?= iverilog
VVP      ?= vvp
RTL_OUT  := build/rtl

SAR_SOURCES   := rtl/ftr_sar.sv
COSIM_SOURCES := $(SAR_SOURCES) rtl/ftr_sar_cosim.sv

.PHONY: rtl-cosim rtl-reset-test rtl-bench

# d_cosim object that the decks load through ivlng
rtl-cosim: $(RTL_OUT)/ftr_sar_cosim.vvp

$(RTL_OUT)/ftr_sar_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s ftr_sar_cosim -o $@ $(COSIM_SOURCES)

$(RTL_OUT)/ftr_sar_reset_tb.vvp: $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv
	@mkdir -p $(RTL_OUT)
	$(IVERILOG) -g2012 -Wall -s ftr_sar_reset_tb -o $@ $(SAR_SOURCES) tb/ftr_sar_reset_tb.sv

# Fails on any unknown output or failed check, and on a missing result line
rtl-reset-test: $(RTL_OUT)/ftr_sar_reset_tb.vvp
	$(VVP) -n $< | tee $(RTL_OUT)/ftr_sar_reset_tb.log
	@grep -qx 'unknown_outputs = 0' $(RTL_OUT)/ftr_sar_reset_tb.log
	@grep -qx 'failures = 0' $(RTL_OUT)/ftr_sar_reset_tb.log

# Reset test and the self-checking bench around the model, logs in build/rtl/logic
rtl-bench:
	$(or $(PYTHON),python3) benches/logic.py --out $(RTL_OUT)/logic
