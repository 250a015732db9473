# Bank array layout

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png

layout: build/layout/txpa_array.gds build/layout/txpa_array.spice build/layout/txpa_array_nomim.spice

# Draw the bank with Magic, logging beside the GDS
# PDK_ROOT is passed on because the kit's magicrc reads it from the
# environment and otherwise looks under HOME.
build/layout/txpa_array.gds: layout/txpa_array.tcl
	@mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^txpa_array:' build/layout/magic.log
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# Extract the bank's capacitance, then merge parallel fingers
# Magic's own merge puts a whole net's junction area on one device and then
# multiplies it by the device count, so the fingers are merged afterwards.
build/layout/txpa_array.spice: build/layout/txpa_array.gds layout/txpa_array_extract.tcl layout/extract_c.tcl \
  layout/merge_fingers.py design/txpa_array.spice
	@rm -rf build/layout/extract && mkdir -p build/layout/extract
	cd build/layout/extract && LAYOUT_GDS=$(abspath $<) PDK_ROOT=$(PDK_ROOT) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/txpa_array_extract.tcl) </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/extract/txpa_array_flat.spice || { echo "layout: no extraction written"; exit 1; }
	python3 layout/merge_fingers.py --magic build/layout/extract/txpa_array_flat.spice \
	  --schematic design/txpa_array.spice --out $@

# The same extraction without the coupling inside each MIM
# Magic adds the met4-over-met3 capacitance inside each MIM half on top of the
# kit's model, so a lone half with the bank's size is extracted alike and its
# plate coupling is taken off each plate pair.
MIM_SIDE = $(shell sed -n 's/^set mim_side \([0-9.]*\).*/\1/p' layout/txpa_array.tcl)

build/layout/mim_lone.spice: layout/mim_lone.tcl layout/extract_c.tcl layout/txpa_array.tcl
	@rm -rf build/layout/mim && mkdir -p build/layout/mim
	cd build/layout/mim && MIM_SIDE=$(MIM_SIDE) PDK_ROOT=$(PDK_ROOT) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/mim_lone.tcl) </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep '^mim_lone:' build/layout/mim/magic.log
	cp build/layout/mim/mim_lone.spice $@

build/layout/txpa_array_nomim.spice: build/layout/txpa_array.spice build/layout/mim_lone.spice layout/strip_mim.py
	python3 layout/strip_mim.py --array build/layout/txpa_array.spice --lone build/layout/mim_lone.spice --out $@

# Picture of the bank for the documents
layout-png: doc/txpa_array.png

doc/txpa_array.png: build/layout/txpa_array.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py --gds $< --png $@ --width 1200
