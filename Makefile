# ----------------------------------------------------------------------------
# Makefile  builds the co-simulated sequencer and runs the tests
# ----------------------------------------------------------------------------

BUILD   := build
COSIM   := $(BUILD)/cosim
LOGIC   := $(BUILD)/logic
RTL     := rtl/alt3lvl_seq.sv rtl/alt3lvl_seq_cosim.sv
LOGIC_TB := tests/rtl/alt3lvl_seq_events_tb.sv
IVERILOG ?= iverilog
VVP     ?= vvp
PYTHON  ?= python3
GDS     := $(BUILD)/gds

.PHONY: all cosim gds layout-png saves test steady model logic plots mutants crossings powerup clean

all: cosim gds

cosim: $(COSIM)/alt3lvl_seq.vvp $(COSIM)/alt3lvl_seq_settled.vvp $(COSIM)/alt3lvl_seq_precharged.vvp \
       $(COSIM)/alt3lvl_seq_refresh.vvp $(COSIM)/quiescent_legs.vvp

$(COSIM)/alt3lvl_seq.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# Benches that start from a settled state (.ic) load this build.
$(COSIM)/alt3lvl_seq_settled.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -DSETTLED -o $@ $(RTL)

# The start-up benches begin at the end of precharge and load this build.
$(COSIM)/alt3lvl_seq_precharged.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -DPRECHARGED -o $@ $(RTL)

# The idle balance bench loads a settled build with a short refresh count.
$(COSIM)/alt3lvl_seq_refresh.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -DSETTLED -DREFRESH_SHORT -o $@ $(RTL)

# The quiescent bench counts the legs of the shipped logic with this build.
$(COSIM)/quiescent_legs.vvp: benches/quiescent_legs.sv rtl/alt3lvl_seq.sv | $(COSIM)
	$(IVERILOG) -g2012 -o $@ benches/quiescent_legs.sv rtl/alt3lvl_seq.sv

$(COSIM):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Drawn layouts
# ----------------------------------------------------------------------------
gds: $(GDS)/alt3lvl_lvlshift.gds $(GDS)/alt3lvl_fccomp.gds $(GDS)/alt3lvl_sensor.gds $(GDS)/alt3lvl_drivers.gds

$(GDS)/%.gds: layout/%.py layout/sky130_devices.py
	$(PYTHON) $< $@

# Layout views for the datasheet, generated and committed
LAYOUT_PNG := doc/alt3lvl_lvlshift.png doc/alt3lvl_fccomp.png doc/alt3lvl_sensor.png doc/alt3lvl_drivers.png

layout-png: $(LAYOUT_PNG)

doc/%.png: $(GDS)/%.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

