// Wake-up sequencer of basetile, clocked through a gate at the CLK pin and an idle clock gate.
module sequencer #(
    parameter int HIGH_BIAS_CYCLES = 5,
    parameter int HIGH_SETTLE_CYCLES = 8,
    parameter int LOW_BIAS_CYCLES = 24,
    parameter int LOW_SETTLE_CYCLES = 20
) (
    input  logic CLK,
    input  logic ENABLE,
    input  logic RANGE,
    output logic BIAS_EN,
    output logic HOLD,
    output logic RANGE_Q,
    output logic READY
);

    function automatic int larger(int a, int b);
        return a > b ? a : b;
    endfunction

    localparam int MAX_CYCLES = larger(larger(HIGH_BIAS_CYCLES, HIGH_SETTLE_CYCLES),
                                       larger(LOW_BIAS_CYCLES, LOW_SETTLE_CYCLES));
    localparam int WIDTH = MAX_CYCLES > 2 ? $clog2(MAX_CYCLES) : 1;

    typedef enum logic [1:0] {
        LOAD   = 2'd0, // take RANGE, start the bias
        BIAS   = 2'd1, // bias starting, outputs held at VCM
        SETTLE = 2'd2, // HOLD released, common mode settling
        DONE   = 2'd3  // READY
    } state_t;

    state_t state;
    logic [WIDTH-1:0] count;
    logic enabled_clock;  // CLK while ENABLE is high
    logic clock_needed;
    logic gated_clock;    // clock of every flip-flop
    logic range_changed;

    // PIN CLOCK GATE
    // ENABLE is launched on the falling edge of CLK, so a plain AND passes only whole pulses.
    // The cell is placed by hand to keep synthesis from moving or merging it.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2_1 clock_gate (.A(CLK), .B(ENABLE), .X(enabled_clock));
`else
    assign enabled_clock = CLK & ENABLE;
`endif

    // IDLE CLOCK GATE
    // The flip-flops' clock stops while READY holds and restarts when RANGE moves. RANGE changes
    // only while CLK is low, where the latch is open, so the edge that follows reaches the
    // flip-flops. In sleep the latch sees only the static low of the pin gate.
    assign range_changed = RANGE != RANGE_Q;
    assign clock_needed = !READY || range_changed;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 idle_gate (.CLK(enabled_clock), .GATE(clock_needed), .GCLK(gated_clock));
`else
    logic clock_needed_latched;

    always_latch begin
        if (!enabled_clock)
            clock_needed_latched = clock_needed;
    end

    assign gated_clock = enabled_clock & clock_needed_latched;
`endif

    // STATE MACHINE
    always_ff @(posedge gated_clock or negedge ENABLE) begin
        if (!ENABLE) begin
            state <= LOAD;
            count <= '0;
            BIAS_EN <= 1'b0;
            HOLD <= 1'b1;
            RANGE_Q <= 1'b0;
            READY <= 1'b0;
        end else begin
            case (state)
                LOAD: begin
                    // READY is low and HOLD high here, so RANGE_Q may move
                    BIAS_EN <= 1'b1;
                    RANGE_Q <= RANGE;
                    count <= WIDTH'((RANGE ? HIGH_BIAS_CYCLES : LOW_BIAS_CYCLES) - 1);
                    state <= BIAS;
                end
                BIAS: begin
                    if (range_changed) begin
                        state <= LOAD;
                    end else if (count == '0) begin
                        HOLD <= 1'b0;
                        count <= WIDTH'((RANGE_Q ? HIGH_SETTLE_CYCLES : LOW_SETTLE_CYCLES) - 1);
                        state <= SETTLE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                SETTLE: begin
                    if (range_changed) begin
                        HOLD <= 1'b1;
                        state <= LOAD;
                    end else if (count == '0) begin
                        READY <= 1'b1;
                        state <= DONE;
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                DONE: begin
                    if (range_changed) begin
                        HOLD <= 1'b1;
                        READY <= 1'b0;
                        state <= LOAD;
                    end
                end
                default: state <= LOAD;
            endcase
        end
    end

endmodule
