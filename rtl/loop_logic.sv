`timescale 1ns / 1ps

// Loop logic on the divider clock: MASH, DTC code with sign-LMS, and pump trim.
// The sense flip-flop at the PFD changes on the reference edge, close to the
// rising div edge, so it is sampled here on the falling edge and the LMS and
// trim read it half a cycle later. LMS waits for the trim to settle when both
// are enabled. hold freezes both after a held lock is lost, and clipped reports a
// clipped DTC code to lock detection.
module loop_logic #(
    parameter int unsigned MU_CYCLES     = 2000,
    parameter logic [29:0] K_RESET       = 30'(5000 << 16),
    parameter logic [17:0] RECIP_N_RESET = 18'd131072,
    parameter int unsigned TRIM_WINDOW   = 64,
    parameter int unsigned REVERSALS     = 3,
    parameter logic [4:0]  TRIM_RESET    = 5'd16
) (
    input  logic        div,
    input  logic        rst_n,
    input  logic        sense,
    input  logic        mash_en,
    input  logic        trim_en,
    input  logic        lms_en,
    input  logic        hold,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [17:0] recip_n,
    input  logic [29:0] k_init,
    input  logic [4:0]  trim_init,
    input  logic [3:0]  mu_fast,
    input  logic [3:0]  mu_slow,
    input  logic [3:0]  mu_track,
    output logic [4:0]  p,
    output logic [9:0]  code,
    output logic [4:0]  trim,
    output logic [29:0] k,
    output logic        trim_settled,
    output logic        clipped,
    output logic        cal_fail
);

    logic               sense_held;
    logic signed [20:0] phi;
    logic signed [20:0] phi_dtc;
    logic               lms_run;

    // Sense capture
    always_ff @(negedge div or negedge rst_n) begin
        if (!rst_n)
            sense_held <= 1'b0;
        else
            sense_held <= sense;
    end

    // The divider takes a new p one cycle after it is written, so the residue
    // that matches the next div edge is the one registered an edge earlier.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            phi_dtc <= '0;
        else
            phi_dtc <= phi;
    end

    assign lms_run = lms_en && (trim_settled || !trim_en);

    mash11 mash (
        .div    (div),
        .rst_n  (rst_n),
        .enable (mash_en),
        .nint   (nint),
        .frac   (frac),
        .p      (p),
        .phi    (phi)
    );

    dtc_lms #(
        .MU_CYCLES     (MU_CYCLES),
        .K_RESET       (K_RESET),
        .RECIP_N_RESET (RECIP_N_RESET)
    ) lms (
        .div        (div),
        .rst_n      (rst_n),
        .enable     (lms_run),
        .freeze     (hold),
        .sense_held (sense_held),
        .phi_next   (phi),
        .phi        (phi_dtc),
        .recip_n    (recip_n),
        .k_init     (k_init),
        .mu_fast    (mu_fast),
        .mu_slow    (mu_slow),
        .mu_track   (mu_track),
        .code       (code),
        .k          (k),
        .clipped    (clipped),
        .cal_fail   (cal_fail)
    );

    pump_trim #(
        .WINDOW     (TRIM_WINDOW),
        .REVERSALS  (REVERSALS),
        .TRIM_RESET (TRIM_RESET)
    ) pump (
        .div        (div),
        .rst_n      (rst_n),
        .enable     (trim_en),
        .freeze     (hold),
        .sense_held (sense_held),
        .trim_init  (trim_init),
        .trim       (trim),
        .settled    (trim_settled)
    );

endmodule
