# ------------------------------------------------------------
# Makefile : build, simulate and sign off dhow-ramp
# ------------------------------------------------------------
IVERILOG  ?= iverilog
PYTHON    ?= python3
SIGNOFF   ?= signoff
RTL_DIR   := rtl
BUILD_RTL := build/rtl
SEQ_SRC   := $(RTL_DIR)/dhow_seq.sv $(RTL_DIR)/dhow_seq_cosim.sv
SEQ_VVP   := $(BUILD_RTL)/dhow_seq_cosim.vvp
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT   := build/sim

.PHONY: all rtl test unit signoff sim clean
all: test

# Sequencer for d_cosim
rtl: $(SEQ_VVP)

# Top module dhow_seq_cosim, as d_cosim maps its ports in order
$(SEQ_VVP): $(SEQ_SRC)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -s dhow_seq_cosim -o $@ $(SEQ_SRC)

# Unit tests, then every sign-off configuration in full
test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Channel at the typical corner, all four settings, and the ramp plot
sim: rtl
	$(SIGNOFF) sim signoff/dhow_ramp.toml channel --corner tt --samples 0 --out $(SIM_OUT)
	$(PYTHON) meas/plot_ramp.py $(SIM_OUT)/spec/channel doc/ramp.png

clean:
	rm -rf build
