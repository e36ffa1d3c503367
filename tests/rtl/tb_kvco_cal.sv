`timescale 1ns / 1ps

// Kvco counts around a behavioural ring, f = f_mid * (1 + gain * (vctrl/vdd - 0.5))
module tb_kvco_cal;

    logic        ref_clk = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        start = 1'b0;
    logic [11:0] div_count;
    logic [1:0]  pre;
    logic [3:0]  icp;
    logic [11:0] window_count;
    logic        window_start, window_done, cal_fail, done;

    div_counter edges (
        .div (div), .div_rst_n (rst_n), .ref_clk (ref_clk), .ref_rst_n (rst_n),
        .count (div_count)
    );

    count_window window (
        .clk (ref_clk), .rst_n (rst_n), .start (window_start), .kvco_window (1'b1),
        .long_window (1'b0),
        .div_count (div_count), .count (window_count), .done (window_done)
    );

    kvco_cal dut (
        .clk (ref_clk), .rst_n (rst_n), .enable (enable), .start (start),
        .window_count (window_count), .window_done (window_done),
        .window_start (window_start), .pre (pre), .icp (icp), .cal_fail (cal_fail),
        .done (done)
    );

    real    mid_ghz, gain, level;
    integer nint, cycles;

    always @(pre)
        level = pre == 2'd1 ? 0.3 : pre == 2'd3 ? 0.65 : 0.5;

    always #2 ref_clk = ~ref_clk;
    always #(nint / (mid_ghz * (1.0 + gain * (level - 0.5))) / 2) div = ~div;

    initial begin
        if (!$value$plusargs("mid=%f", mid_ghz)) mid_ghz = 4.0;
        if (!$value$plusargs("gain=%f", gain)) gain = 0.34;
        if (!$value$plusargs("nint=%d", nint)) nint = 16;
        level = 0.5;

        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        enable <= 1'b1;
        @(posedge ref_clk) start <= 1'b1;
        @(posedge ref_clk) start <= 1'b0;
        cycles = 1;
        while (!done && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
        end

        $display("delta = %0d", dut.delta);
        $display("icp = %0d", icp);
        $display("cal_fail = %0d", cal_fail);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
