# ------------------------------------------------------------
# Makefile : build, simulate and sign off dhow-ramp
# ------------------------------------------------------------
IVERILOG  ?= iverilog
SIGNOFF   ?= signoff
HOST_PY   ?= python3
VENV      := build/venv
PYTHON    := $(VENV)/bin/python3
RTL_DIR   := rtl
BUILD_RTL := build/rtl
SEQ_SRC   := $(RTL_DIR)/dhow_seq.sv $(RTL_DIR)/dhow_seq_cosim.sv
SEQ_VVP   := $(BUILD_RTL)/dhow_seq_cosim.vvp
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_OUT   := build/sim
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := build/layout/ctia_core.gds

# The bench posts are called as python3 by signoff, so the environment's python3 comes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv rtl layout test unit signoff sim clean
all: test

# Python environment of the measurements and plots
venv: $(VENV)/.done

$(VENV)/.done:
	$(HOST_PY) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib
	touch $@

# Sequencer for d_cosim (benches/seq_drive.inc), and the replaying benches' recordings of it
REPLAY      := $(BUILD_RTL)/replay
RECORD_SRC  := $(RTL_DIR)/dhow_seq.sv $(RTL_DIR)/dhow_seq_record.sv
RECORD_STOP := 0:77700 1:115500 2:192900 3:348100
REPLAYS     := $(foreach tint,0 1 2 3,$(REPLAY)/single_t$(tint).inc) $(REPLAY)/wake_50.inc \
               $(REPLAY)/wake_100.inc $(REPLAY)/dual_drop.inc $(REPLAY)/dual_t0.inc
rtl: $(SEQ_VVP) $(REPLAYS)

# Top module dhow_seq_cosim, as d_cosim maps its ports in order
$(SEQ_VVP): $(SEQ_SRC)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -s dhow_seq_cosim -o $@ $(SEQ_SRC)

# The sequencer's outputs recorded for the benches that replay them (benches/rig.inc): en at
# 2 us (2001 ns) as every replaying deck has it; four conversions of each tint in single mode,
# the wake sweep's counts, and the two dual stimuli. A recording is a build product of
# rtl/dhow_seq_record.sv, made again whenever the sequencer changes.
.SECONDARY: $(REPLAY)/record_wake_50.vvp $(REPLAY)/record_wake_100.vvp
$(REPLAY)/record.vvp: $(RECORD_SRC)
	mkdir -p $(REPLAY)
	$(IVERILOG) -g2012 -s dhow_seq_record -o $@ $(RECORD_SRC)

$(REPLAY)/record_wake_%.vvp: $(RECORD_SRC)
	mkdir -p $(REPLAY)
	$(IVERILOG) -g2012 -s dhow_seq_record -P dhow_seq_record.WAKE=$* -o $@ $(RECORD_SRC)

# single mode at each tint: the channel, dark, detector and wake benches
$(REPLAY)/single_t%.inc: $(REPLAY)/record.vvp
	vvp -n $< +out=$@ +en_ns=2001 +dual=0 +tint=$* \
	    +stop_ns=$(patsubst $*:%,%,$(filter $*:%,$(RECORD_STOP))) > $@.log

# the wake sweep's candidate counts, tint 0
$(REPLAY)/wake_%.inc: $(REPLAY)/record_wake_%.vvp
	vvp -n $< +out=$@ +en_ns=2001 +dual=0 +tint=0 +stop_ns=77700 > $@.log

# benches/dual.sp: dual from the start, dropped 9 clocks after the first end sample
$(REPLAY)/dual_drop.inc: $(REPLAY)/record.vvp
	vvp -n $< +out=$@ +en_ns=2001 +dual=1 +dual_off_ns=21200 +stop_ns=60000 > $@.log

# benches/crosstalk.sp: dual throughout, three conversions
$(REPLAY)/dual_t0.inc: $(REPLAY)/record.vvp
	vvp -n $< +out=$@ +en_ns=2001 +dual=1 +stop_ns=82000 > $@.log

