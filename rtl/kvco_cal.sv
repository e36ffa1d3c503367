`timescale 1ns / 1ps

// Bandwidth calibration from the ring's gain in the searched band.
// Div edges are counted over 128 reference cycles with the filter precharged
// to 0.3 vdd and then to 0.65 vdd. The pump current is set so that Icp*R*Kvco/(2*pi*N)
// *(b-1)/b lands on 4 MHz, which comes to 8 + icp = round(CAL_NUMERATOR/delta).
// An icp outside 0 to 15 is clipped, and the bandwidth is then 4 MHz*(8 + icp)/quotient.
// When that leaves the specification's 2.5 to 6 MHz (quotient under QUOTIENT_LOW or over
// QUOTIENT_HIGH), or the count does not rise, cal_fail is held until reset. window_start
// is raised in the cycle in which the calibration begins to wait for a count, as
// band_search does.
module kvco_cal #(
    parameter int unsigned CAL_NUMERATOR = 272,
    // 4 MHz*8/6 = 5.3 MHz and 4 MHz*23/36 = 2.56 MHz
    parameter int unsigned QUOTIENT_LOW  = 6,
    parameter int unsigned QUOTIENT_HIGH = 36
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [11:0] window_count,
    input  logic        window_done,
    output logic        window_start,
    output logic [1:0]  pre,
    output logic [3:0]  icp,
    output logic        cal_fail,
    output logic        done
);

    localparam logic [1:0] PRE_LOW  = 2'd1;
    localparam logic [1:0] PRE_MID  = 2'd2;
    localparam logic [1:0] PRE_HIGH = 2'd3;

    typedef enum logic [2:0] {IDLE, LOW, HIGH, DIVIDE, FINISH} phase_t;

    phase_t             phase;
    logic [11:0]        low_count;
    logic signed [12:0] delta;

    // round(CAL_NUMERATOR/delta) as floor((2*CAL_NUMERATOR + delta)/(2*delta))
    logic        divide_start, divide_done;
    logic [15:0] dividend, quotient;
    logic [12:0] divisor;

    assign dividend = 16'(2 * CAL_NUMERATOR) + 16'(unsigned'(delta));
    assign divisor  = 13'(unsigned'(delta)) << 1;

    assign window_start = enable && (start || (phase == LOW && window_done));

    divider #(
        .DIVIDEND_BITS (16),
        .DIVISOR_BITS  (13)
    ) round_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            pre          <= PRE_MID;
            icp          <= 4'd8;
            cal_fail     <= 1'b0;
            done         <= 1'b0;
            divide_start <= 1'b0;
            low_count    <= '0;
            delta        <= '0;
        end else begin
            divide_start <= 1'b0;
            done         <= 1'b0;

            // Abandoned when the sequencer moves on
            if (!enable) begin
                phase <= IDLE;
                pre   <= PRE_MID;
            end else if (start) begin
                phase <= LOW;
                pre   <= PRE_LOW;
            end else begin
                case (phase)
                    LOW:
                        if (window_done) begin
                            low_count <= window_count;
                            phase     <= HIGH;
                            pre       <= PRE_HIGH;
                        end
                    HIGH:
                        if (window_done) begin
                            delta <= $signed({1'b0, window_count}) - $signed({1'b0, low_count});
                            pre   <= PRE_MID;
                            phase <= DIVIDE;
                        end
                    DIVIDE:
                        if (delta <= 0) begin
                            icp      <= 4'd15;
                            cal_fail <= 1'b1;
                            done     <= 1'b1;
                            phase    <= IDLE;
                        end else begin
                            divide_start <= 1'b1;
                            phase        <= FINISH;
                        end
                    FINISH:
                        if (divide_done) begin
                            if (quotient < 16'd8)
                                icp <= 4'd0;
                            else if (quotient > 16'd23)
                                icp <= 4'd15;
                            else
                                icp <= 4'(quotient - 16'd8);

                            if (quotient < 16'(QUOTIENT_LOW) || quotient > 16'(QUOTIENT_HIGH))
                                cal_fail <= 1'b1;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end
                    default:
                        phase <= IDLE;
                endcase
            end
        end
    end

endmodule
