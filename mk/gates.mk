# ----------------------------------------------------------------------------
# gates.mk : synthesised controller as kit-cell transistors
# ----------------------------------------------------------------------------

GATES_DIR     := build/gates
GATES_SPICE   := $(GATES_DIR)/lieda_ctrl_gates.spice
GATES_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
GATES_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
GATES_SOURCES := $(CTRL_RTL) flow/lieda_clock_gate_hd.v flow/config.mk flow/constraint.sdc

.PHONY: gates

gates: $(GATES_SPICE)

# The flow's own synthesis step, so that the benches and the routed block
# start from the same netlist.
$(GATES_DIR)/lieda_ctrl.v: $(GATES_SOURCES)
	rm -rf $(GATES_DIR)/orfs && mkdir -p $(GATES_DIR)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	    WORK_HOME=$(abspath $(GATES_DIR)/orfs) synth > $(GATES_DIR)/synth.log 2>&1 || \
	    { tail -30 $(GATES_DIR)/synth.log; exit 1; }
	cp $(GATES_DIR)/orfs/results/sky130hd/lieda_ctrl/base/1_2_yosys.v $@

$(GATES_DIR)/lieda_ctrl.json: $(GATES_DIR)/lieda_ctrl.v
	yosys -q -p "read_liberty -lib $(GATES_LIB); read_verilog $<; write_json $@"

$(GATES_SPICE): $(GATES_DIR)/lieda_ctrl.json lieda/gates.py | venv
	$(PYTHON) -m lieda.gates $< $(GATES_CELLS) $@