# ----------------------------------------------------------------------------
# Save lists of the stress figures, generated and committed
# ----------------------------------------------------------------------------
CELLS := $(wildcard spice/*.spice)

saves: benches/stress_xdut.inc benches/stress_xpwr.inc

benches/stress_xdut.inc: benches/devices.py benches/steady.sp $(CELLS)
	$(PYTHON) benches/devices.py saves benches/steady.sp --library $(CELLS) --stage xdut.xpwr --output $@

benches/stress_xpwr.inc: benches/devices.py benches/precharge.sp $(CELLS)
	$(PYTHON) benches/devices.py saves benches/precharge.sp --library $(CELLS) --stage xpwr --output $@

test: cosim
	$(PYTHON) -m pytest -q tests

steady: cosim
	signoff sim signoff/alt3lvl.toml steady --corner tt --samples 0

# Model from block runs against the steady converter, at each corner
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model: cosim
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/alt3lvl.toml model --corner $$corner --out $(BUILD)/model/$$corner || exit 1; \
	done

# Event-order testbench of the sequencer alone, with a VCD of the run
logic: $(LOGIC)/alt3lvl_seq_events.vvp
	$(VVP) -n $< +vcd=$(LOGIC)/alt3lvl_seq_events.vcd

$(LOGIC)/alt3lvl_seq_events.vvp: $(LOGIC_TB) rtl/alt3lvl_seq.sv | $(LOGIC)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_TB) rtl/alt3lvl_seq.sv

$(LOGIC):
	mkdir -p $@

# ----------------------------------------------------------------------------
# Sequencer against its reference model, reset test and OpenROAD flow
# ----------------------------------------------------------------------------
CHECK_TB := tests/rtl/alt3lvl_seq_check_tb.sv
RESET_TB := tests/rtl/alt3lvl_seq_reset_tb.sv
IDLE_TB  := tests/rtl/alt3lvl_seq_idle_tb.sv

.PHONY: logic-bench logic-reset logic-idle flow

logic-bench: $(LOGIC)/alt3lvl_seq_check.vvp
	$(VVP) -n $<

logic-reset: $(LOGIC)/alt3lvl_seq_reset.vvp
	$(VVP) -n $<

# Idle balance around a behavioural flying capacitor with leakage drift
logic-idle: $(LOGIC)/alt3lvl_seq_idle.vvp
	$(VVP) -n $<

$(LOGIC)/alt3lvl_seq_idle.vvp: $(IDLE_TB) rtl/alt3lvl_seq.sv | $(LOGIC)
	$(IVERILOG) -g2012 -o $@ $(IDLE_TB) rtl/alt3lvl_seq.sv

$(LOGIC)/alt3lvl_seq_check.vvp: $(CHECK_TB) rtl/alt3lvl_seq.sv | $(LOGIC)
	$(IVERILOG) -g2012 -o $@ $(CHECK_TB) rtl/alt3lvl_seq.sv

$(LOGIC)/alt3lvl_seq_reset.vvp: $(RESET_TB) rtl/alt3lvl_seq.sv | $(LOGIC)
	$(IVERILOG) -g2012 -o $@ $(RESET_TB) rtl/alt3lvl_seq.sv

# Routed sequencer and its figures, in build/flow
flow:
	flow/run.sh

# Datasheet plots from the run folders of one sign-off, for example
# make plots RUNS=build/signoff/alt3lvl/spec LABEL="CI run on commit 1234567"
plots:
	@test -n "$(RUNS)" -a -n "$(LABEL)" || { echo "make plots needs RUNS and LABEL" >&2; exit 1; }
	$(PYTHON) benches/plots.py "$(RUNS)" --label "$(LABEL)" --out doc

# Slips in measure.py that the measurement tests must catch, outside CI
mutants:
	$(PYTHON) tests/mutants/measure_mutants.py

# ----------------------------------------------------------------------------
# Sequencer mapped to kit cells, for the quiescent bench
# ----------------------------------------------------------------------------
# The product parameters, and those of the settled-start build
# (SETTLED in rtl/alt3lvl_seq_cosim.sv) that the quiescent bench simulates.
SEQMAP := $(BUILD)/seqmap
YOSYS  ?= yosys

.PHONY: seqmap seqcells

seqmap: $(SEQMAP)/alt3lvl_seq.spice $(SEQMAP)/alt3lvl_seq_settled.spice

$(SEQMAP)/alt3lvl_seq.spice: rtl/alt3lvl_seq.sv flow/seqmap.tcl flow/alt3lvl_seq.sdc | $(SEQMAP)
	SEQ_ROOT=$(CURDIR) SEQMAP_OUT=$(CURDIR)/$@ SEQMAP_PARAMS="" \
	  $(YOSYS) -q -l $(SEQMAP)/alt3lvl_seq.log -c flow/seqmap.tcl

$(SEQMAP)/alt3lvl_seq_settled.spice: rtl/alt3lvl_seq.sv flow/seqmap.tcl flow/alt3lvl_seq.sdc | $(SEQMAP)
	SEQ_ROOT=$(CURDIR) SEQMAP_OUT=$(CURDIR)/$@ SEQMAP_PARAMS="PRECHARGE_CYCLES=2 SOFT_PULSES=1" \
	  $(YOSYS) -q -l $(SEQMAP)/alt3lvl_seq_settled.log -c flow/seqmap.tcl

# Cells of the settled-start mapping extracted from their layouts, with the
# testbench's buf_2
SEQCELLS_EXTRA := sky130_fd_sc_hd__buf_2

seqcells: $(SEQMAP)/cells_extracted.spice

$(SEQMAP)/cells_extracted.spice: $(SEQMAP)/alt3lvl_seq_settled.spice flow/seqcells.py flow/seqcells.tcl
	$(PYTHON) flow/seqcells.py $< --extra $(SEQCELLS_EXTRA) --output $@

$(SEQMAP):
	mkdir -p $@

# Block benches at the crossings of the ranges, outside CI
CROSSINGS := regcomp fccomp ontime turnoff sensor commutation vbatgood lvlshift

crossings:
	signoff sim benches/crossings.toml $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/crossings

# Whole power-up at tt and 3.3 V, outside CI
powerup: cosim
	signoff sim benches/powerup.toml powerup --samples 0 --out $(BUILD)/powerup

clean:
	rm -rf $(BUILD)
