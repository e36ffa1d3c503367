`timescale 1ns / 1ps

// Band search around a behavioural ring, f = fastest * ratio^band at vdd/2
module tb_band_search #(
    parameter int unsigned CLOSE_COUNTS = 2
);

    localparam real TREF_NS = 4.0;

    logic        ref_clk = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b1;
    logic        start = 1'b0;
    logic        profile = 1'b0;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic [11:0] div_count;
    logic [4:0]  band;
    logic [11:0] window_count;
    logic        window_start, window_done, window_middle, long_window, band_fail, done;

    div_counter edges (
        .div (div), .div_rst_n (rst_n), .ref_clk (ref_clk), .ref_rst_n (rst_n),
        .count (div_count)
    );

    count_window window (
        .clk (ref_clk), .rst_n (rst_n), .start (window_start), .kvco_window (1'b0),
        .long_window (long_window),
        .div_count (div_count), .count (window_count), .middle (window_middle),
        .done (window_done)
    );

    band_search #(.CLOSE_COUNTS (CLOSE_COUNTS)) dut (
        .clk (ref_clk), .rst_n (rst_n), .enable (enable), .start (start), .profile (profile),
        .forget (2'b00),
        .nint (nint), .frac (frac), .window_count (window_count), .window_done (window_done),
        .window_middle (window_middle), .window_start (window_start),
        .long_window (long_window), .band (band),
        .band_fail (band_fail), .done (done)
    );

    real fastest_ghz, ratio, offset_ns;

    function automatic real ring_ghz(input integer code);
        return fastest_ghz * (ratio ** code);
    endfunction

    always #(TREF_NS / 2) ref_clk = ~ref_clk;
    // The ring starts offset_ns late, which shifts its phase against every count window
    initial begin
        if (!$value$plusargs("offset_ns=%f", offset_ns)) offset_ns = 0.0;
        #(offset_ns);
        forever #(nint / ring_ghz(band) / 2) div = ~div;
    end

    // One search at the given N; prints its figures with a suffix
    task automatic search(input integer profile_value, input integer nint_value,
                          input integer frac_value, input string suffix);
        real    n_ratio, target_ghz, best_error, error;
        integer nearest, cycles;

        profile = 1'(profile_value);
        nint = 5'(nint_value);
        frac = 20'(frac_value);
        n_ratio = nint_value + frac_value / 1048576.0;
        target_ghz = n_ratio / TREF_NS;
        nearest = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            error = ring_ghz(code) / target_ghz - 1.0;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                nearest = code;
            end
        end

        @(posedge ref_clk) start <= 1'b1;
        @(posedge ref_clk) start <= 1'b0;
        cycles = 1;
        while (!done && cycles < 5000) begin
            @(posedge ref_clk);
            cycles++;
        end

        $display("band%s = %0d", suffix, band);
        $display("nearest%s = %0d", suffix, nearest);
        $display("band_fail%s = %0d", suffix, band_fail);
        $display("error_pct%s = %.3f", suffix, 100.0 * (ring_ghz(band) / target_ghz - 1.0));
        $display("cycles%s = %0d", suffix, cycles);
    endtask

    integer abandon_at;

    initial begin
        if (!$value$plusargs("fastest=%f", fastest_ghz)) fastest_ghz = 5.2;
        if (!$value$plusargs("ratio=%f", ratio)) ratio = 0.984;
        nint = 5'd12;
        frac = 20'd0;

        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (3) @(posedge ref_clk);

        // A search for A left `abandon_at` cycles in, as a write of enable 0 with rate 1 does
        if ($value$plusargs("abandon_at=%d", abandon_at)) begin
            profile = 1'b0;
            nint = 5'd12;
            frac = 20'd838861;
            @(posedge ref_clk) start <= 1'b1;
            @(posedge ref_clk) start <= 1'b0;
            repeat (abandon_at) @(posedge ref_clk);
            enable <= 1'b0;
            nint <= 5'd19;
            frac <= 20'd209715;
            repeat (2000) @(posedge ref_clk);
            enable <= 1'b1;
        end

        // 3.2 GHz, 4.8 GHz, then 3.2 GHz again from its stored band
        search(0, 12, 838861, "_a");
        search(1, 19, 209715, "_b");
        search(0, 12, 838861, "_again");
        $finish;
    end

endmodule
