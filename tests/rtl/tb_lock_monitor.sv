`timescale 1ns / 1ps

// Loss-of-lock monitor driven with locked and evidence patterns
module tb_lock_monitor;

    logic clk = 1'b0, rst_n = 1'b0, enable = 1'b0, fail = 1'b0, relock_en = 1'b1;
    logic locked = 1'b0, evidence = 1'b0;
    logic hold, lost, rerun;

    lock_monitor dut (.*);

    always #2 clk = ~clk;

    integer cycle = 0, losses = 0, reruns = 0, rerun_cycle = -1, held = 0;

    // The sequencer leaves TRACK on a rerun
    always @(posedge clk) if (rerun) enable <= 1'b0;

    always @(posedge clk) if (rst_n) begin
        cycle++;
        losses += lost;
        reruns += rerun;
        held += hold;
        if (rerun && rerun_cycle < 0) rerun_cycle = cycle;
    end

    // One drive a cycle, set just after the edge
    task automatic step(input logic lock_in, input logic evidence_in, input integer count);
        repeat (count) begin
            @(posedge clk) #0.5;
            locked = lock_in;
            evidence = evidence_in;
        end
    endtask

    // Evidence on every cycle but one in `gap`, for `count` cycles, with locked low
    task automatic evidence_run(input integer count, input integer gap);
        for (int i = 0; i < count; i++) step(1'b0, gap == 0 || i % gap != 0, 1);
    endtask

    logic [8*20-1:0] scenario;
    integer loss_cycle;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no scenario");
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk) #0.5 enable = 1'b1;

        // The close: wide and slips before any lock must not count
        evidence_run(200, 0);
        step(1'b0, 1'b0, 100);
        step(1'b1, 1'b0, 300);
        loss_cycle = cycle;

        // The ring has left its band: evidence on all but every fifth cycle
        if (scenario == "persist") begin
            evidence_run(600, 5);
        // A phase hit: 25 cycles of evidence, then quiet, then lock again
        end else if (scenario == "hit") begin
            evidence_run(25, 0);
            step(1'b0, 1'b0, 800);
            step(1'b1, 1'b0, 100);
        // Relock off: the same lasting loss
        end else if (scenario == "relock_off") begin
            relock_en = 1'b0;
            evidence_run(600, 5);
        // A calibration failure: lock falls because of it, with evidence after
        end else if (scenario == "fail") begin
            fail = 1'b1;
            evidence_run(600, 0);
        // Bursts 40 quiet cycles apart: each ends its episode before 256 cycles
        end else if (scenario == "bursts") begin
            repeat (6) begin
                evidence_run(100, 0);
                step(1'b0, 1'b0, 40);
            end
        // No evidence and no lock, as after a clipped code, for longer than 1,100 + 256 cycles
        end else if (scenario == "silent") begin
            step(1'b0, 1'b0, 1600);
        end else if (scenario == "silent_relock_off") begin
            relock_en = 1'b0;
            step(1'b0, 1'b0, 1600);
        // Relock turned back on once the hold has passed its limit
        end else if (scenario == "silent_relock_back") begin
            relock_en = 1'b0;
            step(1'b0, 1'b0, 1600);
            relock_en = 1'b1;
            step(1'b0, 1'b0, 10);
        end else begin
            $fatal(1, "unknown scenario %0s", scenario);
        end

        $display("losses = %0d", losses);
        $display("reruns = %0d", reruns);
        $display("rerun_after = %0d", rerun_cycle < 0 ? -1 : rerun_cycle - loss_cycle);
        $display("held = %0d", held);
        $display("hold_now = %0d", hold);
        $finish;
    end

endmodule
