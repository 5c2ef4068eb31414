# ----------------------------------------------------------------------------
# Makefile  builds the co-simulated sequencer and runs the tests
# ----------------------------------------------------------------------------

BUILD   := build
COSIM   := $(BUILD)/cosim
RTL     := rtl/alt3lvl_seq.sv rtl/alt3lvl_seq_cosim.sv
IVERILOG ?= iverilog
PYTHON  ?= python3

.PHONY: all cosim test steady clean

all: cosim

cosim: $(COSIM)/alt3lvl_seq.vvp $(COSIM)/alt3lvl_seq_settled.vvp $(COSIM)/alt3lvl_seq_precharged.vvp

$(COSIM)/alt3lvl_seq.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -o $@ $(RTL)

# Benches that start from a settled state (.ic) load this build.
$(COSIM)/alt3lvl_seq_settled.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -DSETTLED -o $@ $(RTL)

# The start-up benches begin at the end of precharge and load this build.
$(COSIM)/alt3lvl_seq_precharged.vvp: $(RTL) | $(COSIM)
	$(IVERILOG) -g2012 -DPRECHARGED -o $@ $(RTL)

$(COSIM):
	mkdir -p $@

test: cosim
	$(PYTHON) -m pytest -q tests

steady: cosim
	signoff sim signoff/alt3lvl.toml steady --corner tt --samples 0

clean:
	rm -rf $(BUILD)
