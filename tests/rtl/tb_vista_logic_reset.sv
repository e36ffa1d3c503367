`timescale 1ns / 1ps

// vista_logic from reset with div free-running: unknown output bits after reset
module tb_vista_logic_reset;

    logic        ref_clk = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b0;
    logic        sense = 1'b0;
    logic        wide = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [31:0] reg_wdata = 32'd0;
    logic [31:0] reg_rdata;
    logic [4:0]  p, band, trim;
    logic [9:0]  code;
    logic [3:0]  icp;
    logic [1:0]  pre;
    logic        wide_clear, locked, cal_fail, band_fail;

    vista_logic dut (
        .ref_clk (ref_clk), .div (div), .rst_n (rst_n), .sense (sense), .wide (wide),
        .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
        .p (p), .code (code), .band (band), .icp (icp), .trim (trim), .pre (pre),
        .wide_clear (wide_clear), .locked (locked), .cal_fail (cal_fail),
        .band_fail (band_fail)
    );

    logic [66:0] outputs;
    assign outputs = {reg_rdata, p, code, band, icp, trim, pre, wide_clear, locked, cal_fail,
                      band_fail};

    // Div about 16.3/12 reference periods, unrelated in phase
    always #2 ref_clk = ~ref_clk;
    always #2.717 div = ~div;

    integer cycles, samples, unknown_bits, seed;

    task automatic sample;
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits++;
    endtask

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 500;
        seed = 1;
        samples = 0;
        unknown_bits = 0;

        repeat (10) @(posedge ref_clk);
        #1 rst_n = 1'b1;

        // Every address is read in turn, so each register reaches reg_rdata
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge ref_clk);
            #1;
            reg_addr = 4'(cycle);
            sense = 1'($urandom(seed) & 1);
            wide = cycle % 50 == 0;
            @(negedge ref_clk);
            #1 sample();
            @(negedge div);
            sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
