`timescale 1ns / 1ps

// Lock from the PFD's held window flag and the div edge count.
// wide is sampled on the falling reference edge, half a period after the PFD decision,
// and a clear pulse is sent back from that edge to the next rising one. Lock is
// declared after LOCK_CYCLES reference cycles in a row with wide low, exactly one div
// edge each and the DTC code unclipped, and lost on WIDE_RUN cycles of wide in a row, on
// any cycle slip or on a clipped code. evidence marks each cycle with a wide or a slip,
// for the loss-of-lock monitor.
module lock_detect #(
    // A ring off by d moves the edges by d*Tref a cycle, and can cross the whole window of
    // +-W once: 2*W/(LOCK_CYCLES*Tref) <= 100 ppm with W = 220 ps (210 ps at ss, the widest
    // threshold of any corner, known to 10 ps) and Tref = 4 ns
    parameter int unsigned LOCK_CYCLES = 1100,
    parameter int unsigned WIDE_RUN    = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        wide,
    input  logic        clip,
    input  logic [11:0] div_count,
    output logic        wide_clear,
    output logic        evidence,
    output logic        locked
);

    localparam int RUN_BITS  = $clog2(LOCK_CYCLES + 1);
    localparam int WIDE_BITS = $clog2(WIDE_RUN + 1);

    logic                 clear_toggle, clear_done, wide_meta, wide_seen;
    logic [11:0]          last_count, edges;
    logic                 slip;
    logic [RUN_BITS-1:0]  clean_cycles;
    logic [WIDE_BITS-1:0] wide_cycles;

    // Wide sample and clear. A wide that rises right at the falling edge can leave the toggle
    // metastable, but the PFD holds wide, so it is cleared and counted now or one cycle later.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            clear_toggle <= 1'b0;
        else
            clear_toggle <= clear_toggle ^ wide;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clear_done <= 1'b0;
        else
            clear_done <= clear_toggle;
    end

    assign wide_clear = clear_toggle ^ clear_done;

    // The falling-edge sample gets half a period to settle here, then a full one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wide_meta <= 1'b0;
            wide_seen <= 1'b0;
        end else begin
            wide_meta <= wide_clear;
            wide_seen <= wide_meta;
        end
    end

    // Div edges in each reference cycle
    assign edges = div_count - last_count;
    assign slip  = edges != 12'd1;

    assign evidence = wide_seen || slip;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            last_count <= '0;
        else
            last_count <= div_count;
    end

    // Lock and loss of lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_cycles <= '0;
            wide_cycles  <= '0;
            locked       <= 1'b0;
        end else if (!enable) begin
            clean_cycles <= '0;
            wide_cycles  <= '0;
            locked       <= 1'b0;
        end else begin
            if (!wide_seen)
                wide_cycles <= '0;
            else if (wide_cycles != WIDE_BITS'(WIDE_RUN))
                wide_cycles <= wide_cycles + 1'b1;

            if (wide_seen || slip || clip)
                clean_cycles <= '0;
            else if (clean_cycles != RUN_BITS'(LOCK_CYCLES))
                clean_cycles <= clean_cycles + 1'b1;

            if (slip || clip || (wide_seen && wide_cycles == WIDE_BITS'(WIDE_RUN - 1)))
                locked <= 1'b0;
            else if (!wide_seen && clean_cycles == RUN_BITS'(LOCK_CYCLES - 1))
                locked <= 1'b1;
        end
    end

endmodule
