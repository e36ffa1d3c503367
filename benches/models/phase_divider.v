// Behavioural feedback divider of the settling run, in the phase domain
// The ring's phase is integrated in SPICE, and div rises where it crosses the first
// cycle's modulus plus TARGET, so this module only moves the target on by each
// cycle's modulus. Like the transistor chain, a p written after div edge k sets the
// cycle from edge k+1 to edge k+2, so the modulus is taken as each cycle ends.
// TARGET starts at zero, so its bits read as zero before their first event reaches SPICE.
`timescale 1ps / 1fs
module phase_divider #(
    parameter integer WIDTH = 13
) (
    input  wire             div,
    input  wire [4:0]       p,
    output reg  [WIDTH-1:0] target
);
    initial target = 0;

    always @(posedge div)
        target <= target + p;
endmodule
