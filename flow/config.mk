# ----------------------------------------------------------------------------
# config.mk : controller design for the stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = lieda_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/lieda_ctrl.sv $(FLOW_DIR)lieda_clock_gate_hd.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export CORE_UTILIZATION   = 40
