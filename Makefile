PDK_ROOT ?= /opt/pdk
BUILD := build
CONFIG := signoff/basetile.toml
export PDK_ROOT

.PHONY: all tile netlists loops test signoff clean

all: tile

# MAIN JOB
# the whole tile at typical, both ranges
tile: netlists
	signoff sim $(CONFIG) system_high --corner tt
	signoff sim $(CONFIG) system_low --corner tt

netlists: sequencer-netlist loops

# LOOP-BREAK COPIES
LOOPS := $(foreach type,ota ota_q,$(foreach loop,bn bp cm,$(BUILD)/loops/$(type)_open_$(loop).spice)) \
	$(BUILD)/loops/biquad_open_cm.spice

loops: $(LOOPS)

$(BUILD)/loops/%_open_bn.spice: spice/%.spice scripts/open_loop.tcl
	@mkdir -p $(@D)
	tclsh scripts/open_loop.tcl open $< $* Xbn $*_open_bn ncas_gp ncas_gn > $@.tmp && mv $@.tmp $@

$(BUILD)/loops/%_open_bp.spice: spice/%.spice scripts/open_loop.tcl
	@mkdir -p $(@D)
	tclsh scripts/open_loop.tcl open $< $* Xbp $*_open_bp pcas_gp pcas_gn > $@.tmp && mv $@.tmp $@

$(BUILD)/loops/%_open_cm.spice: spice/%.spice scripts/open_loop.tcl
	@mkdir -p $(@D)
	tclsh scripts/open_loop.tcl open $< $* Xcm $*_open_cm cm_ctrl > $@.tmp && mv $@.tmp $@

$(BUILD)/loops/biquad_open_cm.spice: spice/biquad.spice scripts/open_loop.tcl
	@mkdir -p $(@D)
	tclsh scripts/open_loop.tcl lift $< biquad biquad_open_cm \
		Xg1=ota_q_open_cm:cm_ctrl Xgq=ota_q_open_cm:cm_ctrl Xg2=ota_open_cm:cm_ctrl Xg3=ota_open_cm:cm_ctrl \
		> $@.tmp && mv $@.tmp $@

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
