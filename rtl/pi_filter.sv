// Proportional-integral loop filter with a first-order sigma-delta on the DAC code.
module pi_filter (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               load,            // first falling edge after reset
    input  logic signed [35:0] phi,             // cycles, Q16.19
    input  logic [7:0]         preset_code,
    input  logic [7:0]         kp_mantissa,     // Kp = mantissa / 2^shift, codes per cycle
    input  logic [4:0]         kp_shift,
    input  logic [7:0]         ki_mantissa,
    input  logic [4:0]         ki_shift,
    input  logic [2:0]         gear,            // 0 is acquisition
    input  logic [1:0]         kp_stage_shift,  // extra shift per gear stage
    input  logic [2:0]         ki_stage_shift,
    output logic [7:0]         code
);

    localparam logic signed [26:0] PHI_MAX = 27'sh3FF_FFFF;
    localparam logic signed [26:0] PHI_MIN = -27'sh400_0000;
    localparam logic signed [49:0] INTEGRATOR_MAX = 50'sh00FF_FFFF_FFFF;

    // GAINS
    logic [5:0] kp_total, ki_total;

    assign kp_total = {1'b0, kp_shift} + 6'(gear) * 6'(kp_stage_shift);
    assign ki_total = {1'b0, ki_shift} + 6'(gear) * 6'(ki_stage_shift);

    // Phase error limited to +-256 cycles
    logic signed [26:0] phi_limited;

    assign phi_limited = (phi > 36'(PHI_MAX)) ? PHI_MAX
                       : (phi < 36'(PHI_MIN)) ? PHI_MIN
                       : phi[26:0];

    // PROPORTIONAL AND INTEGRAL TERMS
    logic signed [35:0] kp_product, ki_product;
    logic signed [35:0] kp_term;                 // codes, Q.19
    logic signed [48:0] ki_term;                 // codes, Q.32

    assign kp_product = phi_limited * $signed({1'b0, kp_mantissa});
    assign ki_product = phi_limited * $signed({1'b0, ki_mantissa});
    assign kp_term    = kp_product >>> kp_total;
    assign ki_term    = $signed({ki_product, 13'd0}) >>> ki_total;

    // INTEGRATOR
    // Codes, Q10.32. A fast oscillator makes phi grow, so both terms subtract.
    logic signed [42:0] integrator;
    logic signed [49:0] integrator_sum;
    logic signed [42:0] integrator_next;

    assign integrator_sum = 50'(integrator) - 50'(ki_term);

    assign integrator_next = (integrator_sum < 50'sd0) ? '0
                           : (integrator_sum > INTEGRATOR_MAX) ? 43'(INTEGRATOR_MAX)
                           : integrator_sum[42:0];

    // SIGMA-DELTA
    logic signed [36:0] control;                 // codes, Q.19
    logic signed [33:0] dithered;                // codes, Q.16
    logic [15:0]        residue, residue_next;
    logic [7:0]         code_next;

    assign control  = 37'(integrator_next >>> 13) - 37'(kp_term);
    assign dithered = 34'(control >>> 3) + $signed({18'd0, residue});

    logic below, above;

    assign below        = dithered < 34'sd0;
    assign above        = dithered >= 34'sh100_0000;
    assign code_next    = below ? 8'd0 : above ? 8'd255 : dithered[23:16];
    assign residue_next = (below || above) ? 16'd0 : dithered[15:0];

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            residue    <= '0;
            code       <= '0;
        end else if (load) begin
            integrator <= {3'd0, preset_code, 32'd0};
            residue    <= '0;
            code       <= preset_code;
        end else begin
            integrator <= integrator_next;
            residue    <= residue_next;
            code       <= code_next;
        end
    end

endmodule
