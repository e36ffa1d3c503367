`timescale 1ns / 1ps

// DTC code and sign-LMS gain loop, clocked by the divider output.
// The code delays the next reference edge by (phi + 1) VCO periods, where K is
// the reference period in DTC steps and recip_n is 1/N, so code = K*(phi + 1)/N.
// Sign-LMS moves K by mu*s*phi on every edge that the sense bit has judged, with
// mu stepping from mu_fast to mu_slow after MU_CYCLES adapting cycles and then
// gearing down one binary step every GEAR_CYCLES until it reaches mu_track. While
// LMS runs, the code is rounded at a pseudo-random point (an 8-bit dither) instead
// of at one half.
//
// Pipeline, one column per rising div edge. The divider takes a p written after
// edge n-1 for the cycle that begins at edge n, so loop_logic hands this module
// the residue one register behind the MASH (phi below is that delayed copy), and
// phi_next, the MASH's own register, from which the code is registered an edge early.
//
//   div rising edge        n-2            n-1                n                  n+1
//                           |              |                 |                   |
//   mash11 registers        p[n], phi[n]   p[n+1]
//   divider cycle                          counts p[n] VCO periods, ends at edge n
//   phi_next                phi[n]
//   code (registered)                      from phi[n] ----> delays ref edge n
//   phi (delayed)                          phi[n]
//   PFD sense flip-flop                                      refd n samples div n
//   sense_held (falling div)                                    sense[n]
//   phi_judged                             phi[n-1]          phi[n]
//   K update                                                                    uses sense[n], phi[n]
//
// The code is a register because two multiplies in series from phi do not settle
// in a div cycle at the slow corner. K/N is registered too, so the code uses K
// from two edges before; sign-LMS moves K by a fraction of a code step an edge.
//
// At edge n+1 the residue input already holds phi[n+1], one cycle past the edge
// that sense[n] judged. Pairing sense[n] with phi[n+1] correlates to -1/6
// instead of +1/3 for a MASH 1-1 and drives K the wrong way, so the update takes
// phi from phi_judged.
//
// The sense bit only says on which side of the target a whole code fell, so with plain
// rounding the LMS update is a staircase in K whose steps move as the residue's
// clusters drift, and K jumps from one step to the next. The dither makes the mean
// update a ramp through one zero, and the small mu_track then holds K at the average
// of that zero (doc/budget/lms.rst, Fixed point of K).
//
// While freeze is high (a held lock was lost) K and the mu count keep their values, and
// the code goes on following phi with that K. cal_fail rises on a clipped code once mu has
// stepped down or while K is frozen. clipped is high from a clipped code for four div
// edges, long enough for a two-flop synchroniser on the reference clock.
//
// Formats: phi is signed with 20 fraction bits, K is unsigned Q14.16 (k), and
// recip_n is 1/N in units of 2^-21. s is +1 when refd led div (sense = 0), which
// raises K when the DTC is too short. mu = 4 * 2^-mu_fast (or mu_slow, mu_track) in DTC
// steps of K per unit of phi.
module dtc_lms #(
    parameter int unsigned MU_CYCLES     = 2000,
    parameter int unsigned GEAR_CYCLES   = 1024,
    parameter logic [29:0] K_RESET       = 30'(5000 << 16),
    // 1/N at reset, so that the code after reset is K_RESET's at phi = 0
    parameter logic [17:0] RECIP_N_RESET = 18'd131072
) (
    input  logic               div,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               freeze,
    input  logic               sense_held,
    input  logic signed [20:0] phi_next,
    input  logic signed [20:0] phi,
    input  logic [17:0]        recip_n,
    input  logic [29:0]        k_init,
    input  logic [3:0]         mu_fast,
    input  logic [3:0]         mu_slow,
    input  logic [3:0]         mu_track,
    output logic [9:0]         code,
    output logic [29:0]        k,
    output logic               clipped,
    output logic               cal_fail
);

    localparam int COUNT_BITS = $clog2((MU_CYCLES > GEAR_CYCLES ? MU_CYCLES : GEAR_CYCLES) + 1);

    logic signed [20:0]    phi_judged;
    logic [COUNT_BITS-1:0] count;
    logic                  slow;
    logic                  clip;

    // Code from K, 1/N and phi
    // K's ten fraction bits below 2^-6 do not reach the code
    function automatic logic [23:0] k_over_n_of(input logic [19:0] gain_top, input logic [17:0] recip);
        logic [37:0] product;
        product = 38'(gain_top) * 38'(recip);
        return 24'(product >> 14);
    endfunction

    // ROUNDING is the fraction of a code added before truncation, in 2^-8
    function automatic logic [11:0] code_of(input logic [23:0] gain_over_n,
                                            input logic signed [20:0] residue,
                                            input logic [7:0] rounding);
        logic [20:0] residue_plus_one;
        logic [44:0] product;
        residue_plus_one = unsigned'(residue) + 21'h100000;
        product = 45'(gain_over_n) * 45'(residue_plus_one) + (45'(rounding) << 25);
        return 12'(product >> 33);
    endfunction

    // PRBS x^23 + x^18 + 1 stepped eight times a div edge, so each edge gets eight fresh bits.
    // The eight feedback bits all come from the old state, since bit 10 is the lowest tap used.
    function automatic logic [22:0] prbs_next(input logic [22:0] state);
        return {state[14:0], state[22:15] ^ state[17:10]};
    endfunction

    localparam logic [7:0]  HALF           = 8'h80;
    localparam logic [23:0] K_OVER_N_RESET = k_over_n_of(K_RESET[29:10], RECIP_N_RESET);
    localparam logic [11:0] CODE_RESET     = code_of(K_OVER_N_RESET, '0, HALF);

    logic [23:0] k_over_n;
    logic [11:0] code_next;
    logic        clip_next;
    logic [1:0]  clip_left;
    logic [22:0] prbs;
    logic [7:0]  rounding;

    assign code_next = code_of(k_over_n, phi_next, rounding);
    assign clip_next = code_next > 12'd1023;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            k_over_n  <= K_OVER_N_RESET;
            code      <= CODE_RESET > 12'd1023 ? 10'd1023 : CODE_RESET[9:0];
            clip      <= CODE_RESET > 12'd1023;
            clipped   <= 1'b0;
            clip_left <= '0;
            prbs      <= 23'd1;
            rounding  <= HALF;
        end else begin
            prbs     <= prbs_next(prbs);
            rounding <= enable ? prbs[7:0] : HALF;
            k_over_n <= k_over_n_of(k[29:10], recip_n);
            code     <= clip_next ? 10'd1023 : code_next[9:0];
            clip     <= clip_next;

            // Stretched so that the reference domain sees every clip
            if (clip) begin
                clipped   <= 1'b1;
                clip_left <= 2'd3;
            end else if (clip_left != 2'd0) begin
                clip_left <= clip_left - 1'b1;
            end else begin
                clipped <= 1'b0;
            end
        end
    end

    // Step size, registered so that the gear adds nothing to the K update path
    logic [3:0] gear;
    logic [3:0] mu;
    logic [3:0] mu_last;
    logic [4:0] geared;
    logic       geared_down;

    assign mu_last     = mu_track > mu_slow ? mu_track : mu_slow;
    assign geared      = 5'(mu_slow) + 5'(gear);
    assign geared_down = geared >= 5'(mu_last);

    // Sign-LMS step
    logic signed [30:0] step;
    logic signed [31:0] k_next;

    always_comb begin
        step   = 31'(phi_judged) >>> ({1'b0, mu} + 5'd2);
        k_next = sense_held ? $signed({2'b00, k}) - 32'(step)
                            : $signed({2'b00, k}) + 32'(step);
    end

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            phi_judged <= '0;
            k          <= K_RESET;
            count      <= '0;
            slow       <= 1'b0;
            gear       <= '0;
            mu         <= '0;
            cal_fail   <= 1'b0;
        end else begin
            phi_judged <= phi;

            if (!enable) begin
                k        <= k_init;
                count    <= '0;
                slow     <= 1'b0;
                gear     <= '0;
                mu       <= mu_fast;
                cal_fail <= 1'b0;
            end else begin
                mu <= !slow ? mu_fast : geared_down ? mu_last : geared[3:0];

                if (!freeze) begin
                    if (k_next < 0)
                        k <= '0;
                    else if (k_next > 32'sh3fffffff)
                        k <= '1;
                    else
                        k <= k_next[29:0];

                    if (!slow) begin
                        count <= count == COUNT_BITS'(MU_CYCLES - 1) ? '0 : count + 1'b1;
                        slow  <= count == COUNT_BITS'(MU_CYCLES - 1);
                    end else if (!geared_down) begin
                        count <= count == COUNT_BITS'(GEAR_CYCLES - 1) ? '0 : count + 1'b1;
                        if (count == COUNT_BITS'(GEAR_CYCLES - 1))
                            gear <= gear + 1'b1;
                    end
                end

                // A frozen K cannot move away from a clip, so a clip then fails as well
                if ((slow || freeze) && clip)
                    cal_fail <= 1'b1;
            end
        end
    end

endmodule
