PDK_ROOT ?= /opt/pdk
BUILD := build
CONFIG := signoff/basetile.toml
export PDK_ROOT

.PHONY: all tile netlists test signoff clean

all: tile

# MAIN JOB
# the whole tile at typical, both ranges
tile: netlists
	signoff sim $(CONFIG) system_high --corner tt
	signoff sim $(CONFIG) system_low --corner tt

netlists: sequencer-netlist

# TESTS
TCL_TESTS := $(wildcard tests/*.test)

test: sequencer-tb sequencer-tb-gates
	tclsh tests/run_all.tcl $(TCL_TESTS)

# SIGN-OFF
signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

-include rtl/sequencer.mk
-include layout/layout.mk
