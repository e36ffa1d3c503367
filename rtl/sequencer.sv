`timescale 1ns / 1ps

// Start-up and rate-change sequence in the reference domain.
// After the bias settles with the filter at vdd/2, band search and the Kvco count run
// open loop, then the loop is closed with the MASH on. Pump trim and LMS are enabled
// CALIBRATE_DELAY cycles later whatever lock detection says, because with K far off
// the PFD window can fire on every cycle until LMS has run. A change of rate, an accepted
// write to the active profile (restart) and a rerun after a lost lock go back to band
// search, which starts from the band stored for the profile if it still has one.
module sequencer #(
    parameter int unsigned BIAS_CYCLES     = 125,
    parameter int unsigned CALIBRATE_DELAY = 500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       rate,
    input  logic       restart,
    input  logic       rerun,
    input  logic       band_done,
    input  logic       kvco_done,
    input  logic [1:0] kvco_pre,
    output logic [2:0] state,
    output logic       band_start,
    output logic       band_en,
    output logic       kvco_en,
    output logic       kvco_start,
    output logic [1:0] pre,
    output logic       mash_en,
    output logic       calibrate_en,
    output logic       lock_en
);

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] BIAS  = 3'd1;
    localparam logic [2:0] BAND  = 3'd2;
    localparam logic [2:0] KVCO  = 3'd3;
    localparam logic [2:0] CLOSE = 3'd4;
    localparam logic [2:0] TRACK = 3'd5;

    localparam int TIMER_BITS = $clog2((BIAS_CYCLES > CALIBRATE_DELAY ? BIAS_CYCLES
                                                                      : CALIBRATE_DELAY) + 1);

    logic [2:0]            state_next;
    logic [TIMER_BITS-1:0] timer;
    logic                  rate_seen, new_search, timer_end;

    assign new_search = (rate != rate_seen || restart || rerun) && state >= BAND;
    assign timer_end  = timer == TIMER_BITS'((state == BIAS ? BIAS_CYCLES : CALIBRATE_DELAY) - 1);
    assign band_en    = state == BAND;

    always_comb begin
        state_next = state;
        if (!enable)
            state_next = IDLE;
        else if (new_search)
            state_next = BAND;
        else
            case (state)
                IDLE:    state_next = BIAS;
                BIAS:    if (timer_end) state_next = BAND;
                BAND:    if (band_done) state_next = KVCO;
                KVCO:    if (kvco_done) state_next = CLOSE;
                CLOSE:   if (timer_end) state_next = TRACK;
                default: ;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            rate_seen    <= 1'b0;
            band_start   <= 1'b0;
            kvco_en      <= 1'b0;
            kvco_start   <= 1'b0;
            pre          <= 2'd2;
            mash_en      <= 1'b0;
            calibrate_en <= 1'b0;
            lock_en      <= 1'b0;
        end else begin
            state      <= state_next;
            timer      <= state_next != state ? '0 : timer + 1'b1;
            rate_seen  <= rate;
            band_start <= state_next == BAND && (state != BAND || new_search);
            kvco_en    <= state_next == KVCO;
            kvco_start <= state_next == KVCO && state != KVCO;

            // Outputs registered from the next state so that no decode glitch reaches the filter
            case (state_next)
                KVCO:        pre <= kvco_pre;
                CLOSE, TRACK: pre <= 2'd0;
                default:     pre <= 2'd2;
            endcase
            mash_en      <= state_next == CLOSE || state_next == TRACK;
            calibrate_en <= state_next == TRACK;
            lock_en      <= state_next == CLOSE || state_next == TRACK;
        end
    end

endmodule
