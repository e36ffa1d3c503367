`timescale 1ns / 1ps

// DTC code and sign-LMS gain loop, clocked by the divider output.
// The code delays the next reference edge by (phi + 1) VCO periods, where K is
// the reference period in DTC steps and recip_n is 1/N, so code = K*(phi + 1)/N.
// Sign-LMS moves K by mu*s*phi on every edge that the sense bit has judged, with
// mu stepping from mu_fast to mu_slow after MU_CYCLES adapting cycles.
//
// Pipeline, one column per rising div edge. The divider takes a p written after
// edge n-1 for the cycle that begins at edge n, so loop_logic hands this module
// the residue one register behind the MASH (phi below is that delayed copy).
//
//   div rising edge        n-2            n-1                n                  n+1
//                           |              |                 |                   |
//   mash11 registers        p[n], phi[n]   p[n+1]
//   divider cycle                          counts p[n] VCO periods, ends at edge n
//   phi (delayed)                          phi[n]
//   code (combinational)                   from phi[n] ----> delays ref edge n
//   PFD sense flip-flop                                      refd n samples div n
//   sense_held (falling div)                                    sense[n]
//   phi_judged                             phi[n-1]          phi[n]
//   K update                                                                    uses sense[n], phi[n]
//
// At edge n+1 the residue input already holds phi[n+1], one cycle past the edge
// that sense[n] judged. Pairing sense[n] with phi[n+1] correlates to -1/6
// instead of +1/3 for a MASH 1-1 and drives K the wrong way, so the update takes
// phi from phi_judged.
//
// Formats: phi is signed with 20 fraction bits, K is unsigned Q14.16 (k), and
// recip_n is 1/N in units of 2^-21. s is +1 when refd led div (sense = 0), which
// raises K when the DTC is too short. mu = 4 * 2^-mu_fast (or mu_slow) in DTC
// steps of K per unit of phi.
module dtc_lms #(
    parameter int unsigned MU_CYCLES = 2000,
    parameter logic [29:0] K_RESET   = 30'(5000 << 16)
) (
    input  logic               div,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               sense_held,
    input  logic signed [20:0] phi,
    input  logic [17:0]        recip_n,
    input  logic [29:0]        k_init,
    input  logic [3:0]         mu_fast,
    input  logic [3:0]         mu_slow,
    output logic [9:0]         code,
    output logic [29:0]        k,
    output logic               cal_fail
);

    localparam int COUNT_BITS = $clog2(MU_CYCLES + 1);

    logic signed [20:0]    phi_judged;
    logic [COUNT_BITS-1:0] count;
    logic                  slow;
    logic                  clip;

    // Code from K, 1/N and phi
    logic [37:0] k_over_n_full;
    logic [23:0] k_over_n;
    logic [20:0] phi_plus_one;
    logic [44:0] code_full;
    logic [11:0] code_rounded;

    assign k_over_n_full = 38'(k[29:10]) * 38'(recip_n);
    assign k_over_n      = 24'(k_over_n_full >> 14);
    assign phi_plus_one  = unsigned'(phi) + 21'h100000;
    assign code_full     = 45'(k_over_n) * 45'(phi_plus_one) + (45'(1) << 32);
    assign code_rounded  = 12'(code_full >> 33);
    assign clip          = code_rounded > 12'd1023;
    assign code          = clip ? 10'd1023 : code_rounded[9:0];

    // Sign-LMS step
    logic [3:0]         mu;
    logic signed [30:0] step;
    logic signed [31:0] k_next;

    always_comb begin
        mu     = slow ? mu_slow : mu_fast;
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
            cal_fail   <= 1'b0;
        end else begin
            phi_judged <= phi;

            if (!enable) begin
                k        <= k_init;
                count    <= '0;
                slow     <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                if (k_next < 0)
                    k <= '0;
                else if (k_next > 32'sh3fffffff)
                    k <= '1;
                else
                    k <= k_next[29:0];

                if (!slow) begin
                    count <= count + 1'b1;
                    slow  <= count == COUNT_BITS'(MU_CYCLES - 1);
                end

                if (slow && clip)
                    cal_fail <= 1'b1;
            end
        end
    end

endmodule
