# ----------------------------------------------------------------------------
# logic.mk : controller logic bench and reset test
# ----------------------------------------------------------------------------

LOGIC_BENCH := build/logic/lieda_ctrl_tb
LOGIC_RESET := build/logic/lieda_ctrl_reset.vvp
LOGIC_MAP   := verif/lieda_tap_map.sv

.PHONY: logic logic-bench

# CI builds the bench with everything else
all: logic

logic: $(LOGIC_BENCH) $(LOGIC_RESET)

logic-bench: logic
	verif/run_logic.sh

# ==== Verilator bench =======================================================

$(LOGIC_BENCH): $(CTRL_RTL) $(LOGIC_MAP) verif/lieda_ctrl_tb.sv
	rm -rf build/logic/bench && mkdir -p build/logic
	verilator --binary --build-jobs 2 --timescale 1ns/1ps --Mdir build/logic/bench \
	    --top-module lieda_ctrl_tb -o lieda_ctrl_tb $^ > build/logic/verilator.log 2>&1 \
	    || { cat build/logic/verilator.log; exit 1; }
	cp build/logic/bench/lieda_ctrl_tb $@

# ==== Icarus reset test =====================================================

# The iverilog on PATH is Icarus 13, which reads the same RTL as Verilator.
$(LOGIC_RESET): $(CTRL_RTL) verif/lieda_ctrl_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -s lieda_ctrl_reset_tb -o $@ $^
