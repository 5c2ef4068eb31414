# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = alt3lvl_seq
export DESIGN_NICKNAME = alt3lvl_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/alt3lvl_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/alt3lvl_seq.sdc
export SEQ_SDC       = $(SEQ_ROOT)/flow/alt3lvl_seq.sdc

# The stock Verilog reader stops at a return inside a function.
export SYNTH_HDL_FRONTEND = slang

# Corners
# Slow and fast libraries bracket VDD (1.71 V to 1.89 V) and temperature.
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.40

# Timing repair
# Repair after the tree is built, with the SDC read again so that the clocks
# are propagated.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl

# Undo of a non-default rule stops repair_timing after the tree (ODB-0445).
# Small buffers serve a 1 MHz tree of about 50 flops.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none \
                 -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
