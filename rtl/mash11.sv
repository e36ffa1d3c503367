`timescale 1ns / 1ps

// Second-order MASH 1-1 with a 20-bit fraction, clocked by the divider output.
// Each div edge loads the modulus of the following divider cycle (nint + y) and
// the residue phi, the running sum of y - frac/2^20 at the end of that cycle.
// The residue is the difference of two successive second-stage accumulators,
// so it needs no adder of its own and stays inside (-1, 1).
module mash11 (
    input  logic               div,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [4:0]         nint,
    input  logic [19:0]        frac,
    output logic [4:0]         p,
    output logic signed [20:0] phi
);

    logic [19:0]        acc1, acc2;
    logic               carry2;
    logic signed [2:0]  y;

    logic [20:0]        sum1, sum2;
    logic signed [2:0]  y_next;

    // Stage sums
    assign sum1   = {1'b0, acc1} + {1'b0, frac};
    assign sum2   = {1'b0, acc2} + {1'b0, sum1[19:0]};
    assign y_next = $signed({2'b00, sum1[20]}) + $signed({2'b00, sum2[20]})
                  - $signed({2'b00, carry2});

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            acc1   <= '0;
            acc2   <= '0;
            carry2 <= 1'b0;
            y      <= '0;
            phi    <= '0;
        end else if (enable) begin
            acc1   <= sum1[19:0];
            acc2   <= sum2[19:0];
            carry2 <= sum2[20];
            y      <= y_next;
            phi    <= $signed({1'b0, acc2}) - $signed({1'b0, sum2[19:0]});
        end else begin
            y   <= '0;
            phi <= '0;
        end
    end

    // Modulus, 11 to 21
    assign p = nint + {{2{y[2]}}, y};

endmodule
