`timescale 1ns / 1ps

// vista_logic start-up and rate change with a behavioural ring and an ideal closed loop
module tb_vista_logic_sequence;

    logic ref_clk = 1'b0, rst_n = 1'b0, sense = 1'b0, wide = 1'b0;
    logic reg_we = 1'b0, ring = 1'b0, ref_late;
    logic [3:0] reg_addr = 4'd8;
    logic [31:0] reg_wdata = 32'd0, reg_rdata;
    logic [4:0] p, band, trim;
    logic [9:0] code;
    logic [3:0] icp;
    logic [1:0] pre;
    logic wide_clear, locked, cal_fail, band_fail, div;

    vista_logic dut (.*);

    always #2 ref_clk = ~ref_clk;

    // Ring at pre's voltage, f = 5.2 GHz * 0.984^band * (1 + gain * (vctrl/vdd - 0.5))
    real gain, level;

    always @(pre)
        level = pre == 2'd1 ? 0.3 : pre == 2'd3 ? 0.65 : 0.5;

    always begin
        if (!rst_n || pre == 2'd0)
            #2 ring = ~ring;
        else
            #(dut.nint / (5.2 * (0.984 ** band) * (1.0 + gain * (level - 0.5))) / 2) ring = ~ring;
    end

    // Closed loop: div sits 0.5 ns after ref
    always @(ref_clk) ref_late <= #0.5 ref_clk;
    assign div = pre == 2'd0 ? ref_late : ring;

    // PFD: wide on every cycle when asked, held until cleared
    integer wide_always, seed, cycle;

    always @(posedge ref_clk) begin
        sense <= 1'($urandom(seed) & 1);
        if (wide_always != 0) wide <= #0.2 1'b1;
    end

    always @(posedge wide_clear) wide <= #0.05 1'b0;

    integer close_cycle, track_cycle, lock_cycle;
    logic [29:0] k_before, k_close, k_after_write = '0;
    integer k_written;

    task automatic run_until_track(input integer limit);
        logic [2:0] state;
        close_cycle = -1;
        track_cycle = -1;
        lock_cycle = -1;
        for (int count = 0; count < limit; count++) begin
            @(posedge ref_clk);
            cycle++;
            state = dut.state;
            if (state == 3'd4 && close_cycle < 0) begin
                close_cycle = count;
                k_close = dut.k;
            end
            if (close_cycle >= 0 && state == 3'd5 && track_cycle < 0) track_cycle = count;
            if (close_cycle >= 0 && locked && lock_cycle < 0) lock_cycle = count;
        end
    endtask

    task automatic report(input string suffix);
        $display("close%s = %0d", suffix, close_cycle);
        $display("track%s = %0d", suffix, track_cycle);
        $display("lock%s = %0d", suffix, lock_cycle);
        $display("band%s = %0d", suffix, band);
        $display("icp%s = %0d", suffix, icp);
        $display("cal_fail%s = %0d", suffix, cal_fail);
    endtask

    initial begin
        if (!$value$plusargs("gain=%f", gain)) gain = 0.34;
        if (!$value$plusargs("wide_always=%d", wide_always)) wide_always = 0;
        seed = 1;
        cycle = 0;
        level = 0.5;

        repeat (10) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        run_until_track(3500);
        report("_a");

        // k_init written in TRACK takes effect at the next close, not at once
        if ($value$plusargs("k_write=%d", k_written)) begin
            @(posedge ref_clk) #1;
            reg_addr = 4'd4;
            reg_wdata = 32'(k_written);
            reg_we = 1'b1;
            @(posedge ref_clk) #1;
            reg_we = 1'b0;
            reg_addr = 4'd8;
            repeat (100) @(posedge ref_clk);
            k_after_write = dut.k;
        end

        // Switch to profile B, 4.8 GHz, keeping K
        @(posedge ref_clk) #1;
        k_before = dut.k;
        reg_addr = 4'd0;
        reg_wdata = 32'b1111;
        reg_we = 1'b1;
        @(posedge ref_clk) #1;
        reg_we = 1'b0;
        reg_addr = 4'd8;
        run_until_track(2500);
        report("_b");
        $display("k_before = %0d", k_before);
        $display("k_close = %0d", k_close);
        $display("k_init = %0d", dut.k_register);
        $display("k_after_write = %0d", k_after_write);
        $finish;
    end

endmodule
