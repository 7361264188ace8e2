# ----------------------------------------------------------------------------
# model.mk : macro model's long record
# ----------------------------------------------------------------------------

STRETCH_RUNS := build/signoff/stretch
STRETCH_JOBS ?= 4

.PHONY: stretch

# Each sample runs its own block runs, two ngspice processes at a time.
stretch: all
	signoff sim -j $(STRETCH_JOBS) --out $(STRETCH_RUNS) signoff/lieda.toml stretch --samples 20
	$(PYTHON) -m lieda.stretch --worst $(STRETCH_RUNS)/spec/stretch
