`timescale 1ns / 1ps

// Register block in the reference domain, with 1/N of the active profile.
// A rate word whose N lies outside 12.8 to 19.2 is refused and sets write_refused
// until the next accepted write. recip_n = round(2^21/N) is recomputed by a serial
// divider whenever the active profile's N changes, so it cannot disagree with N for
// longer than two 43-cycle divisions.
// lock_lost is sticky: a loss of an armed lock sets it, writing 1 to its bit of status
// clears it, and a loss in the same cycle as the clear leaves it set. Relock after a loss
// is on unless ctrl.relock_off is written 1. An accepted rate word pulses profile_written
// for its profile, and active_written when that profile is the one running.
module regs #(
    parameter logic [29:0] K_RESET       = 30'(2470 << 16),
    parameter logic [3:0]  MU_FAST_RESET = 4'd1,
    parameter logic [3:0]  MU_SLOW_RESET = 4'd4,
    parameter logic [3:0]  MU_TRACK_RESET = 4'd15
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */  // no register has bits 31:30
    input  logic [31:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] rdata,
    input  logic        locked,
    input  logic        lock_loss,
    input  logic        cal_fail,
    input  logic        band_fail,
    input  logic [4:0]  band,
    input  logic [3:0]  icp,
    input  logic [4:0]  trim,
    input  logic [2:0]  state,
    input  logic [29:0] k,
    output logic        enable,
    output logic        rate,
    output logic        relock_en,
    output logic        lms_en,
    output logic        trim_en,
    output logic [3:0]  mu_fast,
    output logic [3:0]  mu_slow,
    output logic [3:0]  mu_track,
    output logic [29:0] k_init,
    output logic        k_init_written,
    output logic        k_init_set,
    output logic [1:0]  profile_written,
    output logic        active_written,
    output logic [4:0]  nint,
    output logic [19:0] frac,
    output logic [17:0] recip_n
);

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] RATE_A = 4'd1;
    localparam logic [3:0] RATE_B = 4'd2;
    localparam logic [3:0] MU     = 4'd3;
    localparam logic [3:0] K_INIT = 4'd4;
    localparam logic [3:0] STATUS = 4'd8;
    localparam logic [3:0] K      = 4'd9;

    // N in units of 2^-20: 3.2 GHz and 4.8 GHz, which are also the limits 12.8 and 19.2
    localparam logic [24:0] N_MIN = {5'd12, 20'd838861};
    localparam logic [24:0] N_MAX = {5'd19, 20'd209715};

    localparam logic [17:0] RECIP_RESET =
        18'(((43'd1 << 42) + 43'(N_MIN)) / (43'(N_MIN) << 1));

    logic [24:0] rate_a, rate_b, active_n, divided_n;
    logic        write_refused, rate_write, rate_in_range, relock_off, lock_lost;

    // Writes
    assign rate_write      = we && (addr == RATE_A || addr == RATE_B);
    assign k_init_written  = we && addr == K_INIT;
    assign rate_in_range   = wdata[24:0] >= N_MIN && wdata[24:0] <= N_MAX;
    assign profile_written = {rate_write && rate_in_range && addr == RATE_B,
                              rate_write && rate_in_range && addr == RATE_A};
    assign active_written  = profile_written[rate];
    assign relock_en       = !relock_off;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            rate          <= 1'b0;
            lms_en        <= 1'b1;
            trim_en       <= 1'b1;
            relock_off    <= 1'b0;
            k_init_set    <= 1'b0;
            rate_a        <= N_MIN;
            rate_b        <= N_MAX;
            mu_fast       <= MU_FAST_RESET;
            mu_slow       <= MU_SLOW_RESET;
            mu_track      <= MU_TRACK_RESET;
            k_init        <= K_RESET;
            write_refused <= 1'b0;
        end else if (we) begin
            case (addr)
                CTRL:   {relock_off, trim_en, lms_en, rate, enable} <= wdata[4:0];
                RATE_A: if (rate_in_range) rate_a <= wdata[24:0];
                RATE_B: if (rate_in_range) rate_b <= wdata[24:0];
                MU:     {mu_track, mu_slow, mu_fast} <= wdata[11:0];
                K_INIT: begin
                    k_init     <= wdata[29:0];
                    k_init_set <= 1'b1;
                end
                default: ;
            endcase

            // Read-only and unused addresses leave the flag alone
            if (rate_write && !rate_in_range)
                write_refused <= 1'b1;
            else if (addr <= K_INIT)
                write_refused <= 1'b0;
        end
    end

    // Sticky loss of lock, write 1 to clear, a set in the same cycle wins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lock_lost <= 1'b0;
        else if (lock_loss)
            lock_lost <= 1'b1;
        else if (we && addr == STATUS && wdata[21])
            lock_lost <= 1'b0;
    end

    // Reciprocal of the active N
    logic        divide_start, divide_done, dividing;
    /* verilator lint_off UNUSEDSIGNAL */  // 2^21/N fits 18 bits for N from 12.8
    logic [42:0] quotient;
    /* verilator lint_on UNUSEDSIGNAL */

    assign active_n = rate ? rate_b : rate_a;
    assign {nint, frac} = active_n;

    divider #(
        .DIVIDEND_BITS (43),
        .DIVISOR_BITS  (26)
    ) reciprocal (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend ((43'd1 << 42) + 43'(divided_n)),
        .divisor  ({divided_n, 1'b0}),
        .quotient (quotient),
        .done     (divide_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divided_n    <= N_MIN;
            divide_start <= 1'b0;
            dividing     <= 1'b0;
            recip_n      <= RECIP_RESET;
        end else begin
            divide_start <= 1'b0;

            if (!dividing && active_n != divided_n) begin
                divided_n    <= active_n;
                divide_start <= 1'b1;
                dividing     <= 1'b1;
            end else if (divide_done) begin
                recip_n  <= quotient[17:0];
                dividing <= 1'b0;
            end
        end
    end

    // Reads
    always_comb begin
        case (addr)
            CTRL:    rdata = {27'd0, relock_off, trim_en, lms_en, rate, enable};
            RATE_A:  rdata = {7'd0, rate_a};
            RATE_B:  rdata = {7'd0, rate_b};
            MU:      rdata = {20'd0, mu_track, mu_slow, mu_fast};
            K_INIT:  rdata = {2'd0, k_init};
            STATUS:  rdata = {10'd0, lock_lost, state, trim, icp, band, write_refused, band_fail,
                              cal_fail, locked};
            K:       rdata = {2'd0, k};
            default: rdata = '0;
        endcase
    end

endmodule
