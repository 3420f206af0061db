// Phase-minimization accumulator with the divider's ratio word, the DTC code and the phase error.
module pml (
    input  logic               ref_clk,      // reference ahead of the DTC
    input  logic               rst_n,
    input  logic               running,      // S loaded, phase error valid
    input  logic               load,
    input  logic               pd_q,
    input  logic [4:0]         fcw_integer,
    input  logic signed [3:0]  y,
    input  logic signed [20:0] m,            // cycles, Q2.19
    input  logic signed [7:0]  pml_preset,   // cycles
    input  logic [23:0]        dtc_gain,     // codes per cycle, Q8.16, start of the estimate
    input  logic [4:0]         lms_shift,      // first step, 2^-lms_shift of the estimate
    input  logic [4:0]         lms_final_shift,
    input  logic [31:0]        dither_seed,
    output logic [4:0]         ratio,
    output logic [7:0]         dtc,
    output logic signed [35:0] phi           // cycles, Q16.19
);

    localparam logic [31:0] SEED = 32'h2545_F491;
    localparam logic signed [23:0] OFFSET = 24'sd1048576;    // 2 cycles, Q.19

    // RATIO WORD
    // The divider takes the word about 5.4 oscillator cycles after its own edge, which
    // can be soon after the latch decides, so the decision enters combinationally. The
    // registered part follows the frequency word's integer part while in reset.
    logic [4:0] base, base_now;

    always_ff @(posedge ref_clk)
        base <= fcw_integer + 5'(y);

    assign base_now = rst_n ? base : fcw_integer;
    assign ratio    = pd_q ? base_now + 5'd1 : base_now - 5'd1;

    // DITHER
    // xorshift32, a linear generator of period 2^32-1. The state is zero only after reset,
    // and then takes the seed.
    logic [31:0] dither_state, shift1, shift2, dither_next;
    logic [18:0] dither_now, dither_for_next;    // fraction of a cycle

    assign shift1      = dither_state ^ (dither_state << 13);
    assign shift2      = shift1 ^ (shift1 >> 17);
    assign dither_next = (dither_state == '0) ? ((dither_seed == '0) ? SEED : dither_seed)
                                              : shift2 ^ (shift2 << 5);

    assign dither_now      = dither_state[31:13];
    assign dither_for_next = dither_next[31:13];

    // DTC CODE
    // The delay for the next edge is M + 2 + u cycles, so the DTC cancels the modulator's
    // error. M > -2, so the code is never below zero.
    logic [23:0]        gain, gain_now;
    logic signed [23:0] delta;                   // cycles, Q.19
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [48:0] delay_codes;             // codes, Q.35
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]         dtc_next;

    assign gain_now    = running ? gain : dtc_gain;
    assign delta       = 24'(m) + OFFSET + $signed({5'd0, dither_for_next});
    assign delay_codes = 49'(delta) * $signed({25'd0, gain_now});
    assign dtc_next    = (delay_codes[48:43] != '0) ? 8'd255 : delay_codes[42:35];

    // GAIN ESTIMATE
    // Sign-LMS on the decision times the sign of the M that the edge's delay cancelled.
    // A gain too high delays by more than M, so the latch reads early when M > 0. The
    // step halves every 2048 edges after load down to the final step, because one step
    // small enough to hold the estimate within 3% takes over 100 us to get there.
    logic        m_positive, m_negative, lower, raise;
    logic [4:0]  step_shift;
    logic [10:0] step_count;
    logic [23:0] gain_step;
    logic [24:0] gain_raised;

    assign gain_step   = gain >> step_shift;
    assign lower       = (m_positive && pd_q) || (m_negative && !pd_q);
    assign raise       = (m_positive && !pd_q) || (m_negative && pd_q);
    assign gain_raised = {1'b0, gain} + {1'b0, gain_step};

    // PHASE ERROR
    // phi = D + M - delta for this edge, in which M cancels.
    logic signed [19:0] s, s_next;               // cycles, Q16.4

    assign s_next = pd_q ? s + 20'sd16 : s - 20'sd16;
    assign phi    = (36'(s) <<< 15) - 36'(OFFSET) - $signed({17'd0, dither_now});

    // STATE UPDATE
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            dither_state <= '0;
            dtc          <= '0;
            gain         <= '0;
            m_positive   <= 1'b0;
            m_negative   <= 1'b0;
            step_shift   <= '0;
            step_count   <= '0;
            s            <= '0;
        end else begin
            dither_state <= dither_next;
            dtc          <= dtc_next;
            m_positive   <= m > 21'sd0;
            m_negative   <= m < 21'sd0;
            if (!running) begin
                step_shift <= lms_shift;
                step_count <= '0;
            end else begin
                step_count <= step_count + 11'd1;
                if (step_count == '1 && step_shift < lms_final_shift)
                    step_shift <= step_shift + 5'd1;
            end
            if (!running)
                gain <= dtc_gain;
            else if (lower)
                gain <= gain - gain_step;
            else if (raise)
                gain <= gain_raised[24] ? 24'hFF_FFFF : gain_raised[23:0];
            if (load)
                s <= (20'(pml_preset) + 20'sd2) <<< 4;
            else if (running)
                s <= s_next;
        end
    end

endmodule
