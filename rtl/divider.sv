`timescale 1ns / 1ps

// Unsigned restoring divider, one quotient bit a clock
module divider #(
    parameter int unsigned DIVIDEND_BITS = 16,
    parameter int unsigned DIVISOR_BITS  = 8
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic [DIVIDEND_BITS-1:0] dividend,
    input  logic [DIVISOR_BITS-1:0]  divisor,
    output logic [DIVIDEND_BITS-1:0] quotient,
    output logic                     done
);

    localparam int STEP_BITS = $clog2(DIVIDEND_BITS + 1);

    logic [DIVISOR_BITS-1:0] remainder;
    logic [DIVISOR_BITS:0]   shifted;
    logic [STEP_BITS-1:0]    steps;
    logic                    busy;
    logic                    fits;

    assign shifted = {remainder, quotient[DIVIDEND_BITS-1]};
    assign fits    = shifted >= {1'b0, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                remainder <= '0;
                quotient  <= dividend;
                steps     <= STEP_BITS'(DIVIDEND_BITS);
                busy      <= 1'b1;
            end else if (busy) begin
                remainder <= fits ? DIVISOR_BITS'(shifted - {1'b0, divisor})
                                  : DIVISOR_BITS'(shifted);
                quotient  <= {quotient[DIVIDEND_BITS-2:0], fits};
                steps     <= steps - 1'b1;
                busy      <= steps != STEP_BITS'(1);
                done      <= steps == STEP_BITS'(1);
            end
        end
    end

endmodule
