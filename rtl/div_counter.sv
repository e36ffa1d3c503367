`timescale 1ns / 1ps

// Free-running count of div edges, read in the reference domain.
// The count crosses in Gray code, so a sample taken while it changes is either the
// old or the new value. It is sampled on falling reference edges because a locked
// div rises within the DTC range (under 1 ns) after the rising reference edge, which
// keeps the count of each reference cycle exactly one in lock.
module div_counter #(
    parameter int unsigned BITS = 12
) (
    input  logic            div,
    input  logic            div_rst_n,
    input  logic            ref_clk,
    input  logic            ref_rst_n,
    output logic [BITS-1:0] count
);

    logic [BITS-1:0] binary, binary_next, gray;
    logic [BITS-1:0] gray_meta, gray_sync, decoded;

    // Div domain
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Reference domain
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    always_comb begin
        decoded = gray_sync;
        for (int shift = 1; shift < BITS; shift++)
            decoded = decoded ^ (gray_sync >> shift);
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
