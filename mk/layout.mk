PYTHON_EXE ?= python3

# LAYOUT
.PHONY: layout layout-png

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py cells/comparator.spice
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/comparator.py $@

layout-png: layout/comparator.py cells/comparator.spice
	$(PYTHON_EXE) layout/comparator.py build/layout/comparator.gds --png doc/comparator_layout.png
