`timescale 1ns / 1ps

// Simulation wrapper for the model harness, not product logic: DIES copies of vista_logic on
// one reference clock and reset, so that mismatch dies share one simulator. Die d owns bits
// [d*W +: W] of every vector, where W is the width of that port on vista_logic.
module vista_dies #(
    parameter int DIES = 10
) (
    input  logic                 ref_clk,
    input  logic                 rst_n,
    input  logic [DIES-1:0]      div,
    input  logic [DIES-1:0]      sense,
    input  logic [DIES-1:0]      wide,
    input  logic [DIES-1:0]      reg_we,
    input  logic [4*DIES-1:0]    reg_addr,
    input  logic [32*DIES-1:0]   reg_wdata,
    output logic [32*DIES-1:0]   reg_rdata,
    output logic [5*DIES-1:0]    p,
    output logic [10*DIES-1:0]   code,
    output logic [5*DIES-1:0]    band,
    output logic [4*DIES-1:0]    icp,
    output logic [5*DIES-1:0]    trim,
    output logic [2*DIES-1:0]    pre,
    output logic [DIES-1:0]      wide_clear,
    output logic [DIES-1:0]      locked,
    output logic [DIES-1:0]      cal_fail,
    output logic [DIES-1:0]      band_fail,
    output logic [3*DIES-1:0]    state,
    output logic [DIES-1:0]      lock_lost,
    output logic [DIES-1:0]      hold
);

    for (genvar d = 0; d < DIES; d++) begin : die
        vista_logic core (
            .ref_clk    (ref_clk),
            .div        (div[d]),
            .rst_n      (rst_n),
            .sense      (sense[d]),
            .wide       (wide[d]),
            .reg_we     (reg_we[d]),
            .reg_addr   (reg_addr[4*d +: 4]),
            .reg_wdata  (reg_wdata[32*d +: 32]),
            .reg_rdata  (reg_rdata[32*d +: 32]),
            .p          (p[5*d +: 5]),
            .code       (code[10*d +: 10]),
            .band       (band[5*d +: 5]),
            .icp        (icp[4*d +: 4]),
            .trim       (trim[5*d +: 5]),
            .pre        (pre[2*d +: 2]),
            .wide_clear (wide_clear[d]),
            .locked     (locked[d]),
            .cal_fail   (cal_fail[d]),
            .band_fail  (band_fail[d])
        );

        // Logged beside the ports
        assign state[3*d +: 3] = core.state;
        assign lock_lost[d]    = core.registers.lock_lost;
        assign hold[d]         = core.hold;
    end

endmodule
