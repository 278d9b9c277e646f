FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = outphase_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/outphase_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow at low supply and hot, fast at high supply and cold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock grid needs a core of about 29 um a side for one met4 and one met5 strap
# (PDN-0185 below that), far more than the register's cells
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

export OR_SEED = 7
export NUM_CORES ?= 1
