`timescale 1ns / 1ps

// Modulus and residue after every div edge, for the Python MASH
module tb_mash11_trace;

    logic               div = 1'b0;
    logic               rst_n = 1'b0;
    logic [4:0]         nint;
    logic [19:0]        frac;
    logic [4:0]         p;
    logic signed [20:0] phi;

    mash11 dut (
        .div (div), .rst_n (rst_n), .enable (1'b1),
        .nint (nint), .frac (frac), .p (p), .phi (phi)
    );

    always #2 div = ~div;

    integer cycles, cycle, nint_value, frac_value;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
        if (!$value$plusargs("nint=%d", nint_value)) nint_value = 16;
        if (!$value$plusargs("frac=%d", frac_value)) frac_value = 314573;
        nint = 5'(nint_value);
        frac = 20'(frac_value);

        repeat (2) @(posedge div);
        #1 rst_n = 1'b1;

        for (cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge div);
            #0.5;
            $display("%0d %0d", p, phi);
        end
        $finish;
    end

endmodule
