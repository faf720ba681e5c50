`timescale 1ns / 1ps

module sequencer_tb;

    // The counts are passed in from rtl/sequencer.sv by the build, so the gate netlist is
    // checked against the same numbers as the RTL.
    localparam int HIGH_BIAS_CYCLES = `SEQ_HIGH_BIAS_CYCLES;
    localparam int HIGH_SETTLE_CYCLES = `SEQ_HIGH_SETTLE_CYCLES;
    localparam int LOW_BIAS_CYCLES = `SEQ_LOW_BIAS_CYCLES;
    localparam int LOW_SETTLE_CYCLES = `SEQ_LOW_SETTLE_CYCLES;
    localparam real PERIOD = 20.0;

    logic CLK = 1'b0;
    logic ENABLE;
    logic RANGE = 1'b0;
    wire BIAS_EN, HOLD, RANGE_Q, READY;

    int failures = 0;
    int unknown_outputs = 0;

    sequencer dut (
        .CLK(CLK),
        .ENABLE(ENABLE),
        .RANGE(RANGE),
        .BIAS_EN(BIAS_EN),
        .HOLD(HOLD),
        .RANGE_Q(RANGE_Q),
        .READY(READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // FLIP-FLOP CLOCK
    // Taken at the idle gate's output, which in the routed netlist feeds the clock tree.
`ifdef GATES
    wire flop_clock = dut.idle_gate.GCLK;
