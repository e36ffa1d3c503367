`timescale 1ns / 1ps

// Register writes: a rate word, refused or accepted, then 1/N of the active profile
module tb_regs;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [31:0] wdata = 32'd0;
    logic [31:0] rdata;
    logic        enable, rate, lms_en, trim_en, relock_en, active_written, lock_loss = 1'b0;
    logic [1:0]  profile_written;
    integer      written_a = 0, written_b = 0, written_active = 0;
    logic [3:0]  mu_fast, mu_slow, mu_track;
    logic [29:0] k_init;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic [17:0] recip_n;

    regs dut (
        .clk (clk), .rst_n (rst_n), .we (we), .addr (addr), .wdata (wdata), .rdata (rdata),
        .locked (1'b0), .lock_loss (lock_loss), .cal_fail (1'b0), .band_fail (1'b0), .band (5'd7), .icp (4'd9),
        .trim (5'd16), .state (3'd5), .k (30'd12345),
        .enable (enable), .rate (rate), .relock_en (relock_en), .lms_en (lms_en),
        .trim_en (trim_en), .mu_fast (mu_fast), .mu_slow (mu_slow), .mu_track (mu_track), .k_init (k_init),
        .k_init_written (), .k_init_set (), .profile_written (profile_written),
        .active_written (active_written),
        .nint (nint), .frac (frac), .recip_n (recip_n)
    );

    always #2 clk = ~clk;

    always @(posedge clk) if (rst_n) begin
        written_a      += profile_written[0];
        written_b      += profile_written[1];
        written_active += active_written;
    end

    // One reference cycle of lock_loss, optionally in the cycle of a write of 1 to its bit
    task automatic loss(input logic with_clear);
        @(posedge clk) #1;
        lock_loss = 1'b1;
        if (with_clear) begin
            we = 1'b1;
            addr = 4'd8;
            wdata = 32'd1 << 21;
        end
        @(posedge clk) #1;
        lock_loss = 1'b0;
        we = 1'b0;
    endtask

    // The sticky loss-of-lock bit, relock_off and the profile write pulses
    task automatic sticky_run();
        logic [31:0] word;
        $display("relock_at_reset = %0d", relock_en);
        write(4'd0, 32'hD);
        $display("relock_after_ctrl = %0d", relock_en);
        loss(1'b0);
        read(4'd8, word);
        $display("lost_set = %0d", word[21]);
        write(4'd3, 32'h41);
        write(4'd8, 32'hFFDF_FFFF);
        read(4'd8, word);
        $display("lost_after_writes = %0d", word[21]);
        write(4'd8, 32'd1 << 21);
        read(4'd8, word);
        $display("lost_after_clear = %0d", word[21]);
        loss(1'b1);
        read(4'd8, word);
        $display("lost_set_wins = %0d", word[21]);
        write(4'd0, 32'h1D);
        read(4'd0, word);
        $display("relock_after_off = %0d", relock_en);
        $display("ctrl_read = %0d", word);
        write(4'd1, 32'h0100_0000);
        write(4'd2, 32'h0110_0000);
        write(4'd2, 32'h0190_0000);
        $display("written_a = %0d", written_a);
        $display("written_b = %0d", written_b);
        $display("written_active = %0d", written_active);
        $finish;
    endtask

    task automatic write(input logic [3:0] address, input logic [31:0] data);
        @(posedge clk) #1;
        we = 1'b1;
        addr = address;
        wdata = data;
        @(posedge clk) #1;
        we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [31:0] data);
        addr = address;
        #0.1 data = rdata;
    endtask

    integer      profile, word;
    logic [31:0] previous, now, status;

    initial begin
        if (!$value$plusargs("profile=%d", profile)) profile = 0;
        if (!$value$plusargs("word=%d", word)) word = 32'h0105_0000;

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        if ($test$plusargs("sticky")) sticky_run();
        repeat (60) @(posedge clk);
        $display("recip_reset = %0d", recip_n);

        // Step sizes at reset and after a write of all three
        read(4'd3, now);
        $display("mu_reset = %0d", now);
        write(4'd3, 32'hFFFF_F9A2);
        read(4'd3, now);
        $display("mu_read = %0d", now);
        $display("mu_ports = %0d", {mu_track, mu_slow, mu_fast});
        write(4'd3, 32'hF41);

        // The chosen profile is made active, then given the word
        write(4'd0, {28'd0, 2'b11, 1'(profile), 1'b1});
        read(4'(1 + profile), previous);
        write(4'(1 + profile), word);
        read(4'd8, status);
        read(4'(1 + profile), now);
        $display("write_refused = %0d", status[3]);
        $display("changed = %0d", now != previous);
        repeat (100) @(posedge clk);
        #1;
        $display("rate = %0d", rate);
        $display("n_word = %0d", {nint, frac});
        $display("recip_n = %0d", recip_n);

        // A read-only address leaves the flag as it is, an accepted write clears it
        write(4'd9, 32'd0);
        read(4'd8, status);
        $display("refused_after_read_only = %0d", status[3]);
        write(4'd3, 32'h41);
        read(4'd8, status);
        $display("refused_after_accepted = %0d", status[3]);
        $display("status = %0d", status);
        read(4'd9, now);
        $display("k = %0d", now);
        $finish;
    end

endmodule
