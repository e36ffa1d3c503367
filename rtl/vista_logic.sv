`timescale 1ns / 1ps

// Logic top: loop logic on div, control logic on the reference clock.
// Each domain has its own reset, asserted with rst_n and released on its own clock.
// Div counts reach the reference domain in Gray code, enables and the hold after a lost
// lock reach the div domain through two-flop synchronisers, a clipped code comes back
// through another, and the buses in either direction (profile, 1/N, K preset, mu one way,
// K and trim the other) go through toggle handshakes.
module vista_logic #(
    parameter int unsigned BIAS_CYCLES       = 125,
    parameter int unsigned SETTLE_CYCLES     = 25,
    parameter int unsigned BAND_COUNT_CYCLES = 64,
    // Two 128-cycle counts know the ring's gain to about 6% at 4.8 GHz, inside the bandwidth's
    // 2.5 to 6 MHz, and leave room for the lock flag inside 10 us
    parameter int unsigned KVCO_COUNT_CYCLES = 128,
    parameter int unsigned COMPARE_CYCLES    = 256,
    parameter int unsigned CAL_NUMERATOR     = 272,
    parameter int unsigned CALIBRATE_DELAY   = 500,
    // 2*W/(LOCK_CYCLES*Tref) <= 100 ppm with the widest wide threshold W = 220 ps (210 ps
    // at ss, known to 10 ps) and Tref = 4 ns
    parameter int unsigned LOCK_CYCLES       = 1100,
    parameter int unsigned WIDE_RUN          = 4,
    parameter int unsigned RECOVERY_CYCLES   = 256,
    parameter int unsigned QUIET_CYCLES      = 32,
    parameter int unsigned MU_CYCLES         = 2000,
    // K before the first band search, the typical DTC's gain, 4 ns over 1.62 ps a code
    parameter logic [29:0] K_RESET           = 30'(2470 << 16),
    // K preset from the band found at N: K_BASE + N*(K_PER_N + K_PER_N_BAND*band)/256,
    // fitted to the DTC's gain over the codes in use against the band picked at N = 12.8,
    // 14, 16.3, 18 and 19.2 in the block records at tt, ss and ff, within 3.3%
    parameter int          K_BASE            = -431,
    parameter int unsigned K_PER_N           = 24914,
    parameter int unsigned K_PER_N_BAND      = 2104,
    parameter int unsigned TRIM_WINDOW       = 64,
    parameter int unsigned REVERSALS         = 3,
    parameter logic [4:0]  TRIM_RESET        = 5'd16
) (
    input  logic        ref_clk,
    input  logic        div,
    input  logic        rst_n,
    input  logic        sense,
    input  logic        wide,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [4:0]  p,
    output logic [9:0]  code,
    output logic [4:0]  band,
    output logic [3:0]  icp,
    output logic [4:0]  trim,
    output logic [1:0]  pre,
    output logic        wide_clear,
    output logic        locked,
    output logic        cal_fail,
    output logic        band_fail
);

    localparam logic [3:0]  MU_FAST_RESET = 4'd1;
    localparam logic [3:0]  MU_SLOW_RESET = 4'd4;
    localparam logic [3:0]  MU_TRACK_RESET = 4'd15;
    localparam logic [17:0] RECIP_N_RESET = 18'd163840;

    logic ref_rst_n, div_rst_n;

    // Resets
    reset_sync ref_reset (.clk (ref_clk), .rst_n (rst_n), .rst_sync_n (ref_rst_n));
    reset_sync div_reset (.clk (div),     .rst_n (rst_n), .rst_sync_n (div_rst_n));

    // Registers
    logic        enable, rate, lms_allowed, trim_allowed, relock_en, active_written;
    logic        lock_loss, k_set;
    logic [1:0]  profile_written;
    logic [3:0]  mu_fast, mu_slow, mu_track;
    logic [29:0] k_register, k_readback, k_kept, k_init, k_guess;
    logic [4:0]  nint, trim_readback;
    logic [19:0] frac;
    logic [17:0] recip_n;
    logic [2:0]  state;
    logic        kvco_fail, lms_fail_div, lms_fail, fail_held, detector_locked, k_written;

    regs #(
        .K_RESET       (K_RESET),
        .MU_FAST_RESET (MU_FAST_RESET),
        .MU_SLOW_RESET (MU_SLOW_RESET),
        .MU_TRACK_RESET (MU_TRACK_RESET)
    ) registers (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .we             (reg_we),
        .addr           (reg_addr),
        .wdata          (reg_wdata),
        .rdata          (reg_rdata),
        .locked         (locked),
        .lock_loss      (lock_loss),
        .cal_fail       (cal_fail),
        .band_fail      (band_fail),
        .band           (band),
        .icp            (icp),
        .trim           (trim_readback),
        .state          (state),
        .k              (k_readback),
        .enable         (enable),
        .rate           (rate),
        .relock_en      (relock_en),
        .lms_en         (lms_allowed),
        .trim_en        (trim_allowed),
        .mu_fast        (mu_fast),
        .mu_slow        (mu_slow),
        .mu_track       (mu_track),
        .k_init         (k_register),
        .k_init_written (k_written),
        .k_init_set     (k_set),
        .profile_written(profile_written),
        .active_written (active_written),
        .nint           (nint),
        .frac           (frac),
        .recip_n        (recip_n)
    );

    // Div edge count
    logic [11:0] div_count;

    div_counter edges (
        .div       (div),
        .div_rst_n (div_rst_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .count     (div_count)
    );

    // Sequence and calibration
    logic       band_start, band_en, band_done, kvco_en, kvco_start, kvco_done;
    logic       mash_en, calibrate_en, lock_en, rerun;
    logic [1:0] kvco_pre;

    sequencer #(
        .BIAS_CYCLES     (BIAS_CYCLES),
        .CALIBRATE_DELAY (CALIBRATE_DELAY)
    ) sequence_control (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (enable),
        .rate         (rate),
        .restart      (active_written),
        .rerun        (rerun),
        .band_done    (band_done),
        .kvco_done    (kvco_done),
        .kvco_pre     (kvco_pre),
        .state        (state),
        .band_start   (band_start),
        .band_en      (band_en),
        .kvco_en      (kvco_en),
        .kvco_start   (kvco_start),
        .pre          (pre),
        .mash_en      (mash_en),
        .calibrate_en (calibrate_en),
        .lock_en      (lock_en)
    );

    // Band search and the Kvco count never run together, so they share one count window
    logic        band_window_start, band_long_window, kvco_window_start, window_done;
    logic        window_middle;
    logic [11:0] window_count;

    count_window #(
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .SHORT_CYCLES  (BAND_COUNT_CYCLES),
        .KVCO_CYCLES   (KVCO_COUNT_CYCLES),
        .LONG_CYCLES   (COMPARE_CYCLES)
    ) window (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (band_window_start || kvco_window_start),
        .kvco_window (kvco_en),
        .long_window (band_long_window),
        .div_count   (div_count),
        .count       (window_count),
        .middle      (window_middle),
        .done        (window_done)
    );

    band_search #(
        .COUNT_CYCLES (BAND_COUNT_CYCLES),
        .LONG_CYCLES  (COMPARE_CYCLES)
    ) search (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (band_en),
        .start         (band_start),
        .profile       (rate),
        .forget        (profile_written),
        .nint          (nint),
        .frac          (frac),
        .window_count  (window_count),
        .window_done   (window_done),
        .window_middle (window_middle),
        .window_start  (band_window_start),
        .long_window   (band_long_window),
        .band          (band),
        .band_fail     (band_fail),
        .done          (band_done)
    );

    kvco_cal #(
        .CAL_NUMERATOR (CAL_NUMERATOR)
    ) bandwidth (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (kvco_en),
        .start        (kvco_start),
        .window_count (window_count),
        .window_done  (window_done),
        .window_start (kvco_window_start),
        .pre          (kvco_pre),
        .icp          (icp),
        .cal_fail     (kvco_fail),
        .done         (kvco_done)
    );

    logic clipped_div, clipped, evidence, hold;

    synchroniser clip_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .in    (clipped_div),
        .out   (clipped)
    );

    lock_detect #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .WIDE_RUN    (WIDE_RUN)
    ) lock (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (lock_en),
        .wide       (wide),
        .clip       (clipped),
        .div_count  (div_count),
        .wide_clear (wide_clear),
        .evidence   (evidence),
        .locked     (detector_locked)
    );

    lock_monitor #(
        .RECOVERY_CYCLES (RECOVERY_CYCLES),
        .QUIET_CYCLES    (QUIET_CYCLES),
        .LOCK_CYCLES     (LOCK_CYCLES)
    ) loss (
        .clk       (ref_clk),
        .rst_n     (ref_rst_n),
        .enable    (lock_en),
        .fail      (fail_held || band_fail),
        .relock_en (relock_en),
        .locked    (locked),
        .evidence  (evidence),
        .hold      (hold),
        .lost      (lock_loss),
        .rerun     (rerun)
    );

    // A failed calibration holds cal_fail and keeps locked low until reset
    synchroniser lms_fail_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .in    (lms_fail_div),
        .out   (lms_fail)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fail_held <= 1'b0;
        else if (kvco_fail || lms_fail)
            fail_held <= 1'b1;
    end

    assign cal_fail = fail_held;
    assign locked   = detector_locked && !fail_held;

    // K preset: the estimate from the band found at N, or k_init once it has been written.
    // K from LMS is kept over a rerun: once LMS has run, the preset is the last K seen
    // until k_init is written again. A write in TRACK stops that capture until LMS next
    // stops, so the written K is the preset at the next close and not the running K.
    logic k_kept_valid, k_pending;

    k_estimate #(
        .K_BASE       (K_BASE),
        .K_PER_N      (K_PER_N),
        .K_PER_N_BAND (K_PER_N_BAND),
        .K_RESET      (K_RESET)
    ) gain_guess (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .nint  (nint),
        .frac  (frac),
        .band  (band),
        .k     (k_guess)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            k_kept       <= K_RESET;
            k_kept_valid <= 1'b0;
            k_pending    <= 1'b0;
        end else if (k_written) begin
            k_kept_valid <= 1'b0;
            k_pending    <= 1'b1;
        end else if (!calibrate_en) begin
            k_kept_valid <= k_kept_valid && enable;
            k_pending    <= 1'b0;
        end else if (lms_allowed && !k_pending) begin
            k_kept       <= k_readback;
            k_kept_valid <= 1'b1;
        end
    end

    assign k_init = k_kept_valid ? k_kept : k_set ? k_register : k_guess;

    // Reference to div domain
    localparam int PROFILE_BITS = 5 + 20 + 18 + 30 + 4 + 4 + 4;

    logic [4:0]  div_nint;
    logic [19:0] div_frac;
    logic [17:0] div_recip_n;
    logic [29:0] div_k_init;
    logic [3:0]  div_mu_fast, div_mu_slow, div_mu_track;
    logic        div_mash_en, div_trim_en, div_lms_en, div_hold;

    bus_sync #(
        .WIDTH (PROFILE_BITS),
        .RESET ({5'd12, 20'd838861, RECIP_N_RESET, K_RESET, MU_FAST_RESET, MU_SLOW_RESET,
                 MU_TRACK_RESET})
    ) profile_crossing (
        .source_clk        (ref_clk),
        .source_rst_n      (ref_rst_n),
        .source_data       ({nint, frac, recip_n, k_init, mu_fast, mu_slow, mu_track}),
        .destination_clk   (div),
        .destination_rst_n (div_rst_n),
        .destination_data  ({div_nint, div_frac, div_recip_n, div_k_init, div_mu_fast,
                             div_mu_slow, div_mu_track})
    );

    synchroniser #(.WIDTH (4)) enable_crossing (
        .clk   (div),
        .rst_n (div_rst_n),
        .in    ({mash_en, calibrate_en && trim_allowed, calibrate_en && lms_allowed, hold}),
        .out   ({div_mash_en, div_trim_en, div_lms_en, div_hold})
    );

    // Div to reference domain
    logic [29:0] k;

    bus_sync #(
        .WIDTH (35),
        .RESET ({K_RESET, TRIM_RESET})
    ) readback_crossing (
        .source_clk        (div),
        .source_rst_n      (div_rst_n),
        .source_data       ({k, trim}),
        .destination_clk   (ref_clk),
        .destination_rst_n (ref_rst_n),
        .destination_data  ({k_readback, trim_readback})
    );

    // Loop logic
    loop_logic #(
        .MU_CYCLES     (MU_CYCLES),
        .K_RESET       (K_RESET),
        .RECIP_N_RESET (RECIP_N_RESET),
        .TRIM_WINDOW   (TRIM_WINDOW),
        .REVERSALS     (REVERSALS),
        .TRIM_RESET    (TRIM_RESET)
    ) loop (
        .div          (div),
        .rst_n        (div_rst_n),
        .sense        (sense),
        .mash_en      (div_mash_en),
        .trim_en      (div_trim_en),
        .lms_en       (div_lms_en),
        .hold         (div_hold),
        .nint         (div_nint),
        .frac         (div_frac),
        .recip_n      (div_recip_n),
        .k_init       (div_k_init),
        .trim_init    (TRIM_RESET),
        .mu_fast      (div_mu_fast),
        .mu_slow      (div_mu_slow),
        .mu_track     (div_mu_track),
        .p            (p),
        .code         (code),
        .trim         (trim),
        .k            (k),
        /* verilator lint_off PINCONNECTEMPTY */  // LMS waits for it inside loop_logic
        .trim_settled (),
        /* verilator lint_on PINCONNECTEMPTY */
        .clipped      (clipped_div),
        .cal_fail     (lms_fail_div)
    );

endmodule
