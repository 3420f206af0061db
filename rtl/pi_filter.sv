// Proportional-integral loop filter with a second-order sigma-delta on the DAC code.
module pi_filter (
    input  logic               ref_direct,
    input  logic               rst_n,
    input  logic               running,
    input  logic               load,               // S loads, so the sigma-delta restarts from the integrator
    input  logic signed [35:0] phi,                // cycles, Q16.19
    input  logic               integrator_load,
    input  logic [7:0]         load_code,
    input  logic               integrator_add,
    input  logic signed [17:0] add_codes,          // Q10.8
    input  logic [7:0]         kp_mantissa,        // Kp = mantissa / 2^shift, codes per cycle
    input  logic [4:0]         kp_shift,
    input  logic [7:0]         ki_mantissa,
    input  logic [4:0]         ki_shift,
    input  logic [1:0]         kp_stage_shift,     // extra shift a gear stage
    input  logic [2:0]         ki_stage_shift,
    input  logic [7:0]         kp_track_mantissa,  // gains of the tracking gear
    input  logic [4:0]         kp_track_shift,
    input  logic [7:0]         ki_track_mantissa,
    input  logic [4:0]         ki_track_shift,
    input  logic [2:0]         gear,               // 0 is acquisition, 4 tracking
    output logic [7:0]         code,
    output logic [7:0]         integrator_code
);

    localparam logic [2:0] TRACKING = 3'd4;
    localparam logic signed [26:0] PHI_MAX = 27'sh3FF_FFFF;
    localparam logic signed [26:0] PHI_MIN = -27'sh400_0000;
    localparam logic signed [49:0] INTEGRATOR_MAX = 50'sh00FF_FFFF_FFFF;
    localparam logic [23:0] CODE_ONE  = 24'h01_0000;               // Q8.16
    localparam logic [23:0] CODE_HIGH = 24'hFE_0000;
    localparam logic signed [33:0] CODE_TOP = 34'sh0FF_0000;

    // GAINS
    logic [7:0] kp_now, ki_now;
    logic [5:0] kp_total, ki_total;

    assign kp_now   = (gear == TRACKING) ? kp_track_mantissa : kp_mantissa;
    assign ki_now   = (gear == TRACKING) ? ki_track_mantissa : ki_mantissa;
    assign kp_total = (gear == TRACKING) ? {1'b0, kp_track_shift}
                                         : {1'b0, kp_shift} + 6'(gear) * 6'(kp_stage_shift);
    assign ki_total = (gear == TRACKING) ? {1'b0, ki_track_shift}
                                         : {1'b0, ki_shift} + 6'(gear) * 6'(ki_stage_shift);

    // Phase error limited to +-128 cycles
    logic signed [26:0] phi_limited;
    logic               clamped;

    assign clamped     = phi > 36'(PHI_MAX) || phi < 36'(PHI_MIN);
    assign phi_limited = (phi > 36'(PHI_MAX)) ? PHI_MAX
                       : (phi < 36'(PHI_MIN)) ? PHI_MIN
                       : phi[26:0];

    // PROPORTIONAL AND INTEGRAL TERMS
    logic signed [35:0] kp_product, ki_product;
    logic signed [35:0] kp_term;                 // codes, Q.19
    logic signed [48:0] ki_term;                 // codes, Q.32

    assign kp_product = phi_limited * $signed({1'b0, kp_now});
    assign ki_product = phi_limited * $signed({1'b0, ki_now});
    assign kp_term    = kp_product >>> kp_total;
    assign ki_term    = $signed({ki_product, 13'd0}) >>> ki_total;

    // INTEGRATOR
    // Codes, Q8.32. A fast oscillator makes phi grow, so both terms subtract. The integrator
    // stops while phi is clamped, because a supply step otherwise winds the tracking gear up
    // for milliseconds.
    logic signed [42:0] integrator;
    logic signed [49:0] integrator_sum;
    logic signed [42:0] integrator_next;

    assign integrator_sum = 50'(integrator) - ((running && !clamped) ? 50'(ki_term) : 50'sd0)
                          + (integrator_add ? 50'(add_codes) <<< 24 : 50'sd0);
    assign integrator_code = integrator[39:32];

    assign integrator_next = (integrator_sum < 50'sd0) ? '0
                           : (integrator_sum > INTEGRATOR_MAX) ? 43'(INTEGRATOR_MAX)
                           : integrator_sum[42:0];

    // SIGMA-DELTA
    // Error feedback of second order on the 16 bits below the code. Within one code of
    // either end it falls to first order, so the quantizer never saturates and the
    // error stays within one code without a limit cycle.
    logic signed [36:0] control;                 // codes, Q.19
    logic signed [33:0] target;                  // codes, Q.16
    logic [23:0]        level, shaped;           // codes, Q8.16
    logic [15:0]        error1, error2;
    logic               first_order;

    assign control     = 37'(integrator_next >>> 13) - 37'(kp_term);
    assign target      = 34'(control >>> 3);
    assign level       = (target < 34'sd0) ? 24'd0 : (target > CODE_TOP) ? 24'(CODE_TOP) : target[23:0];
    assign first_order = (level < CODE_ONE) || (level >= CODE_HIGH);
    assign shaped      = first_order ? level + {8'd0, error1}
                                     : level + {7'd0, error1, 1'b0} - {8'd0, error2};

    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= '0;
            error1     <= '0;
            error2     <= '0;
            code       <= '0;
        end else if (integrator_load) begin
            integrator <= {3'd0, load_code, 32'd0};
            error1     <= '0;
            error2     <= '0;
            code       <= load_code;
        end else begin
            integrator <= integrator_next;
            if (running) begin
                error1 <= shaped[15:0];
                error2 <= error1;
                code   <= shaped[23:16];
            end else if (load) begin
                error1 <= '0;
                error2 <= '0;
                code   <= integrator_next[39:32];
            end
        end
    end

endmodule
