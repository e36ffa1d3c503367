// Counting divider the settling run used before its phase-domain one, kept as the reference for it
// Its clock-to-div delay is added outside, in XSPICE, because a delay inside the
// Verilog lets Icarus run ahead of a time step that ngspice may still reject.
`timescale 1ps / 1fs
module divider_model #(
    parameter integer FIRST = 16
) (
    input  wire       vco,
    input  wire [4:0] p,
    output reg        div
);
    integer count;
    integer modulus;

    initial begin
        div = 1'b0;
        count = 0;
        modulus = FIRST;
    end

    // Like the transistor chain, a p written after div edge k sets the cycle from
    // edge k+1 to edge k+2, so the modulus is taken as each cycle ends.
    always @(posedge vco) begin
        count = count + 1;
        if (count == 6)
            div <= 1'b0;
        if (count >= modulus) begin
            count = 0;
            modulus = p;
            div <= 1'b1;
        end
    end
endmodule
