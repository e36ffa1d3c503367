`timescale 1ns / 1fs

// Lock detection with a held wide flag and a div that may run off frequency
module tb_lock_detect;

    localparam real TREF_NS = 4.0;

    logic        ref_clk = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        wide = 1'b0;
    logic [11:0] div_count;
    logic        wide_clear, locked, clip = 1'b0;

    div_counter edges (
        .div (div), .div_rst_n (rst_n), .ref_clk (ref_clk), .ref_rst_n (rst_n),
        .count (div_count)
    );

    lock_detect dut (
        .clk (ref_clk), .rst_n (rst_n), .enable (enable), .wide (wide), .clip (clip),
        .div_count (div_count), .wide_clear (wide_clear), .evidence (), .locked (locked)
    );

    real    ppm, start_ps, window_ps, overlap_ps;
    integer wide_every, wide_from, wide_run, clip_from, clip_run, cycles, pfd_cycle;
    integer lock_cycle, loss_cycle, clears, clear_rise_errors, clear_fall_errors;

    always #(TREF_NS / 2) ref_clk = ~ref_clk;

    // Div due 1 ns after ref, starting start_ps away from that and off by ppm
    initial begin
        if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
        if (!$value$plusargs("start=%f", start_ps)) start_ps = 0.0;
        #(1.0 + start_ps / 1000.0);
        forever #(TREF_NS * (1.0 + ppm * 1e-6) / 2) div = ~div;
    end

    // Tri-state PFD against ref delayed by 1 ns: the first edge sets UP or DN, the second
    // sets the other, both clear overlap_ps later, and an edge during that clear is lost.
    // wide is set when UP or DN has run alone for window_ps, and held until cleared.
    logic   refd = 1'b0, up = 1'b0, dn = 1'b0, clearing = 1'b0;
    integer pulse = 0;

    always @(ref_clk) refd <= #1.0 ref_clk;

    always @(posedge refd) if (enable && !clearing) up = 1'b1;
    always @(posedge div) if (enable && !clearing) dn = 1'b1;

    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            clearing = 1'b1;
            pulse++;
            #(overlap_ps / 1000.0);
            up = 1'b0;
            dn = 1'b0;
            clearing = 1'b0;
        end
    end

    always @(posedge up or posedge dn) begin : alone
        integer seen;
        seen = pulse;
        if (up ^ dn) begin
            #(window_ps / 1000.0);
            if (pulse == seen && (up ^ dn)) wide = 1'b1;
        end
    end

    // Forced wide cycles
    always @(posedge ref_clk) begin
        #1.5;
        if (enable && ((wide_every > 0 && pfd_cycle % wide_every == wide_every - 1)
                       || (pfd_cycle >= wide_from && pfd_cycle < wide_from + wide_run)))
            wide = 1'b1;
        if (enable) pfd_cycle++;
    end

    always @(posedge wide_clear) wide <= #0.05 1'b0;

    // A clipped code, as the synchroniser hands it over, for clip_run cycles
    always @(posedge ref_clk)
        clip <= #0.1 enable && pfd_cycle >= clip_from && pfd_cycle < clip_from + clip_run;

    // The clear must rise on a falling ref edge and fall on a rising one
    always @(posedge wide_clear) begin
        clears++;
        if (ref_clk !== 1'b0) clear_rise_errors++;
    end

    always @(negedge wide_clear)
        if (rst_n && ref_clk !== 1'b1) clear_fall_errors++;

    always @(posedge ref_clk) begin
        if (locked && lock_cycle < 0) lock_cycle = pfd_cycle;
        if (!locked && lock_cycle >= 0 && loss_cycle < 0) loss_cycle = pfd_cycle;
    end

    initial begin
        if (!$value$plusargs("wide_every=%d", wide_every)) wide_every = 0;
        if (!$value$plusargs("wide_from=%d", wide_from)) wide_from = 1 << 30;
        if (!$value$plusargs("wide_run=%d", wide_run)) wide_run = 0;
        if (!$value$plusargs("clip_from=%d", clip_from)) clip_from = 1 << 30;
        if (!$value$plusargs("clip_run=%d", clip_run)) clip_run = 0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 3000;
        if (!$value$plusargs("window=%f", window_ps)) window_ps = 150.0;
        if (!$value$plusargs("overlap=%f", overlap_ps)) overlap_ps = 86.0;
        lock_cycle = -1;
        loss_cycle = -1;
        clears = 0;
        clear_rise_errors = 0;
        clear_fall_errors = 0;
        pfd_cycle = 0;

        repeat (3) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge ref_clk);
        enable <= 1'b1;

        repeat (cycles) @(posedge ref_clk);

        $display("lock_cycle = %0d", lock_cycle);
        $display("loss_cycle = %0d", loss_cycle);
        $display("clears = %0d", clears);
        $display("clear_rise_errors = %0d", clear_rise_errors);
        $display("clear_fall_errors = %0d", clear_fall_errors);
        $finish;
    end

endmodule
