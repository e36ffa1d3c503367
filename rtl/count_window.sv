`timescale 1ns / 1ps

// Div edges over a window of reference cycles, after a settling wait. middle is high over
// the middle half of the count, for a search that runs a second band there.
// A start aborts any window in flight and clears done, and each user raises start in the
// cycle in which it begins to wait, so a done always answers the user's own last start.
module count_window #(
    parameter int unsigned SETTLE_CYCLES = 25,
    parameter int unsigned SHORT_CYCLES  = 64,
    parameter int unsigned KVCO_CYCLES   = 128,
    parameter int unsigned LONG_CYCLES   = 256,
    parameter int unsigned BITS          = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            kvco_window,
    input  logic            long_window,
    input  logic [BITS-1:0] div_count,
    output logic [BITS-1:0] count,
    output logic            middle,
    output logic            done
);

    localparam int LONGEST    = SETTLE_CYCLES > LONG_CYCLES ? SETTLE_CYCLES : LONG_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [BITS-1:0]       first;
    logic [TIMER_BITS-1:0] limit, quarter;

    always_comb begin
        if (phase == SETTLE)
            limit = TIMER_BITS'(SETTLE_CYCLES - 1);
        else if (long_window)
            limit = TIMER_BITS'(LONG_CYCLES - 1);
        else if (kvco_window)
            limit = TIMER_BITS'(KVCO_CYCLES - 1);
        else
            limit = TIMER_BITS'(SHORT_CYCLES - 1);
    end

    assign quarter = TIMER_BITS'(({1'b0, limit} + 1'b1) >> 2);
    assign middle  = phase == COUNT && timer >= quarter && timer < limit + 1'b1 - quarter;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            first <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                phase <= SETTLE;
                timer <= '0;
            end else if (phase != IDLE && timer != limit) begin
                timer <= timer + 1'b1;
            end else if (phase == SETTLE) begin
                phase <= COUNT;
                timer <= '0;
                first <= div_count;
            end else if (phase == COUNT) begin
                phase <= IDLE;
                count <= div_count - first;
                done  <= 1'b1;
            end
        end
    end

endmodule
