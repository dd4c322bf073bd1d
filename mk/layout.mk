PYTHON_EXE ?= python3

# LAYOUT
.PHONY: layout layout-png

layout: build/layout/comparator.gds build/layout/cdac.gds

build/layout/comparator.gds: layout/comparator.py cells/comparator.spice
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/comparator.py $@

# The array is placed from the unit counts of the schematic.
build/layout/cdac.gds: layout/cdac.py layout/comparator.py cells/cdac.spice bidbranch/weights.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/cdac.py $@

layout-png: layout/comparator.py cells/comparator.spice layout/cdac.py cells/cdac.spice
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator.gds --png doc/comparator_layout.png
	$(PYTHON_EXE) layout/cdac.py build/layout/cdac.gds --png doc/cdac_layout.png

# LATCH INPUT STAGE FOR THE NOISE BENCH
# The extracted comparator is flat, so the noise bench takes the schematic's latch input stage from
# this copy, cut out of the cell file.
build/comparator_latch_input.spice: cells/comparator.spice
	@mkdir -p build
	sed -n '/^\.subckt comparator_latch_input /,/^\.ends comparator_latch_input/p' $< > $@
	grep -q '^\.ends comparator_latch_input' $@
