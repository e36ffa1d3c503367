`timescale 1ns / 1ps

// MASH residue against a direct sum of y - frac/2^20
module tb_mash11;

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

    longint sum, modulus_sum;
    integer cycles, cycle, nint_value, frac_value, errors, p_min, p_max;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 100000;
        if (!$value$plusargs("nint=%d", nint_value)) nint_value = 16;
        if (!$value$plusargs("frac=%d", frac_value)) frac_value = 314573;
        nint = 5'(nint_value);
        frac = 20'(frac_value);

        sum = 0;
        modulus_sum = 0;
        errors = 0;
        p_min = 31;
        p_max = 0;

        repeat (2) @(posedge div);
        #1 rst_n = 1'b1;

        // Residue in units of 2^-20 VCO periods, exact
        for (cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge div);
            #0.5;
            sum = sum + (longint'(p) - nint_value) * 1048576 - frac_value;
            modulus_sum = modulus_sum + p;
            if (sum != longint'(phi)) errors++;
            if ($test$plusargs("trace")) $display("%0d %0d", p, phi);
            if (p < p_min) p_min = p;
            if (p > p_max) p_max = p;
        end

        $display("phi_errors = %0d", errors);
        $display("p_min = %0d", p_min);
        $display("p_max = %0d", p_max);
        $display("n_mean = %.7f", real'(modulus_sum) / cycles);
        $display("n_target = %.7f", nint_value + frac_value / 1048576.0);
        $finish;
    end

endmodule
