# Design and datasheet records outside CI, committed with the command that
# made them, failures too

.PHONY: crossings saturation transimpedance sizing_table results nodes plots

crossings: layout
	tclsh records/crossings.tcl

saturation: layout
	tclsh records/saturation.tcl

transimpedance: layout
	tclsh records/transimpedance.tcl

sizing_table: lut
	tclsh records/sizing_table.tcl

# from the figures of the last signoff run of the potentiostat
results:
	tclsh records/results.tcl

nodes: layout
	tclsh records/nodes.tcl

plots: layout
	tclsh records/plots.tcl
