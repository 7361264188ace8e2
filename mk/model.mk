# ----------------------------------------------------------------------------
# model.mk : macro model's long record and spectra figure
# ----------------------------------------------------------------------------

STRETCH_RUNS    := build/signoff/stretch
STRETCH_JOBS    ?= 4
AGREEMENT_RUNS  ?= build/signoff/lieda/spec/agreement/tt build/signoff/lieda/spec/agreement/ss_cold \
                   build/signoff/lieda/spec/agreement_equal/tt

.PHONY: stretch model-plot

# Each sample runs its own block runs, two ngspice processes at a time.
stretch: all
	signoff sim -j $(STRETCH_JOBS) --out $(STRETCH_RUNS) signoff/lieda.toml stretch --samples 20
	$(PYTHON) -m lieda.stretch --worst $(STRETCH_RUNS)/spec/stretch

# Model and transistor spectra from agreement run folders, by default those
# of a whole sign-off run.
model-plot: venv
	$(PYTHON) -m lieda.plots agreement $(AGREEMENT_RUNS) doc/model_vs_transistors.png \
	    --title "Test sine, model against transistors, extracted string (agreement benches)"
