# ------------------------------------------------------------
# Makefile : builds the dhow-ramp sequencer for cosimulation
# ------------------------------------------------------------
IVERILOG  ?= iverilog
RTL_DIR   := rtl
BUILD_RTL := build/rtl
SEQ_SRC   := $(RTL_DIR)/dhow_seq.sv $(RTL_DIR)/dhow_seq_cosim.sv
SEQ_VVP   := $(BUILD_RTL)/dhow_seq_cosim.vvp

.PHONY: rtl
rtl: $(SEQ_VVP)

# Top module dhow_seq_cosim, as d_cosim maps its ports in order
$(SEQ_VVP): $(SEQ_SRC)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -s dhow_seq_cosim -o $@ $(SEQ_SRC)
