# ----------------------------------------------------------------------------
# linearity.mk : linearity model check and INL figure
# ----------------------------------------------------------------------------

LINEARITY_RUNS ?= build/signoff/lieda/spec/linearity

.PHONY: linearity-check linearity-plot

# The assembled transfer against direct operating points of 64 spread codes,
# at tt and 1.62 V on two seeds, since signoff draws no fewer.
linearity-check: all
	signoff sim -j 2 --out build/signoff/linearity_check signoff/lieda.toml linearity_check \
	    --corner tt --at vdd=1.62 --samples 2

# INL and DNL of the worst sample over every corner of a run that left its
# folders in LINEARITY_RUNS (a whole sign-off run by default).
linearity-plot: venv
	$(PYTHON) -m lieda.plots linearity $(wildcard $(LINEARITY_RUNS)/*_*) doc/linearity_worst.png \
	    --title "Endpoint-fit INL and DNL, 1.62 V, extracted string (linearity bench)"
