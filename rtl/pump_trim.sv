`timescale 1ns / 1ps

// Charge pump offset trim, clocked by the divider output.
// The sense bit is summed as +1 (div led) or -1 (refd led) over WINDOW cycles,
// and trim steps by one toward the side that balances the sum, so a higher trim
// must give more DN current. Once the step has reversed REVERSALS times, or been
// blocked at a rail as often, settled is asserted and sign-LMS may start.
// The trim keeps tracking after that. A trim frozen at settling keeps up to one
// step of offset, which held the LMS gain error near 1% in the loop testbench.
module pump_trim #(
    parameter int unsigned WINDOW     = 64,
    parameter int unsigned REVERSALS  = 3,
    parameter logic [4:0]  TRIM_RESET = 5'd16
) (
    input  logic       div,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       sense_held,
    input  logic [4:0] trim_init,
    output logic [4:0] trim,
    output logic       settled
);

    localparam int COUNT_BITS = $clog2(WINDOW);
    localparam int SUM_BITS   = $clog2(WINDOW + 1) + 1;
    localparam int EVENT_BITS = $clog2(REVERSALS + 1);

    logic [COUNT_BITS-1:0]      count;
    logic signed [SUM_BITS-1:0] sum;
    logic                       last_up, have_step;
    logic [EVENT_BITS-1:0]      events;

    // Window decision
    logic signed [SUM_BITS-1:0] sum_next;
    logic                       window_end, step_up, step_down, blocked, reverse;

    always_comb begin
        sum_next   = sense_held ? sum + SUM_BITS'(1) : sum - SUM_BITS'(1);
        window_end = count == COUNT_BITS'(WINDOW - 1);
        step_up    = sum_next > 0;
        step_down  = sum_next < 0;
        blocked    = (step_up && trim == 5'd31) || (step_down && trim == 5'd0);
        reverse    = have_step && ((step_up && !last_up) || (step_down && last_up));
    end

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= TRIM_RESET;
            count     <= '0;
            sum       <= '0;
            last_up   <= 1'b0;
            have_step <= 1'b0;
            events    <= '0;
            settled   <= 1'b0;
        end else if (!enable) begin
            trim      <= trim_init;
            count     <= '0;
            sum       <= '0;
            have_step <= 1'b0;
            events    <= '0;
            settled   <= 1'b0;
        end else begin
            count <= window_end ? '0 : count + 1'b1;
            sum   <= window_end ? '0 : sum_next;

            if (window_end && (step_up || step_down)) begin
                if (!blocked)
                    trim <= step_up ? trim + 1'b1 : trim - 1'b1;

                if ((blocked || reverse) && !settled) begin
                    events  <= events + 1'b1;
                    settled <= events == EVENT_BITS'(REVERSALS - 1);
                end

                last_up   <= step_up;
                have_step <= 1'b1;
            end
        end
    end

endmodule
