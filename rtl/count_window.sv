`timescale 1ns / 1ps

// Div edges over a window of reference cycles, after a settling wait
module count_window #(
    parameter int unsigned SETTLE_CYCLES = 25,
    parameter int unsigned SHORT_CYCLES  = 64,
    parameter int unsigned LONG_CYCLES   = 256,
    parameter int unsigned BITS          = 12
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            long_window,
    input  logic [BITS-1:0] div_count,
    output logic [BITS-1:0] count,
    output logic            done
);

    localparam int LONGEST    = SETTLE_CYCLES > LONG_CYCLES ? SETTLE_CYCLES : LONG_CYCLES;
    localparam int TIMER_BITS = $clog2(LONGEST + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [BITS-1:0]       first;
    logic [TIMER_BITS-1:0] last;

    assign last = long_window ? TIMER_BITS'(LONG_CYCLES - 1) : TIMER_BITS'(SHORT_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            first <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                phase <= SETTLE;
                timer <= '0;
            end else begin
                case (phase)
                    SETTLE:
                        if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                            phase <= COUNT;
                            timer <= '0;
                            first <= div_count;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    COUNT:
                        if (timer == last) begin
                            phase <= IDLE;
                            count <= div_count - first;
                            done  <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    default: ;
                endcase
            end
        end
    end

endmodule
