# ----------------------------------------------------------------------------
# linearity.mk : linearity model check
# ----------------------------------------------------------------------------

.PHONY: linearity-check

# The assembled transfer against direct operating points of 64 spread codes,
# at tt and 1.62 V on two seeds, since signoff draws no fewer.
linearity-check: all
	signoff sim -j 2 --out build/signoff/linearity_check signoff/lieda.toml linearity_check \
	    --corner tt --at vdd=1.62 --samples 2
