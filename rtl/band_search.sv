`timescale 1ns / 1ps

// Ring band search at vdd/2 with the MASH off, so div runs at fvco/nint.
// A binary search over band[4:0] (0 fastest) over COUNT_CYCLES windows leaves the slowest
// band still fast enough, with the next slower band's count from its failed trial. The
// pair that brackets the target is then settled by those counts, or, when their distances
// are within CLOSE_COUNTS counts, by one LONG_CYCLES window that runs the slower band for
// its middle half, so its count measures the pair's mean against the target.
// window_start is raised in the cycle in which the search begins to wait, so that the shared
// count window, which aborts on a start, cannot hand it a count from an earlier window.
// An accepted write to a profile (forget) drops that profile's stored band, so its next
// search is a full binary search. The search runs only while enable (the sequencer in BAND)
// is high and drops back to IDLE when it falls, so a disable or a rate change mid-search
// stores nothing.
module band_search #(
    parameter int unsigned COUNT_CYCLES = 64,
    parameter int unsigned LONG_CYCLES  = 256,
    parameter int unsigned CLOSE_COUNTS = 2,
    parameter int unsigned FAIL_MARGIN  = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        profile,
    input  logic [1:0]  forget,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [11:0] window_count,
    input  logic        window_done,
    input  logic        window_middle,
    output logic        window_start,
    output logic        long_window,
    output logic [4:0]  band,
    output logic        band_fail,
    output logic        done
);

    typedef enum logic [1:0] {IDLE, SEARCH, WALK, COMPARE} phase_t;
    typedef enum logic [1:0] {TRIAL, CENTRE, UPPER, SPLIT} slot_t;

    localparam int ERROR_BITS = 40;

    phase_t                        phase;
    slot_t                         slot;
    logic                          waiting, active_profile;
    logic [4:0]                    result, mask, centre;
    logic signed [ERROR_BITS-1:0]  centre_error, upper_error;
    logic                          centre_known, upper_known, decided;
    logic [4:0]                    stored [2];
    logic [1:0]                    stored_valid;

    // Count error in units of 2^-20 counts times nint
    logic [24:0]                  n_word;
    logic [16:0]                  count_nint;
    logic [ERROR_BITS-1:0]        cycles;
    logic signed [ERROR_BITS-1:0] error, margin;
    logic [ERROR_BITS-2:0]        centre_size, upper_size, close_size;

    function automatic logic [ERROR_BITS-2:0] size(input logic signed [ERROR_BITS-1:0] value);
        return value < 0 ? (ERROR_BITS - 1)'(-value) : (ERROR_BITS - 1)'(value);
    endfunction

    assign long_window = phase == COMPARE;
    assign cycles      = long_window ? ERROR_BITS'(LONG_CYCLES) : ERROR_BITS'(COUNT_CYCLES);
    assign n_word      = {nint, frac};
    assign count_nint  = 17'(window_count) * 17'(nint);
    assign error       = $signed(ERROR_BITS'({count_nint, 20'd0})) - $signed(cycles * ERROR_BITS'(n_word));
    assign margin      = $signed(ERROR_BITS'(FAIL_MARGIN * nint) << 20);
    assign centre_size = size(centre_error);
    assign upper_size  = size(upper_error);
    assign close_size  = (ERROR_BITS - 1)'(CLOSE_COUNTS * nint) << 20;

    // Distances of the bracketing pair within CLOSE_COUNTS counts of each other
    logic close_call;

    assign close_call = (centre_size > upper_size ? centre_size - upper_size
                                                  : upper_size - centre_size) < close_size;

    // Next count to take, if any
    logic       measure;
    logic [4:0] measure_code;
    slot_t      measure_slot;

    always_comb begin
        measure      = 1'b0;
        measure_code = centre;
        measure_slot = CENTRE;
        case (phase)
            SEARCH: begin
                measure      = 1'b1;
                measure_code = result | mask;
                measure_slot = TRIAL;
            end
            WALK: begin
                if (!centre_known) begin
                    measure = 1'b1;
                end else if (centre_error >= 0 && !upper_known && centre != 5'd31) begin
                    measure      = 1'b1;
                    measure_code = centre + 1'b1;
                    measure_slot = UPPER;
                end
            end
            COMPARE: begin
                measure      = 1'b1;
                measure_slot = SPLIT;
            end
            default: ;
        endcase
    end

    assign window_start = enable && !start && !waiting && measure;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            slot           <= TRIAL;
            waiting        <= 1'b0;
            active_profile <= 1'b0;
            band           <= 5'd16;
            band_fail      <= 1'b0;
            done           <= 1'b0;
            result         <= '0;
            mask           <= '0;
            centre         <= 5'd16;
            centre_error   <= '0;
            upper_error    <= '0;
            centre_known   <= 1'b0;
            upper_known    <= 1'b0;
            decided        <= 1'b0;
            stored[0]      <= 5'd16;
            stored[1]      <= 5'd16;
            stored_valid   <= '0;
        end else begin
            done <= 1'b0;

            // Abandoned when the sequencer leaves BAND
            if (!enable) begin
                phase   <= IDLE;
                waiting <= 1'b0;
            end else if (start) begin
                active_profile <= profile;
                waiting        <= 1'b0;
                band_fail      <= 1'b0;
                result         <= '0;
                mask           <= 5'b10000;
                centre         <= stored[profile];
                centre_known   <= 1'b0;
                upper_known    <= 1'b0;
                decided        <= 1'b0;
                if (stored_valid[profile])
                    phase <= WALK;
                else
                    phase <= SEARCH;

            end else if (waiting) begin
                if (slot == SPLIT)
                    band <= window_middle ? centre + 1'b1 : centre;

                if (window_done) begin
                    waiting <= 1'b0;
                    case (slot)
                        // The last failed trial is always the band just slower than the result
                        TRIAL: begin
                            if (error >= 0) begin
                                result       <= band;
                                centre_error <= error;
                                centre_known <= 1'b1;
                            end else begin
                                upper_error <= error;
                                upper_known <= 1'b1;
                            end
                            mask <= mask >> 1;
                            if (mask == 5'b00001) begin
                                centre <= error >= 0 ? band : result;
                                phase  <= WALK;
                            end
                        end
                        CENTRE: begin
                            centre_error <= error;
                            centre_known <= 1'b1;
                        end
                        UPPER: begin
                            upper_error <= error;
                            upper_known <= 1'b1;
                        end
                        default: begin
                            if (error > 0) begin
                                centre       <= centre + 1'b1;
                                centre_error <= upper_error;
                            end
                            decided <= 1'b1;
                            phase   <= WALK;
                        end
                    endcase
                end

            end else if (measure) begin
                band         <= measure_code;
                slot         <= measure_slot;
                waiting      <= 1'b1;

            end else if (phase == WALK) begin
                if (decided) begin
                    band                         <= centre;
                    band_fail                    <= (centre == 5'd0 && centre_error < -margin)
                                                 || (centre == 5'd31 && centre_error > margin);
                    stored[active_profile]       <= centre;
                    stored_valid[active_profile] <= 1'b1;
                    done                         <= 1'b1;
                    phase                        <= IDLE;

                // Walk one band at a time until the pair brackets the target
                end else if (centre_error < 0 && centre != 5'd0) begin
                    centre       <= centre - 1'b1;
                    upper_error  <= centre_error;
                    upper_known  <= 1'b1;
                    centre_known <= 1'b0;
                end else if (centre_error >= 0 && upper_known && upper_error >= 0) begin
                    centre       <= centre + 1'b1;
                    centre_error <= upper_error;
                    upper_known  <= 1'b0;

                // Band 0 still slow or band 31 still fast, a clear pair, or a close one
                end else if (centre_error < 0 || !upper_known) begin
                    decided <= 1'b1;
                end else if (!close_call) begin
                    if (upper_size < centre_size) begin
                        centre       <= centre + 1'b1;
                        centre_error <= upper_error;
                    end
                    decided <= 1'b1;
                end else begin
                    phase <= COMPARE;
                end
            end

            // A write to a profile in the cycle its band is stored still drops it
            if (forget[0])
                stored_valid[0] <= 1'b0;
            if (forget[1])
                stored_valid[1] <= 1'b0;
        end
    end

endmodule
