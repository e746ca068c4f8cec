# Design and datasheet records outside CI, committed with the command that
# made them, failures too

.PHONY: crossings saturation transimpedance sizing_table results nodes plots step range_change

crossings: $(GDS)
	tclsh records/crossings.tcl

saturation: $(GDS)
	tclsh records/saturation.tcl

transimpedance: $(GDS)
	tclsh records/transimpedance.tcl

sizing_table: lut
	tclsh records/sizing_table.tcl

# from the figures of the last signoff run of the potentiostat
results:
	tclsh records/results.tcl

nodes: $(GDS)
	tclsh records/nodes.tcl

plots: $(GDS)
	tclsh records/plots.tcl

# step of Rct both ways at three corners, record and slow_cold plot
step: $(GDS)
	tclsh records/step.tcl

# range change at 1 uA both ways at three corners, record and slow_cold plot
range_change: $(GDS)
	tclsh records/range_change.tcl
