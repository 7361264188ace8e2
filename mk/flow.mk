# ----------------------------------------------------------------------------
# flow.mk : controller flow and the sine bench at routed skew
# ----------------------------------------------------------------------------

FLOW_WORK    := build/flow
FLOW_SOURCES := rtl/lieda_ctrl.sv $(wildcard flow/*) lieda/flow_figures.py
SKEW_MACRO   := build/skew/lieda_skew.spice

.PHONY: flow skew-macro skew-sine

flow: $(FLOW_WORK)/arrivals.txt

$(FLOW_WORK)/arrivals.txt: $(FLOW_SOURCES)
	flow/run_flow.sh $(FLOW_WORK)

# ==== Sine bench at the routed line delays ==================================

skew-macro: $(SKEW_MACRO)

$(SKEW_MACRO): $(FLOW_WORK)/arrivals.txt lieda/skew_macro.py spice/lieda.spice | venv
	$(PYTHON) -m lieda.skew_macro $< spice/lieda.spice $@

# Each line's slow-corner arrival, applied at ss_cold
skew-sine: all $(SKEW_MACRO)
	signoff sim signoff/lieda.toml sine_skew --corner ss_cold