# Layout of the CTIA core (klayout.db with the kit's PCells)
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/ctia_core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/ctia_core.py $@

# Sequencer testbench in Icarus around the real-number model
.PHONY: seq-sim
seq-sim:
	bash rtl/seq_sim.sh

# Sequencer through the stock OpenROAD flow, its figures and the routed picture
FLOW_GDS := build/flow/results/ihp-sg13g2/dhow_seq/base/6_final.gds
.PHONY: flow
flow:
	bash flow/seq_flow.sh
	$(PYTHON_EXE) flow/plot_routed.py $(FLOW_GDS) doc/seq_routed.png

# Unit tests, then every sign-off configuration in full
test: unit signoff

unit: venv
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: venv rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# Channel at the typical corner, all four settings, and the ramp plot (under build/ only)
sim: venv rtl layout
	$(SIGNOFF) sim signoff/dhow_ramp.toml channel --corner tt --samples 0 --out $(SIM_OUT)
	$(PYTHON) meas/plot_ramp.py $(SIM_OUT)/spec/channel $(SIM_OUT)/ramp.png --run "make sim"

# Datasheet: the timing plot and the tables from one sign-off run, and the records
DATASHEET_RUN ?= $(error set DATASHEET_RUN, the sign-off run's name, such as "CI run of commit abc1234")
RECORDS_RUN   ?= $(DATASHEET_RUN)
TIMING_WAVE   := build/signoff/dhow_ramp/spec/channel/tt_csel_0/channel.txt
DUAL_WAVE     := build/signoff/dhow_ramp/spec/model/tt_csel_0/dual.txt
.PHONY: datasheet
datasheet: venv
	$(PYTHON) doc/plot_timing.py --run "$(DATASHEET_RUN)" $(TIMING_WAVE) doc/timing.png
	$(PYTHON) doc/plot_dual.py --run "$(DATASHEET_RUN)" $(DUAL_WAVE) doc/dual.png
	$(PYTHON) meas/plot_ramp.py build/signoff/dhow_ramp/spec/channel doc/ramp.png --run "$(DATASHEET_RUN)"
	$(PYTHON) doc/make_datasheet.py build/signoff/dhow_ramp/spec --core build/signoff/ctia_core \
	  --records build/records/spec --run "$(DATASHEET_RUN)" --records-run "$(RECORDS_RUN)" --readme README.md

# Corner crossings and the mismatch run: long sweeps outside CI, their configurations in sweeps/
SWEEP_JOBS ?= 3
.PHONY: crossings mismatch records
crossings: venv rtl
	$(SIGNOFF) run sweeps/crossings.toml --only spec -j $(SWEEP_JOBS) --out build/crossings

mismatch: venv rtl layout
	$(SIGNOFF) run sweeps/mismatch.toml --only spec -j $(SWEEP_JOBS) --out build/mismatch

# Wake bench at each candidate wake count (5, 8 and 10 us), each with its own build of the sequencer
.PHONY: wake-sweep
wake-sweep: venv rtl layout
	$(SIGNOFF) run sweeps/wake.toml --only spec -j $(SWEEP_JOBS) --out build/wake_sweep

# Long records of the real-number model and the dark output; their plots go in doc/
# The detector record's rows miss at 50 pF by design, so its run's status is ignored;
# meas/detector.py then fails on any run that is missing or unreadable.
DETECTOR_RUN ?= make records run of commit $(shell git rev-parse --short HEAD)
records: venv rtl layout
	$(SIGNOFF) run sweeps/records.toml --only spec -j $(SWEEP_JOBS) --out build/records
	$(PYTHON) meas/plot_records.py build/records/spec/records tt doc
	-$(SIGNOFF) run sweeps/detector.toml --only spec -j $(SWEEP_JOBS) --out build/detector
	$(PYTHON) meas/detector.py build/detector/spec doc/detector.png build/detector/detector.md --run "$(DETECTOR_RUN)"

clean:
	rm -rf build
