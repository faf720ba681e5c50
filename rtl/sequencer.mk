# SEQUENCER
BUILD ?= build
SEQUENCER_BUILD = $(BUILD)/sequencer
SEQUENCER_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_COUNTS = $(shell sed -n 's/^ *parameter int \([A-Z_]*_CYCLES\) = \([0-9]*\).*/-DSEQ_\1=\2/p' rtl/sequencer.sv)

.PHONY: sequencer-flow sequencer-tb sequencer-tb-gates

# STOCK FLOW
SEQUENCER_FLOW = $(SEQUENCER_BUILD)/flow
SEQUENCER_FINAL = $(SEQUENCER_FLOW)/results/sky130hd/sequencer/base/6_final

# as spice/basetile.spice instantiates the sequencer
SEQUENCER_PORTS = CLK ENABLE RANGE BIAS_EN HOLD RANGE_Q READY VDD VSS

sequencer-flow: $(BUILD)/extracted/sequencer.spice $(SEQUENCER_BUILD)/clocks.log

# The flow's own make does not follow config.mk, so it starts from an empty folder.
$(SEQUENCER_FINAL).odb: rtl/sequencer.sv flow/config.mk flow/sequencer.sdc
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(SEQUENCER_FLOW)
	@mkdir -p $(SEQUENCER_FLOW)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath $(SEQUENCER_FLOW)) \
		CDL_FILE=$(SEQUENCER_KIT)/cdl/sky130_fd_sc_hd.cdl finish $(abspath $(SEQUENCER_FINAL).cdl) \
		> $(SEQUENCER_BUILD)/flow.log 2>&1 || { tail -n 40 $(SEQUENCER_BUILD)/flow.log >&2; exit 1; }

$(SEQUENCER_FINAL).gds $(SEQUENCER_FINAL).cdl $(SEQUENCER_FINAL).v: $(SEQUENCER_FINAL).odb
	@test -s $@ || { echo "the flow wrote no $@" >&2; exit 1; }

# Magic connects a port only where its label sits on drawn metal, and the flow labels pin shapes.
$(SEQUENCER_BUILD)/sequencer.gds: $(SEQUENCER_FINAL).gds flow/draw_pins.py
	$(PYTHON_EXE) flow/draw_pins.py $< $@

# write_cdl lists the ports by name, and the extraction takes its port order from this netlist.
$(SEQUENCER_BUILD)/sequencer.cdl: $(SEQUENCER_FINAL).cdl flow/order_ports.tcl
	tclsh flow/order_ports.tcl $< $@ sequencer $(SEQUENCER_PORTS)

# The system decks simulate the C-only extraction, which signoff writes once the layout
# matches write_cdl's netlist.
$(BUILD)/extracted/sequencer.spice: $(SEQUENCER_BUILD)/sequencer.gds $(SEQUENCER_BUILD)/sequencer.cdl
	signoff extract --out $(SEQUENCER_BUILD)/extraction --to $(@D) $(CONFIG) sequencer

$(SEQUENCER_BUILD)/clocks.log: $(SEQUENCER_FINAL).v scripts/check_sequencer_clocks.tcl
	SEQUENCER_NETLIST=$< yosys -q -l $@.new -c scripts/check_sequencer_clocks.tcl
	@mv $@.new $@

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

sequencer-tb-gates: $(SEQUENCER_FINAL).v $(SEQUENCER_BUILD)/clocks.log
	@iverilog -g2012 $(SEQUENCER_COUNTS) -DGATES -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQUENCER_BUILD)/sequencer_tb_gates.vvp -s sequencer_tb \
		tests/sequencer_tb.sv $< $(SEQUENCER_KIT)/verilog/primitives.v $(SEQUENCER_KIT)/verilog/sky130_fd_sc_hd.v \
		> $(SEQUENCER_BUILD)/sequencer_tb_gates_compile.log 2>&1 || \
		{ cat $(SEQUENCER_BUILD)/sequencer_tb_gates_compile.log >&2; exit 1; }
	$(call sequencer_run,$(SEQUENCER_BUILD)/sequencer_tb_gates.vvp)
