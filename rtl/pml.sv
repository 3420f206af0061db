// Phase-minimization accumulator with the divider's ratio word, the DTC code and the phase error.
module pml (
    input  logic               ref_clk,          // reference ahead of the DTC
    input  logic               rst_n,
    input  logic               running,          // S loaded, phase error valid
    input  logic               load,
    input  logic               pd_q,
    input  logic               previous,         // decision of the edge before
    input  logic               fine_allowed,     // tracking gear after this edge, fine steps on
    input  logic [4:0]         fcw_integer,
    input  logic signed [3:0]  y,
    input  logic signed [20:0] m,                // cycles, Q2.19
    input  logic signed [7:0]  pml_preset,       // cycles
    input  logic [23:0]        dtc_gain,         // codes per cycle, Q8.16, start of the estimate
    input  logic [4:0]         lms_shift,        // first step, 2^-lms_shift of the estimate
    input  logic [4:0]         lms_final_shift,
    input  logic [31:0]        dither_seed,
    output logic [4:0]         ratio,
    output logic [7:0]         dtc,
    output logic signed [35:0] phi,              // cycles, Q16.19
    output logic               leave_fine
);

    localparam logic [31:0] SEED = 32'h2545_F491;
    localparam logic signed [23:0] OFFSET = 24'sd1048576;    // 2 cycles, Q.19
    localparam logic [4:0] RUN_LIMIT = 5'd16;

    // S, in 1/16 cycle, and D = S rounded up, the part the divider has taken
    logic signed [19:0] s, step;
    logic [4:0]         run;
    logic               fine;                    // S steps by 1/16 cycle

    assign step = fine ? 20'sd1 : 20'sd16;

    function automatic logic [4:0] whole_low(input logic signed [19:0] sixteenths);
        return 5'((sixteenths + 20'sd15) >>> 4);
    endfunction

    // RATIO WORD
    // The divider takes the word about 5.4 oscillator cycles after its own edge, which
    // can be soon after the latch decides, so the word for either decision is registered
    // and the decision picks one. Both follow the frequency word's integer part in reset.
    logic [4:0] ratio_up, ratio_down, base;

    assign base = fcw_integer + 5'(y);

    always_ff @(posedge ref_clk) begin
        ratio_up   <= base + whole_low(s + step) - whole_low(s);
        ratio_down <= base + whole_low(s - step) - whole_low(s);
    end

    assign ratio = !rst_n ? (pd_q ? fcw_integer + 5'd1 : fcw_integer - 5'd1)
                          : (pd_q ? ratio_up : ratio_down);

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
    // Sixteen fine steps of one sign return S to whole cycles, rounded up as D is.
    logic [4:0]         run_up, run_down;
    logic               leave_up, leave_down, fine_up, fine_down;
    logic signed [19:0] s_up, s_down, raised_up, raised_down;

    assign run_up      = !fine ? 5'd0 : (run != 5'd0 && previous) ? run + 5'd1 : 5'd1;
    assign run_down    = !fine ? 5'd0 : (run != 5'd0 && !previous) ? run + 5'd1 : 5'd1;
    assign leave_up    = run_up == RUN_LIMIT;
    assign leave_down  = run_down == RUN_LIMIT;
    assign fine_up     = fine_allowed && !leave_up;
    assign fine_down   = fine_allowed && !leave_down;
    assign raised_up   = (s + step + 20'sd15) & ~20'sd15;
    assign raised_down = (s - step + 20'sd15) & ~20'sd15;
    assign s_up        = leave_up ? raised_up : s + step;
    assign s_down      = leave_down ? raised_down : s - step;
    assign leave_fine  = pd_q ? leave_up : leave_down;

    // DTC CODE
    // The delay for the next edge is M + 2 + (D - S) + u cycles, with u over a whole cycle
    // in whole steps and over 1/8 cycle in fine steps, so the DTC cancels the modulator's
    // error and the fraction of S. M > -2 and D >= S, so the code is never below zero.
    // The code for either decision is formed before the decision arrives.
    logic [23:0] gain, gain_now;
    logic [7:0]  dtc_up, dtc_down;

    assign gain_now = running ? gain : dtc_gain;

    /* verilator lint_off UNUSEDSIGNAL */
    function automatic logic [7:0] dtc_code(input logic signed [19:0] s_after, input logic fine_after,
                                            input logic signed [20:0] error, input logic [18:0] dither,
                                            input logic [23:0] gain_used);
        logic signed [23:0] delta;               // cycles, Q.19
        logic signed [48:0] delay_codes;         // codes, Q.35
        logic signed [19:0] fraction;            // D - S, sixteenths
        fraction    = ((s_after + 20'sd15) & ~20'sd15) - s_after;
        delta       = 24'(error) + OFFSET + 24'(fraction <<< 15)
                    + $signed({5'd0, fine_after ? dither >> 3 : dither});
        delay_codes = 49'(delta) * $signed({25'd0, gain_used});
        return (delay_codes[48:43] != '0) ? 8'd255 : delay_codes[42:35];
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    assign dtc_up   = dtc_code(s_up, fine_up, m, dither_for_next, gain_now);
    assign dtc_down = dtc_code(s_down, fine_down, m, dither_for_next, gain_now);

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
    // phi = D + M - delta for this edge, in which M and D cancel.
    assign phi = (36'(s) <<< 15) - 36'(OFFSET) - $signed({17'd0, fine ? dither_now >> 3 : dither_now});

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
            fine         <= 1'b0;
            run          <= '0;
        end else begin
            dither_state <= dither_next;
            dtc          <= pd_q ? dtc_up : dtc_down;
            m_positive   <= m > 21'sd0;
            m_negative   <= m < 21'sd0;
            fine         <= pd_q ? fine_up : fine_down;
            run          <= pd_q ? run_up : run_down;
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
                s <= pd_q ? s_up : s_down;
        end
    end

endmodule
