`timescale 1ns / 1ps

// Charge pump offset trim, clocked by the divider output. The sense bit is summed as +1
// (div led) or -1 (refd led) over WINDOW cycles, and the trim level steps toward the side
// that balances the sum, so a higher trim must give more DN current. Steps are whole codes
// until REVERSALS events have been seen, each a reversal, a step blocked at a rail or a
// window whose sum is exactly zero; settled is then asserted and the level keeps tracking in
// steps of 1/2^FINE_BITS code. A zero sum counts because at a word whose residue repeats
// within the window every window at the balanced level sums to zero, so no step and no
// reversal ever comes. The output is the level's whole part plus the carry of a first-order
// sigma-delta on its fraction.
// While freeze is high (a held lock was lost) the level holds and the window starts again.
module pump_trim #(
    parameter int unsigned WINDOW     = 64,
    parameter int unsigned REVERSALS  = 3,
    parameter int unsigned FINE_BITS  = 3,
    parameter logic [4:0]  TRIM_RESET = 5'd16
) (
    input  logic       div,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       freeze,
    input  logic       sense_held,
    input  logic [4:0] trim_init,
    output logic [4:0] trim,
    output logic       settled
);

    localparam int COUNT_BITS = $clog2(WINDOW);
    localparam int SUM_BITS   = $clog2(WINDOW + 1) + 1;
    localparam int EVENT_BITS = $clog2(REVERSALS + 1);
    localparam int LEVEL_BITS = 5 + FINE_BITS;
    localparam logic [LEVEL_BITS-1:0] TOP = {5'd31, {FINE_BITS{1'b0}}};

    logic [COUNT_BITS-1:0]      count;
    logic signed [SUM_BITS-1:0] sum;
    logic                       last_up, have_step;
    logic [EVENT_BITS-1:0]      events;
    logic [LEVEL_BITS-1:0]      level;
    logic [FINE_BITS-1:0]       residue;

    // Window decision
    logic signed [SUM_BITS-1:0] sum_next;
    logic [LEVEL_BITS-1:0]      step;
    logic                       window_end, step_up, step_down, blocked, reverse, counted;

    always_comb begin
        sum_next   = sense_held ? sum + SUM_BITS'(1) : sum - SUM_BITS'(1);
        window_end = count == COUNT_BITS'(WINDOW - 1);
        step_up    = sum_next > 0;
        step_down  = sum_next < 0;
        step       = settled ? LEVEL_BITS'(1) : LEVEL_BITS'(1) << FINE_BITS;
        blocked    = (step_up && level > TOP - step) || (step_down && level < step);
        reverse    = have_step && ((step_up && !last_up) || (step_down && last_up));
        counted    = blocked || reverse || !(step_up || step_down);
    end

    // The level stops at 31 with no fraction, so the carry never lifts the code past 31.
    logic [FINE_BITS:0] dither;

    always_comb dither = {1'b0, residue} + {1'b0, level[FINE_BITS-1:0]};

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            level     <= {TRIM_RESET, {FINE_BITS{1'b0}}};
            residue   <= '0;
            trim      <= TRIM_RESET;
            count     <= '0;
            sum       <= '0;
            last_up   <= 1'b0;
            have_step <= 1'b0;
            events    <= '0;
            settled   <= 1'b0;
        end else if (!enable) begin
            level     <= {trim_init, {FINE_BITS{1'b0}}};
            residue   <= '0;
            trim      <= trim_init;
            count     <= '0;
            sum       <= '0;
            have_step <= 1'b0;
            events    <= '0;
            settled   <= 1'b0;
        end else if (freeze) begin
            count   <= '0;
            sum     <= '0;
            residue <= dither[FINE_BITS-1:0];
            trim    <= level[LEVEL_BITS-1:FINE_BITS] + 5'(dither[FINE_BITS]);
        end else begin
            count   <= window_end ? '0 : count + 1'b1;
            sum     <= window_end ? '0 : sum_next;
            residue <= dither[FINE_BITS-1:0];
            trim    <= level[LEVEL_BITS-1:FINE_BITS] + 5'(dither[FINE_BITS]);

            if (window_end && (step_up || step_down)) begin
                if (!blocked)
                    level <= step_up ? level + step : level - step;
                last_up   <= step_up;
                have_step <= 1'b1;
            end

            if (window_end && counted && !settled) begin
                events  <= events + 1'b1;
                settled <= events == EVENT_BITS'(REVERSALS - 1);
            end
        end
    end

endmodule