`else
    wire flop_clock = dut.gated_clock;
`endif
    int flop_edges = 0;

    // HELPERS
    function automatic int bias_cycles(input bit range_value);
        return range_value ? HIGH_BIAS_CYCLES : LOW_BIAS_CYCLES;
    endfunction

    function automatic int settle_cycles(input bit range_value);
        return range_value ? HIGH_SETTLE_CYCLES : LOW_SETTLE_CYCLES;
    endfunction

    function automatic int count_unknown();
        return int'($isunknown(BIAS_EN)) + int'($isunknown(HOLD)) + int'($isunknown(RANGE_Q))
             + int'($isunknown(READY));
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic check(input string label, input logic bias_en, input logic hold,
                         input logic range_q, input logic ready);
        if (BIAS_EN !== bias_en || HOLD !== hold || RANGE_Q !== range_q || READY !== ready)
            fail($sformatf("%s: BIAS_EN HOLD RANGE_Q READY are %b%b%b%b, expected %b%b%b%b", label,
                           BIAS_EN, HOLD, RANGE_Q, READY, bias_en, hold, range_q, ready));
    endtask

    // Inputs change just after a falling edge, like the chip's controller, so every call
    // follows a step or a wait for the falling edge.
    task automatic drive(input logic enable, input logic range_value);
        #1;
        ENABLE = enable;
        RANGE = range_value;
    endtask

    // One gated edge, sampled at the next falling edge.
    task automatic step();
        @(posedge CLK);
        @(negedge CLK);
    endtask

    // Follows a wake from the edge that loads RANGE_Q (edge 0) for the given number of edges.
    task automatic follow_wake(input bit range_value, input int edges, input string label);
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            step();
            check($sformatf("%s, edge %0d after load", label, edge_index), 1'b1,
                  edge_index < bias_cycles(range_value), range_value,
                  edge_index >= bias_cycles(range_value) + settle_cycles(range_value));
        end
    endtask

    function automatic int wake_edges(input bit range_value);
        return bias_cycles(range_value) + settle_cycles(range_value) + 1;
    endfunction

    // Reset, wake in one range and measure the wake in ns.
    task automatic wake(input bit range_value, input string label);
        realtime enable_time, hold_time, ready_time;
        bit hold_seen, ready_seen;
        drive(1'b0, range_value);
        step();
        check({label, ", asleep"}, 1'b0, 1'b1, 1'b0, 1'b0);
        drive(1'b1, range_value);
        enable_time = $realtime;
        hold_seen = 0;
        ready_seen = 0;
        fork
            begin
                @(negedge HOLD);
                hold_time = $realtime;
                hold_seen = 1;
            end
            begin
                @(posedge READY);
                ready_time = $realtime;
                ready_seen = 1;
            end
        join_none
        follow_wake(range_value, wake_edges(range_value) + 3, label);
        disable fork;
        idle(20, label);
        if (hold_seen && ready_seen)
            $display("%s wake: HOLD falls %0.1f ns and READY rises %0.1f ns after ENABLE", label,
                     hold_time - enable_time, ready_time - enable_time);
        else
            fail({label, ": no HOLD fall or READY rise"});
    endtask

    // Toggles RANGE and checks that READY falls and HOLD rises one edge before RANGE_Q moves.
    task automatic toggle_range(input string label);
        bit old_range;
        int edges_before;
        old_range = RANGE_Q;
        edges_before = flop_edges;
        drive(1'b1, ~old_range);
        step();
        check({label, ", edge that sees RANGE"}, 1'b1, 1'b1, old_range, 1'b0);
        if (flop_edges != edges_before + 1)
            fail($sformatf("%s: %0d edges reached the flip-flops, expected 1", label,
                           flop_edges - edges_before));
    endtask

    // Holds READY with RANGE unchanged, where the flip-flops' clock must stay stopped.
    task automatic idle(input int cycles, input string label);
        int edges_before;
        edges_before = flop_edges;
        repeat (cycles) begin
            step();
            check({label, ", idle"}, 1'b1, 1'b0, RANGE, 1'b1);
        end
        if (flop_edges != edges_before)
            fail($sformatf("%s: %0d edges reached the flip-flops while idle", label,
                           flop_edges - edges_before));
    endtask

    // MONITORS
    // Sampled on every falling edge, where the outputs have settled.
    logic last_enable = 1'b0;
    logic last_hold, last_ready, last_range_q;

    always @(negedge CLK) begin
        if (ENABLE === 1'b1 && last_enable === 1'b1) begin
            if (RANGE_Q !== last_range_q
                && !(last_ready === 1'b0 && last_hold === 1'b1 && READY === 1'b0 && HOLD === 1'b1))
                fail("RANGE_Q changed while READY was high or HOLD low");
            if (READY === 1'b1 && last_ready === 1'b0 && last_hold !== 1'b0)
                fail("READY rose on the edge that lowered HOLD or with HOLD high");
        end
        if (READY === 1'b1 && (HOLD !== 1'b0 || BIAS_EN !== 1'b1))
            fail("READY high with HOLD high or BIAS_EN low");
        if (ENABLE === 1'b0)
            check("ENABLE low", 1'b0, 1'b1, 1'b0, 1'b0);
        last_enable = ENABLE;
        last_hold = HOLD;
        last_ready = READY;
        last_range_q = RANGE_Q;
    end

    // With READY high the next edge needs a change of RANGE.
    always @(posedge flop_clock) begin
        flop_edges++;
        if (READY === 1'b1 && RANGE === RANGE_Q)
            fail("a clock edge reached the flip-flops while READY held with RANGE unchanged");
    end

    // ENABLE falling must clear the outputs before the next CLK edge.
    always @(negedge ENABLE) begin
        #3;
        check("3 ns after ENABLE fell", 1'b0, 1'b1, 1'b0, 1'b0);
    end

    // TESTS
    initial begin
        if (HIGH_BIAS_CYCLES < 1 || HIGH_SETTLE_CYCLES < 1 || LOW_BIAS_CYCLES < 1 || LOW_SETTLE_CYCLES < 1)
            fail("every count must be at least 1");
`ifndef GATES
        if (dut.HIGH_BIAS_CYCLES != HIGH_BIAS_CYCLES || dut.HIGH_SETTLE_CYCLES != HIGH_SETTLE_CYCLES
            || dut.LOW_BIAS_CYCLES != LOW_BIAS_CYCLES || dut.LOW_SETTLE_CYCLES != LOW_SETTLE_CYCLES)
            fail("the bench's counts differ from the RTL's");
`endif

        // RESET
        // ENABLE starts unknown and falls at 1 ns, as while VDD ramps.
        #1 ENABLE = 1'b0;
        repeat (3) @(negedge CLK);
        unknown_outputs += count_unknown();
        check("reset", 1'b0, 1'b1, 1'b0, 1'b0);
        drive(1'b1, 1'b1);
        step();
        unknown_outputs += count_unknown();
        check("first gated edge", 1'b1, 1'b1, 1'b1, 1'b0);

        // WAKE IN EACH RANGE
        wake(1'b1, "high range");
        wake(1'b0, "low range");

        // RANGE TOGGLE WITH READY HIGH
        wake(1'b0, "low range before toggle");
        toggle_range("toggle to high with READY high");
        follow_wake(1'b1, wake_edges(1'b1) + 3, "re-wake after toggle to high");
        toggle_range("toggle to low with READY high");
        follow_wake(1'b0, wake_edges(1'b0) + 3, "re-wake after toggle to low");

        // RANGE TOGGLE DURING WAKE
        drive(1'b0, 1'b1);
        step();
        drive(1'b1, 1'b1);
        follow_wake(1'b1, 2, "high wake, bias phase");
        toggle_range("toggle to low in bias phase");
        follow_wake(1'b0, LOW_BIAS_CYCLES + 2, "low wake, settle phase");
        toggle_range("toggle to high in settle phase");
        follow_wake(1'b1, wake_edges(1'b1) + 3, "re-wake after toggle in settle phase");

        // RANGE TOGGLED FOR ONE CYCLE
        // The edge after the toggle loads RANGE_Q with RANGE back at its old value.
        drive(1'b1, 1'b0);
        step();
        check("one-cycle toggle, edge that sees RANGE", 1'b1, 1'b1, 1'b1, 1'b0);
        drive(1'b1, 1'b1);
        follow_wake(1'b1, wake_edges(1'b1) + 3, "re-wake after a one-cycle toggle");

        // ENABLE FALLING DURING WAKE
        drive(1'b0, 1'b0);
        step();
        drive(1'b1, 1'b0);
        follow_wake(1'b0, LOW_BIAS_CYCLES + 3, "low wake before ENABLE falls");
        drive(1'b0, 1'b0);
        repeat (4) step();
        drive(1'b1, 1'b0);
        follow_wake(1'b0, wake_edges(1'b0) + 3, "low re-wake after ENABLE fell");
        drive(1'b0, 1'b1);
        step();
        drive(1'b1, 1'b1);
        follow_wake(1'b1, 2, "high wake, bias phase, before ENABLE falls");
        drive(1'b0, 1'b1);
        repeat (2) step();
        drive(1'b1, 1'b1);
        follow_wake(1'b1, wake_edges(1'b1) + 3, "high re-wake after ENABLE fell");

        // ENABLE FALLING WITH READY HIGH
        drive(1'b0, 1'b1);
        repeat (2) step();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
