// Phase-minimization accumulator with the divider's ratio word, DTC dither and phase error.
module pml (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               load,         // first falling edge after reset
    input  logic               pd_q,
    input  logic [23:0]        fcw,
    input  logic signed [3:0]  y,
    input  logic signed [7:0]  pml_preset,   // cycles
    input  logic [18:0]        dtc_gain,     // cycles per DTC code, Q0.19
    output logic [4:0]         ratio,
    output logic [6:0]         dtc,
    output logic signed [35:0] phi           // cycles, Q16.19
);

    localparam logic [31:0] SEED = 32'h2545_F491;

    // RATIO WORD
    // The divider takes the word about 6 oscillator cycles after its own edge, which
    // can be 4.5 cycles after the reference edge, so the decision enters combinationally.
    logic [4:0] base;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            base <= 5'd16;
        else
            base <= fcw[23:19] + 5'(y);
    end

    assign ratio = pd_q ? base + 5'd1 : base - 5'd1;

    // DTC LIMIT
    // Largest code whose delay stays within one period, by a binary search of 7 steps.
    logic [6:0]  limit, search, trial;
    logic [2:0]  bit_index;
    logic [25:0] trial_delay;
    logic        trial_fits;

    assign trial       = search | (7'd1 << bit_index);
    assign trial_delay = trial * dtc_gain;
    assign trial_fits  = trial_delay <= 26'd524288;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            limit     <= '0;
            search    <= '0;
            bit_index <= 3'd6;
        end else if (bit_index == 3'd0) begin
            limit     <= (dtc_gain == '0) ? 7'd0 : (trial_fits ? trial : search);
            search    <= '0;
            bit_index <= 3'd6;
        end else begin
            if (trial_fits)
                search <= trial;
            bit_index <= bit_index - 3'd1;
        end
    end

    // DTC DITHER
    // xorshift32, a linear generator of period 2^32-1; its top 10 bits scale to 0..limit.
    logic [31:0] dither_state, shift1, shift2, dither_next;
    logic [7:0]  span;
    logic [16:0] scaled;
    logic [6:0]  dtc_next;
    logic [25:0] delta;                      // cycles, Q7.19

    assign shift1      = dither_state ^ (dither_state << 13);
    assign shift2      = shift1 ^ (shift1 >> 17);
    assign dither_next = shift2 ^ (shift2 << 5);

    assign span     = {1'b0, limit} + 8'd1;
    assign scaled   = {7'd0, dither_state[31:22]} * {9'd0, span};
    assign dtc_next = 7'(scaled >> 10);
    assign delta    = dtc_next * dtc_gain;

    // PHASE ERROR
    logic signed [15:0] s_acc, s_next;
    logic signed [23:0] m_acc, m_next;       // cycles, Q4.19

    assign s_next = pd_q ? s_acc + 16'sd1 : s_acc - 16'sd1;
    assign m_next = m_acc + {y[3], y, 19'd0} - {5'd0, fcw[18:0]};

    // S and M after this edge's update pair with the delay of the next reference edge.
    logic [35:0] s_term, m_term, d_term;

    assign s_term = {s_next[15], s_next, 19'd0};
    assign m_term = {{12{m_next[23]}}, m_next};
    assign d_term = {10'd0, delta};
    assign phi    = $signed(s_term + m_term - d_term);

    // STATE UPDATE
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            s_acc        <= '0;
            m_acc        <= '0;
            dither_state <= SEED;
            dtc          <= '0;
        end else begin
            s_acc        <= load ? 16'(pml_preset) : s_next;
            m_acc        <= load ? '0 : m_next;
            dither_state <= dither_next;
            dtc          <= dtc_next;
        end
    end

endmodule
