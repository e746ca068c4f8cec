# Real-number model: its bench at one corner, and records too long for CI

MODEL_CONFIG ?= signoff/nantrode.toml
MODEL_CORNER ?= typical

.PHONY: model model_linearity model_noise model_records

model: $(GDS)
	signoff sim $(MODEL_CONFIG) model --corner $(MODEL_CORNER)

# records/model_*.rst, committed with the command that made them, failures too
model_linearity: $(GDS)
	tclsh model/linearity_record.tcl --config $(MODEL_CONFIG)

model_noise: $(GDS)
	tclsh model/noise_record.tcl --config $(MODEL_CONFIG)

# One after the other even under -j, because signoff sim refuses a second run
# of the same bench and configuration, and each record runs the model bench.
# Both records are written whether or not the first one misses.
model_records: $(GDS)
	status=0; \
	tclsh model/linearity_record.tcl --config $(MODEL_CONFIG) || status=1; \
	tclsh model/noise_record.tcl --config $(MODEL_CONFIG) || status=1; \
	exit $$status
