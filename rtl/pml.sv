// Phase-minimization accumulator with the divider's ratio word, the DTC code and the phase error.
module pml (
    input  logic               ref_direct,       // reference ahead of the DTC
    input  logic               ref_clk,          // delayed reference, the latch clock
    input  logic               rst_n,
    input  logic               pd_q,
    input  logic               running,          // S counted the divider's corrections up to this edge
    input  logic               started,          // not the first edge out of reset
    input  logic               load,             // S := pml_preset at this edge
    input  logic               clear_s,
    input  logic               previous,         // decision of the edge before
    input  logic               fine_allowed,     // tracking gear after this edge, fine steps on
    input  logic               ratio_override,   // divider word after this edge: ratio_value,
    input  logic               loop_open,        // the integer part and the modulator,
    input  logic               aligning,         // those one cycle either way, else the carry of S
    input  logic [4:0]         fcw_integer,
    input  logic [4:0]         ratio_value,
    input  logic signed [3:0]  y_next,
    input  logic signed [20:0] m,                // cycles, Q2.19
    input  logic signed [7:0]  pml_preset,       // cycles
    input  logic [23:0]        dtc_gain,         // codes per cycle, Q8.16, start of the estimate
    input  logic [4:0]         lms_shift,        // first step, 2^-lms_shift of the estimate
    input  logic [4:0]         lms_final_shift,
    input  logic [31:0]        dither_seed,
    output logic [4:0]         ratio,
    output logic [7:0]         dtc,
    output logic signed [35:0] phi,              // cycles, Q16.19
    output logic               fine,             // S steps by 1/16 cycle
    output logic               leave_fine
);

    localparam logic [31:0] SEED = 32'h2545_F491;
    localparam logic signed [23:0] OFFSET = 24'sd1048576;    // 2 cycles, Q.19
    localparam logic [4:0] RUN_LIMIT = 5'd16;
    localparam logic signed [20:0] S_MAX = 21'sd524272;      // whole cycles, so a raise stays inside
    localparam logic signed [20:0] S_MIN = -21'sd524288;

    // S in 1/16 cycle. D, S rounded up, is the part the divider has taken.
    logic signed [19:0] s, preset;
    logic [4:0]         run;
    logic signed [20:0] step;

    assign step   = fine ? 21'sd1 : 21'sd16;
    assign preset = (20'(pml_preset) + 20'sd2) <<< 4;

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

    // STEP FOR EITHER DECISION
    // Sixteen fine steps of one sign, or any other end of fine steps, round S up to whole
    // cycles, which leaves D and the divider as they are. S saturates rather than wrap,
    // because a wrapped S reverses the loop.
    function automatic logic signed [19:0] s_after(input logic signed [20:0] stepped, input logic fine_after);
        logic signed [20:0] whole;
        whole = fine_after ? stepped : (stepped + 21'sd15) & ~21'sd15;
        if (whole > S_MAX)
            whole = S_MAX;
        else if (whole < S_MIN)
            whole = S_MIN;
        s_after = whole[19:0];
    endfunction

    logic [4:0]         run_up, run_down;
    logic               leave_up, leave_down, fine_up, fine_down;
    logic signed [20:0] stepped_up, stepped_down;
    logic signed [19:0] s_up, s_down;

    assign run_up       = !fine ? 5'd0 : (run != 5'd0 && previous) ? run + 5'd1 : 5'd1;
    assign run_down     = !fine ? 5'd0 : (run != 5'd0 && !previous) ? run + 5'd1 : 5'd1;
    assign leave_up     = run_up == RUN_LIMIT;
    assign leave_down   = run_down == RUN_LIMIT;
    assign fine_up      = fine_allowed && !leave_up;
    assign fine_down    = fine_allowed && !leave_down;
    assign stepped_up   = running ? 21'(s) + step : 21'(s);
    assign stepped_down = running ? 21'(s) - step : 21'(s);
    assign s_up         = (load || clear_s) ? preset : s_after(stepped_up, fine_up);
    assign s_down       = (load || clear_s) ? preset : s_after(stepped_down, fine_down);
    assign leave_fine   = pd_q ? leave_up : leave_down;

    // RATIO WORD
    // The word for either decision is formed on ref_direct from the state after the edge and
    // passed on at the delayed edge, after which pd_q picks one. The divider takes its word
    // up to 1.6 cycles plus 5.4 cycles after the delayed edge, so a word launched on
    // ref_direct could change under that read. Before running, the PML steps the divider by a
    // whole cycle without counting it in S.
    logic signed [19:0] s_next;
    logic               fine_next;
    logic [4:0]         base, word_up, word_down, ratio_up, ratio_down;
    logic               carry_up, carry_down;

    assign s_next     = pd_q ? s_up : s_down;
    assign fine_next  = pd_q ? fine_up : fine_down;
    assign base       = fcw_integer + 5'(y_next);
    assign carry_up   = !fine_next || s_next[3:0] == 4'd0;
    assign carry_down = !fine_next || s_next[3:0] == 4'd1;

    always_ff @(posedge ref_direct) begin
        if (ratio_override) begin
            word_up   <= ratio_value;
            word_down <= ratio_value;
        end else if (loop_open) begin
            word_up   <= base;
            word_down <= base;
        end else if (aligning) begin
            word_up   <= base + 5'd1;
            word_down <= base - 5'd1;
        end else begin
            word_up   <= base + 5'(carry_up);
            word_down <= base - 5'(carry_down);
        end
    end

    always_ff @(posedge ref_clk) begin
        ratio_up   <= word_up;
        ratio_down <= word_down;
    end

    assign ratio = !rst_n ? fcw_integer : (pd_q ? ratio_up : ratio_down);

    // DTC CODE
    // The delay for the next edge is M + 2 + (D - S) + u cycles, with u over a whole cycle
    // in whole steps and over 1/8 cycle in fine steps, so the DTC cancels the modulator's
    // error and the fraction of S. M > -2 and D >= S, so the code is never below zero. The
    // code stops at 5.5 cycles of the gain estimate, where pd_q still leaves the DTC its
    // precharge before the next reference edge.
    logic [23:0] gain, gain_now;
    logic [7:0]  dtc_up, dtc_down, dtc_up_held, dtc_down_held;

    assign gain_now = started ? gain : dtc_gain;

    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic [7:0] dtc_code(input logic signed [19:0] s_code, input logic fine_code,
                                            input logic signed [20:0] error, input logic [18:0] dither,
                                            input logic [23:0] gain_used);
        logic signed [23:0] delta;               // cycles, Q.19
        logic signed [48:0] delay_codes;         // codes, Q.35
        logic signed [19:0] fraction;            // D - S, sixteenths
        logic [27:0]        limit;               // codes, Q.17
        logic [13:0]        whole;
        fraction    = ((s_code + 20'sd15) & ~20'sd15) - s_code;
        delta       = 24'(error) + OFFSET + 24'(fraction <<< 15)
                    + $signed({5'd0, fine_code ? dither >> 3 : dither});
        delay_codes = 49'(delta) * $signed({25'd0, gain_used});
        limit       = 28'(gain_used) * 28'd11;
        whole       = delay_codes[48:35];
        if (14'(limit[27:17]) < whole)
            whole = 14'(limit[27:17]);
        dtc_code    = (whole > 14'd255) ? 8'd255 : whole[7:0];
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    assign dtc_up   = dtc_code(s_up, fine_up, m, dither_for_next, gain_now);
    assign dtc_down = dtc_code(s_down, fine_down, m, dither_for_next, gain_now);

    // Launched half a period ahead of the reference edge that uses it, so the code has
    // settled before that edge closes the DTC's pass gates. The library has no falling-edge
    // flop with a reset, so rst_n gates the data instead: the pair is zero through the edge
    // at which the synchroniser releases the core, and the code cannot change under it.
    always_ff @(negedge ref_direct) begin
        dtc_up_held   <= rst_n ? dtc_up : 8'd0;
        dtc_down_held <= rst_n ? dtc_down : 8'd0;
    end

    assign dtc = !rst_n ? 8'd0 : (pd_q ? dtc_up_held : dtc_down_held);

    // GAIN ESTIMATE
    // Sign-LMS on the decision times the sign of the M that the edge's delay cancelled.
    // A gain too high delays by more than M, so the latch reads early when M > 0. It learns
    // in fine steps only, because in whole steps it wanders by over 10% near 1/2 and 1/4.
    // The step halves every 2048 learning edges down to the final step.
    logic        m_positive, m_negative, lower, raise, learn;
    logic [4:0]  step_shift;
    logic [10:0] step_count;
    logic [23:0] gain_step;
    logic [24:0] gain_raised;

    assign learn       = running && fine;
    assign gain_step   = gain >> step_shift;
    assign lower       = (m_positive && pd_q) || (m_negative && !pd_q);
    assign raise       = (m_positive && !pd_q) || (m_negative && pd_q);
    assign gain_raised = {1'b0, gain} + {1'b0, gain_step};

    // PHASE ERROR
    // phi = D + M - delta for this edge, in which M and D cancel.
    assign phi = (36'(s) <<< 15) - 36'(OFFSET) - $signed({17'd0, fine ? dither_now >> 3 : dither_now});

    // STATE UPDATE
    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            dither_state <= '0;
            gain         <= '0;
            m_positive   <= 1'b0;
            m_negative   <= 1'b0;
            step_shift   <= '0;
            step_count   <= '0;
            s            <= '0;
            fine         <= 1'b0;
            run          <= '0;
        end else begin
            dither_state <= dither_next;
            m_positive   <= m > 21'sd0;
            m_negative   <= m < 21'sd0;
            s            <= s_next;
            fine         <= fine_next;
            run          <= pd_q ? run_up : run_down;
            if (!started) begin
                gain       <= dtc_gain;
                step_shift <= lms_shift;
                step_count <= '0;
            end else if (learn) begin
                step_count <= step_count + 11'd1;
                if (step_count == '1 && step_shift < lms_final_shift)
                    step_shift <= step_shift + 5'd1;
                if (lower)
                    gain <= gain - gain_step;
                else if (raise)
                    gain <= gain_raised[24] ? 24'hFF_FFFF : gain_raised[23:0];
            end
        end
    end

endmodule
