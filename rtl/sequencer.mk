# SEQUENCER
BUILD ?= build
SEQUENCER_BUILD = $(BUILD)/sequencer
SEQUENCER_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_COUNTS = $(shell sed -n 's/^ *parameter int \([A-Z_]*_CYCLES\) = \([0-9]*\).*/-DSEQ_\1=\2/p' rtl/sequencer.sv)

.PHONY: sequencer-netlist sequencer-tb sequencer-tb-gates sequencer-test

sequencer-netlist: $(SEQUENCER_BUILD)/sequencer.spice

$(SEQUENCER_BUILD)/sequencer_gates.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp BUILD=$(BUILD) PDK_ROOT=$(PDK_ROOT) yosys -q -l $(SEQUENCER_BUILD)/synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_BUILD)/sequencer.spice: $(SEQUENCER_BUILD)/sequencer_gates.v scripts/gates_to_spice.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/gates_to_spice.tcl $< $@

# BENCHES
# The figure lines are checked here, so a bench that dies early fails the target.
define sequencer_run
	@vvp -n $(1) > $(1:.vvp=.log); status=$$?; cat $(1:.vvp=.log); \
	test $$status -eq 0 || { echo "vvp exited with $$status" >&2; exit 1; }; \
	tail -n 2 $(1:.vvp=.log) | head -n 1 | grep -q '^failures = [0-9][0-9]*$$' && \
	tail -n 1 $(1:.vvp=.log) | grep -q '^unknown_outputs = [0-9][0-9]*$$' || \
	{ echo "the bench printed no result lines" >&2; exit 1; }
endef

sequencer-tb:
	@mkdir -p $(SEQUENCER_BUILD)
	@iverilog -g2012 $(SEQUENCER_COUNTS) -o $(SEQUENCER_BUILD)/sequencer_tb.vvp -s sequencer_tb \
		tests/sequencer_tb.sv rtl/sequencer.sv > $(SEQUENCER_BUILD)/sequencer_tb_compile.log 2>&1 || \
		{ cat $(SEQUENCER_BUILD)/sequencer_tb_compile.log >&2; exit 1; }
	$(call sequencer_run,$(SEQUENCER_BUILD)/sequencer_tb.vvp)

sequencer-tb-gates: $(SEQUENCER_BUILD)/sequencer_gates.v
	@iverilog -g2012 $(SEQUENCER_COUNTS) -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQUENCER_BUILD)/sequencer_tb_gates.vvp -s sequencer_tb \
		tests/sequencer_tb.sv $< $(SEQUENCER_KIT)/verilog/primitives.v $(SEQUENCER_KIT)/verilog/sky130_fd_sc_hd.v \
		> $(SEQUENCER_BUILD)/sequencer_tb_gates_compile.log 2>&1 || \
		{ cat $(SEQUENCER_BUILD)/sequencer_tb_gates_compile.log >&2; exit 1; }
	$(call sequencer_run,$(SEQUENCER_BUILD)/sequencer_tb_gates.vvp)

# SCRIPT TESTS
sequencer-test:
	@tclsh tests/gates_to_spice.test
