FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = prastim_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/prastim_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C: the kit's views nearest the ends of the 1.62 to 1.98 V rail
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a margin of 10 um keeps the edge pins off the power grid's met3 landings
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 10 10 130 130
export PLACE_DENSITY = 0.6

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl

# the tree's own clock energy counts against the sequencer's power budget, and at 1 MHz small
# buffers leave ample skew and transition margin, so CTS builds from these alone
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
