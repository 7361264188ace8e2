# ----------------------------------------------------------------------------
# layout.mk : drawn string array and its picture
# ----------------------------------------------------------------------------

LAYOUT_GDS := build/layout/lieda_string.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# The macro benches simulate the extracted string, so they need the GDS.
all: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/lieda_string.py lieda/string_floorplan.py lieda/string_netlist.py \
               spice/lieda_string.spice
	$(PYTHON_EXE) layout/lieda_string.py $@

# ==== Picture for the datasheet =============================================

LAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-png: $(LAYOUT_GDS)
	klayout -zz -rd gds=$(LAYOUT_GDS) -rd png=doc/lieda_string.png \
	    -rd lyp=$(LAYOUT_LYP) -r layout/lieda_string_png.py
