`timescale 1ns / 1ps

// Loss of lock, in the reference domain.
// The monitor arms once locked has risen in the current sequence, and is disarmed while the
// sequence is outside CLOSE and TRACK (enable low, so at every sequence start) and while a
// calibration failure holds. When an armed lock falls, lost pulses once (it sets the sticky
// status bit) and hold freezes the pump trim and LMS until locked rises again.
//
// Evidence is a cycle with wide or a slip. Evidence that stops for QUIET_CYCLES in a row
// ends an episode: the loop has pulled back in, as after a phase hit, and lock returns with
// no rerun. Evidence still arriving RECOVERY_CYCLES after its episode began means the loop
// cannot pull in on its own (the ring has left its band), and rerun pulses once to start the
// sequence again from the stored band. A hold that has not ended in lock after
// LOCK_CYCLES + RECOVERY_CYCLES reruns as well, whatever the evidence, so a loss with no
// evidence (a clipped code) cannot freeze the loop for good. Neither rerun happens while
// relock_en is low, and the hold then lasts until lock returns or the sequence restarts.
module lock_monitor #(
    // About seven R*C1 time constants of the loop filter (144 ns) at 4 ns a cycle
    parameter int unsigned RECOVERY_CYCLES = 256,
    // Longer than the gaps between wide cycles while the ring runs off frequency
    parameter int unsigned QUIET_CYCLES    = 32,
    // The shortest time in which lock can return after a loss
    parameter int unsigned LOCK_CYCLES     = 1100
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic fail,
    input  logic relock_en,
    input  logic locked,
    input  logic evidence,
    output logic hold,
    output logic lost,
    output logic rerun
);

    localparam int EPISODE_BITS = $clog2(RECOVERY_CYCLES + 1);
    localparam int QUIET_BITS   = $clog2(QUIET_CYCLES + 1);
    localparam int HELD_LIMIT   = LOCK_CYCLES + RECOVERY_CYCLES;
    localparam int HELD_BITS    = $clog2(HELD_LIMIT + 1);

    logic                    armed, locked_seen, in_episode;
    logic [EPISODE_BITS-1:0] episode;
    logic [QUIET_BITS-1:0]   quiet;
    logic [HELD_BITS-1:0]    held;
    logic                    held_out;

    assign hold     = armed && enable && !fail && !locked;
    assign held_out = held == HELD_BITS'(HELD_LIMIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed       <= 1'b0;
            locked_seen <= 1'b0;
            in_episode  <= 1'b0;
            episode     <= '0;
            quiet       <= '0;
            held        <= '0;
            lost        <= 1'b0;
            rerun       <= 1'b0;
        end else begin
            lost        <= 1'b0;
            rerun       <= 1'b0;
            locked_seen <= locked;

            if (!enable || fail) begin
                armed      <= 1'b0;
                in_episode <= 1'b0;
                held       <= '0;
            end else if (!armed) begin
                armed      <= locked;
                in_episode <= 1'b0;
            end else if (locked) begin
                in_episode <= 1'b0;
                held       <= '0;
            end else begin
                // Armed and out of lock
                lost <= locked_seen;

                if (held_out && relock_en) begin
                    rerun <= 1'b1;
                    held  <= '0;
                end else if (!held_out) begin
                    held <= held + 1'b1;
                end

                if (locked_seen || (evidence && !in_episode)) begin
                    in_episode <= 1'b1;
                    episode    <= '0;
                    quiet      <= '0;
                end else if (in_episode) begin
                    if (episode != EPISODE_BITS'(RECOVERY_CYCLES))
                        episode <= episode + 1'b1;

                    if (evidence) begin
                        quiet <= '0;
                        if (episode == EPISODE_BITS'(RECOVERY_CYCLES) && relock_en) begin
                            rerun      <= 1'b1;
                            in_episode <= 1'b0;
                        end
                    end else if (quiet == QUIET_BITS'(QUIET_CYCLES - 1)) begin
                        in_episode <= 1'b0;
                    end else begin
                        quiet <= quiet + 1'b1;
                    end
                end
            end
        end
    end

endmodule
