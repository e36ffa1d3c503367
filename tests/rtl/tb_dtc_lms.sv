`timescale 1ns / 1ps

// Sign-LMS on a behavioural DTC, divider and first-order loop around loop_logic
module tb_dtc_lms;

    localparam real TREF_PS = 4000.0;

    logic        div = 1'b0;
    logic        rst_n = 1'b0;
    logic        sense = 1'b0;
    logic        lms_en = 1'b0;
    logic        trim_en = 1'b0;
    logic [4:0]  nint;
    logic [19:0] frac;
    logic [17:0] recip_n;
    logic [29:0] k_init;
    logic [3:0]  mu_fast = 4'd1;
    logic [3:0]  mu_slow = 4'd4;
    logic [3:0]  mu_track = 4'd15;

    logic [4:0]  p;
    logic [9:0]  code;
    logic [4:0]  trim;
    logic [29:0] k;
    logic        trim_settled, cal_fail;

    loop_logic dut (
        .div (div), .rst_n (rst_n), .sense (sense),
        .mash_en (1'b1), .trim_en (trim_en), .lms_en (lms_en), .hold (1'b0),
        .nint (nint), .frac (frac), .recip_n (recip_n), .k_init (k_init),
        .trim_init (5'd16), .mu_fast (mu_fast), .mu_slow (mu_slow), .mu_track (mu_track),
        .p (p), .code (code), .trim (trim), .k (k),
        .trim_settled (trim_settled), .clipped (), .cal_fail (cal_fail)
    );

    always #2 div = ~div;

    // Settings
    real    start_error, jitter_ps, alpha, n_ratio, tvco_ps, lsb_ps, k_true;
    real    offset_ps, trim_step_ps, pump_offset_ps;
    integer cycles, seed, nint_value, frac_value, trim_value, lms_start, lms_value;

    // Behavioural loop state
    real    t_div, t_refd, theta, error_ps, gain_error;
    real    expected, moved, k_start;
    integer cycle, code_errors, code_value, p_min, p_max, p_running;
    integer off_round;
    real    offset_sum, offset_square;
    logic   sense_next = 1'b0;

    function automatic real k_real(input logic [29:0] value);
        return value / 65536.0;
    endfunction

    initial begin
        if (!$value$plusargs("start=%f", start_error)) start_error = 0.3;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 20000;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("jitter=%f", jitter_ps)) jitter_ps = 0.2;
        if (!$value$plusargs("alpha=%f", alpha)) alpha = 0.1;
        if (!$value$plusargs("ktrue=%f", k_true)) k_true = 5000.0;
        if (!$value$plusargs("nint=%d", nint_value)) nint_value = 16;
        if (!$value$plusargs("frac=%d", frac_value)) frac_value = 314573;
        if (!$value$plusargs("offset=%f", offset_ps)) offset_ps = 0.0;
        if (!$value$plusargs("trimstep=%f", trim_step_ps)) trim_step_ps = 1.8;
        if (!$value$plusargs("trim=%d", trim_value)) trim_value = 0;
        if (!$value$plusargs("lms=%d", lms_value)) lms_value = 1;
        nint = 5'(nint_value);
        frac = 20'(frac_value);

        n_ratio = nint + frac / 1048576.0;
        tvco_ps = TREF_PS / n_ratio;
        lsb_ps  = TREF_PS / k_true;
        recip_n = 18'($rtoi(2097152.0 / n_ratio + 0.5));
        k_init  = 30'($rtoi(k_true * (1.0 + start_error) * 65536.0));

        t_div = 0.0;
        theta = 0.0;
        p_running = nint_value;
        code_errors = 0;
        off_round = 0;
        offset_sum = 0.0;
        offset_square = 0.0;
        p_min = 31;
        p_max = 0;

        // K follows k_init until LMS is enabled
        repeat (3) @(posedge div);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge div);
        #1 lms_en = lms_value != 0;
        trim_en = trim_value != 0;
        k_start = k_real(k);
        lms_start = -1;

        for (cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge div);
            #0.1 sense = sense_next;

            // Edge cycle of the model, from the values loaded at this div edge
            #0.4;
            expected = k_real(k) * (dut.phi_dtc / 1048576.0 + 1.0) * recip_n / 2097152.0;
            code_value = $rtoi(expected + 0.5);
            if (code_value > 1023) code_value = 1023;
            if (code_value - int'(code) > 1 || int'(code) - code_value > 1)
                code_errors++;

            // Rounding point, plain or dithered
            if (int'(code) != code_value)
                off_round++;
            offset_sum = offset_sum + (int'(code) - expected);
            offset_square = offset_square + (int'(code) - expected) ** 2;

            if (cycle == 1000 || cycle == 2600 || cycle == 4600 || cycle == cycles)
                $display("mu_%0d = %0d", cycle, dut.lms.mu);

            if (p < p_min) p_min = p;
            if (p > p_max) p_max = p;

            // The divider runs the cycle ending at the next edge on the p of the previous one
            t_div  = t_div + p_running * tvco_ps;
            p_running = p;
            t_refd = cycle * TREF_PS + code * lsb_ps
                   + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0;
            error_ps = t_div + theta - t_refd;
            sense_next = error_ps < 0.0;

            // The pump balances at its own offset, which a higher trim raises
            pump_offset_ps = offset_ps + (int'(trim) - 16) * trim_step_ps;
            theta = theta - alpha * (error_ps - pump_offset_ps);

            if (lms_start < 0 && (trim_settled || !trim_en))
                lms_start = cycle;

            if (cycle % 2000 == 0) begin
                gain_error = (k_real(k) / k_true - 1.0) * 100.0;
                $display("gain_err_pct_%0d = %.4f", cycle, gain_error);
            end
        end

        gain_error = (k_real(k) / k_true - 1.0) * 100.0;
        moved = k_start == k_true ? 0.0 : (k_start - k_real(k)) / (k_start - k_true);
        $display("start_err_pct = %.4f", start_error * 100.0);
        $display("gain_err_pct = %.4f", gain_error);
        $display("moved_fraction = %.4f", moved);
        $display("code_mismatches = %0d", code_errors);
        $display("off_round_share = %.4f", off_round * 1.0 / cycles);
        $display("code_offset_mean = %.4f", offset_sum / cycles);
        $display("code_offset_rms = %.4f", $sqrt(offset_square / cycles));
        $display("cal_fail = %0d", cal_fail);
        $display("trim = %0d", trim);
        $display("trim_settled = %0d", trim_settled);
        $display("lms_start = %0d", lms_start);
        $display("offset_after_trim_ps = %.3f", pump_offset_ps);
        $display("p_min = %0d", p_min);
        $display("p_max = %0d", p_max);
        $finish;
    end

endmodule
