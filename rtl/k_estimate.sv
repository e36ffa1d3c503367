`timescale 1ns / 1ps

// K preset from the band that search found at the active N.
// The ring and the DTC are both chains of kit inverters, so the DTC's gain K (reference
// period in DTC steps) follows the ring's speed. Search picks the band that brings the
// ring to N*fref at vdd/2, so the ring's speed against its typical curve is
// s = N*fref/F(band), and 1/F(band) of the typical ring is close to a straight line in the
// band. K = Kt*(1 - g + g*s) with g about 1.19 then takes the form
//
//     K = K_BASE + N*(K_PER_N + K_PER_N_BAND*band)
//
// K_PER_N and K_PER_N_BAND are in units of 2^-8 of K. The output is Q14.16 like the K
// register, and it is a register, refreshed every cycle, so it has settled long before
// the loop closes.
module k_estimate #(
    parameter int          K_BASE       = -431,
    parameter int unsigned K_PER_N      = 24914,
    parameter int unsigned K_PER_N_BAND = 2104,
    parameter logic [29:0] K_RESET      = 30'(2470 << 16)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [4:0]  band,
    output logic [29:0] k
);

    localparam logic [29:0] K_BASE_Q16 = 30'(K_BASE * 65536);

    logic [17:0] per_n;
    logic [42:0] product;
    logic [29:0] k_next;

    // N*2^20 times K per unit of N in units of 2^-8 is K in units of 2^-28
    assign per_n   = 18'(K_PER_N) + 18'(K_PER_N_BAND) * 18'(band);
    assign product = 43'({nint, frac}) * 43'(per_n);
    assign k_next  = 30'(product >> 12) + K_BASE_Q16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            k <= K_RESET;
        else
            k <= k_next;
    end

endmodule
