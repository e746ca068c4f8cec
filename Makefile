# Nantrode make targets
SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif
export PDK := ihp-sg13g2
CONFIG := signoff/nantrode.toml

.PHONY: all transfer test lut size layout rules pictures signoff bench clean

# main job: the transfer curve at typical
all: transfer

transfer:
	signoff sim $(CONFIG) transfer --corner typical

# one bench at one corner while designing, e.g. make bench BENCH=a1_loop CORNER=slow_cold
BENCH ?= transfer
CORNER ?= typical
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run_tests.tcl

signoff:
	signoff run $(CONFIG)

include sizing/sizing.mk
include layout/layout.mk
include layout/rules.mk
include model/model.mk
include records/records.mk

clean:
	rm -rf build
