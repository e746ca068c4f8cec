# Nantrode make targets
SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK := ihp-sg13g2
CONFIG := signoff/nantrode.toml

# main job: the transfer curve at typical
all: transfer

# the drawn blocks (GDS) and the tables come first, so that every target below
# can name what it simulates as a prerequisite
include sizing/sizing.mk
include layout/layout.mk

.PHONY: all transfer test lut size layout rules pictures signoff bench clean

transfer: $(GDS)
	signoff sim $(CONFIG) transfer --corner typical

# one bench at one corner while designing, e.g. make bench BENCH=a1_loop CORNER=slow_cold
BENCH ?= transfer
CORNER ?= typical
bench: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run_tests.tcl

signoff: $(GDS)
	signoff run $(CONFIG)

include layout/rules.mk
include model/model.mk
include records/records.mk

clean:
	rm -rf build
