# Drawn blocks: one KLayout Python script a block, GDS in build/gds

# KLayout runs no Tcl, so the layout scripts are Python with the klayout module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := sense_mirror tia_amp control_amp bias
GDS := $(DRAWN:%=build/gds/%.gds)

layout: $(GDS)

build/gds/%.gds: layout/%.py $(wildcard layout/kit.py)
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py build/gds/$*.gds
