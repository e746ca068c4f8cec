# Nantrode make targets
SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK := ihp-sg13g2
CONFIG ?= signoff/nantrode.toml
# the converter's benches run the SAR logic from this file through d_cosim
COSIM_VVP := build/logic/adc_sar_cosim.vvp

# main job: the transfer curve at typical
all: transfer

# the drawn blocks (GDS) and the tables come first, so that every target below
# can name what it simulates as a prerequisite
include sizing/sizing.mk
include layout/layout.mk

.PHONY: all transfer test lut size layout rules pictures signoff bench converter clean

transfer: $(GDS)
	signoff sim $(CONFIG) transfer --corner typical

# one bench at one corner while designing, e.g. make bench BENCH=a1_loop CORNER=slow_cold,
# or make bench CONFIG=signoff/nantrode_adc.toml BENCH=adc_code
BENCH ?= transfer
CORNER ?= typical
bench: $(GDS) $(COSIM_VVP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run_tests.tcl

signoff: $(GDS) $(MACRO_GDS) $(MACRO_LEF) $(COSIM_VVP)
	signoff run $(CONFIG)

# the converter's whole sign-off
converter: $(GDS) $(COSIM_VVP)
	signoff run signoff/nantrode_adc.toml

include layout/rules.mk
include model/model.mk
include logic/logic.mk
include records/records.mk

clean:
	rm -rf build
