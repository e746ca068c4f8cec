# Drawn blocks: one KLayout Python script a block, GDS in build/gds

# KLayout runs no Tcl, so the layout scripts are Python with the klayout module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := sense_mirror tia_amp control_amp bias
GDS := $(DRAWN:%=build/gds/%.gds)

layout: $(GDS)

build/gds/%.gds: layout/%.py $(wildcard layout/kit.py)
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/$*.py build/gds/$*.gds

# the assembled macro and its LEF; pins are 2 um stubs on the macro's edge
MACRO_GDS := build/gds/nantrode.gds
MACRO_LEF := build/lef/nantrode.lef
MACRO_PORTS := vdd:power vss:ground re:input ce:inout setpoint:input vref_tia:input ibias:input high_gain:input out:output

layout: $(MACRO_GDS) $(MACRO_LEF)

$(MACRO_GDS): layout/nantrode.py $(GDS) $(wildcard layout/kit.py)
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/nantrode.py $@ build/gds

$(MACRO_LEF): layout/lef.py $(MACRO_GDS)
	$(KLAYOUT_PYTHON) layout/lef.py $(MACRO_GDS) $@ 2.0 $(MACRO_PORTS)
