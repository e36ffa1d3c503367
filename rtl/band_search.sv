`timescale 1ns / 1ps

// Ring band search at vdd/2 with the MASH off, so div runs at fvco/nint.
// A binary search over band[4:0] (0 fastest) keeps each trial bit whose count reaches
// the target COUNT_CYCLES*N/nint, which leaves the slowest band that is still fast
// enough. The band and its neighbours are then compared, moving one band at a time
// until the centre is nearest. A profile that has been searched before starts with
// that comparison from its stored band.
module band_search #(
    parameter int unsigned COUNT_CYCLES = 64,
    parameter int unsigned FAIL_MARGIN  = 1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        profile,
    input  logic [4:0]  nint,
    input  logic [19:0] frac,
    input  logic [11:0] window_count,
    input  logic        window_done,
    output logic        window_start,
    output logic [4:0]  band,
    output logic        band_fail,
    output logic        done
);

    typedef enum logic [1:0] {IDLE, SEARCH, CHECK} phase_t;
    typedef enum logic [1:0] {TRIAL, LOWER, CENTRE, UPPER} slot_t;

    localparam int ERROR_BITS = 40;
    localparam logic signed [ERROR_BITS-1:0] FARTHEST = {1'b0, {(ERROR_BITS - 1){1'b1}}};

    phase_t                        phase;
    slot_t                         slot;
    logic                          waiting, active_profile;
    logic [4:0]                    result, mask, centre;
    logic signed [ERROR_BITS-1:0]  lower_error, centre_error, upper_error;
    logic                          lower_known, centre_known, upper_known;
    logic [4:0]                    stored [2];
    logic [1:0]                    stored_valid;

    // Count error in units of 2^-20 counts times nint
    logic [24:0]                  n_word;
    logic signed [ERROR_BITS-1:0] error, margin;
    logic [ERROR_BITS-2:0]        lower_size, centre_size, upper_size;

    function automatic logic [ERROR_BITS-2:0] size(input logic signed [ERROR_BITS-1:0] value);
        return value < 0 ? (ERROR_BITS - 1)'(-value) : (ERROR_BITS - 1)'(value);
    endfunction

    assign n_word      = {nint, frac};
    assign error       = $signed(ERROR_BITS'(window_count) * ERROR_BITS'({nint, 20'd0}))
                       - $signed(ERROR_BITS'(COUNT_CYCLES) * ERROR_BITS'(n_word));
    assign margin      = $signed(ERROR_BITS'(FAIL_MARGIN) * ERROR_BITS'({nint, 20'd0}));
    assign lower_size  = size(lower_error);
    assign centre_size = size(centre_error);
    assign upper_size  = size(upper_error);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            slot           <= TRIAL;
            waiting        <= 1'b0;
            window_start   <= 1'b0;
            active_profile <= 1'b0;
            band           <= 5'd16;
            band_fail      <= 1'b0;
            done           <= 1'b0;
            result         <= '0;
            mask           <= '0;
            centre         <= 5'd16;
            lower_error    <= '0;
            centre_error   <= '0;
            upper_error    <= '0;
            lower_known    <= 1'b0;
            centre_known   <= 1'b0;
            upper_known    <= 1'b0;
            stored[0]      <= 5'd16;
            stored[1]      <= 5'd16;
            stored_valid   <= '0;
        end else begin
            window_start <= 1'b0;
            done         <= 1'b0;

            if (start) begin
                active_profile <= profile;
                waiting        <= 1'b0;
                band_fail      <= 1'b0;
                result         <= '0;
                mask           <= 5'b10000;
                centre         <= stored[profile];
                lower_known    <= 1'b0;
                centre_known   <= 1'b0;
                upper_known    <= 1'b0;
                if (stored_valid[profile])
                    phase <= CHECK;
                else
                    phase <= SEARCH;

            end else if (waiting) begin
                if (window_done) begin
                    waiting <= 1'b0;
                    case (slot)
                        TRIAL: begin
                            if (error >= 0) begin
                                result       <= band;
                                centre_error <= error;
                                centre_known <= 1'b1;
                            end else if (mask == 5'b00001) begin
                                upper_error <= error;
                                upper_known <= 1'b1;
                            end
                            mask <= mask >> 1;
                            if (mask == 5'b00001) begin
                                centre <= error >= 0 ? band : result;
                                phase  <= CHECK;
                            end
                        end
                        LOWER: begin
                            lower_error <= error;
                            lower_known <= 1'b1;
                        end
                        CENTRE: begin
                            centre_error <= error;
                            centre_known <= 1'b1;
                        end
                        default: begin
                            upper_error <= error;
                            upper_known <= 1'b1;
                        end
                    endcase
                end

            end else begin
                case (phase)
                    SEARCH: begin
                        band         <= result | mask;
                        slot         <= TRIAL;
                        window_start <= 1'b1;
                        waiting      <= 1'b1;
                    end

                    CHECK:
                        if (!centre_known) begin
                            band         <= centre;
                            slot         <= CENTRE;
                            window_start <= 1'b1;
                            waiting      <= 1'b1;
                        end else if (!lower_known && centre == 5'd0) begin
                            lower_error <= FARTHEST;
                            lower_known <= 1'b1;
                        end else if (!lower_known) begin
                            band         <= centre - 1'b1;
                            slot         <= LOWER;
                            window_start <= 1'b1;
                            waiting      <= 1'b1;
                        end else if (!upper_known && centre == 5'd31) begin
                            upper_error <= FARTHEST;
                            upper_known <= 1'b1;
                        end else if (!upper_known) begin
                            band         <= centre + 1'b1;
                            slot         <= UPPER;
                            window_start <= 1'b1;
                            waiting      <= 1'b1;

                        // Step toward a nearer neighbour, or finish
                        end else if (lower_size < centre_size && lower_size <= upper_size) begin
                            centre       <= centre - 1'b1;
                            upper_error  <= centre_error;
                            centre_error <= lower_error;
                            lower_known  <= 1'b0;
                        end else if (upper_size < centre_size) begin
                            centre       <= centre + 1'b1;
                            lower_error  <= centre_error;
                            centre_error <= upper_error;
                            upper_known  <= 1'b0;
                        end else begin
                            band                   <= centre;
                            band_fail              <= (centre == 5'd0 && centre_error < -margin)
                                                   || (centre == 5'd31 && centre_error > margin);
                            stored[active_profile] <= centre;
                            stored_valid[active_profile] <= 1'b1;
                            done                   <= 1'b1;
                            phase                  <= IDLE;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
