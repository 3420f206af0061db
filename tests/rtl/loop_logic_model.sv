// Bench model of the loop core's ports: a whole-step PML with a first-order modulator and a PI in real numbers.
/* verilator lint_off DECLFILENAME */
/* verilator lint_off UNUSEDSIGNAL */
module loop_logic (
    input  logic              ref_direct,
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              pd_q,
    input  logic [23:0]       fcw,
    input  logic signed [7:0] pml_preset,
    input  logic [23:0]       dtc_gain,
    input  logic [4:0]        lms_shift,
    input  logic [4:0]        lms_final_shift,
    input  logic [31:0]       dither_seed,
    input  logic [7:0]        kp_mantissa,
    input  logic [4:0]        kp_shift,
    input  logic [7:0]        ki_mantissa,
    input  logic [4:0]        ki_shift,
    input  logic [1:0]        kp_stage_shift,
    input  logic [2:0]        ki_stage_shift,
    input  logic [7:0]        kp_track_mantissa,
    input  logic [4:0]        kp_track_shift,
    input  logic [7:0]        ki_track_mantissa,
    input  logic [4:0]        ki_track_shift,
    input  logic              loop_enable,
    input  logic              realign,
    input  logic              clear_s,
    input  logic              integrator_load,
    input  logic [7:0]        load_code,
    input  logic              integrator_add,
    input  logic signed [17:0] add_codes,
    input  logic              restage,
    input  logic              hold_acq,
    input  logic              fine_enable,
    input  logic              ratio_override,
    input  logic [4:0]        ratio_value,
    output logic [7:0]        dtc,
    output logic [4:0]        ratio,
    output logic [7:0]        code,
    output logic              running,
    output logic signed [35:0] phi,
    output logic [7:0]        integrator_code,
    output logic [2:0]        gear,
    output logic              fine,
    output logic              fallback
);
/* verilator lint_on UNUSEDSIGNAL */

    localparam int STAGE_CYCLES = 512;

    real         integrator, error, kp, ki, control, residue;
    int          s, stage_count;
    logic [18:0] accumulator;
    logic        carry, aligning, previous;
    logic [4:0]  base;

    // RATIO
    // The word for either decision is launched on the delayed edge, and pd_q picks one.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            base <= fcw[23:19];
        else
            base <= fcw[23:19] + 5'(carry);
    end

    assign ratio = ratio_override ? ratio_value
                 : !loop_enable ? base
                 : pd_q ? base + 5'd1 : base - 5'd1;

    // GAINS
    always @* begin
        if (gear == 3'd4) begin
            kp = real'(kp_track_mantissa) / real'(longint'(1) << kp_track_shift);
            ki = real'(ki_track_mantissa) / real'(longint'(1) << ki_track_shift);
        end else begin
            kp = real'(kp_mantissa) / real'(longint'(1) << (kp_shift + gear * kp_stage_shift));
            ki = real'(ki_mantissa) / real'(longint'(1) << (ki_shift + gear * ki_stage_shift));
        end
    end

    // LOOP
    always @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            integrator  <= 0.0;
            error       <= 0.0;
            s           <= 0;
            accumulator <= '0;
            carry       <= 1'b0;
            aligning    <= 1'b0;
            previous    <= 1'b0;
            running     <= 1'b0;
            gear        <= '0;
            stage_count <= 0;
            fallback    <= 1'b0;
            code        <= '0;
            residue     <= 0.0;
        end else begin
            fallback <= 1'b0;
            {carry, accumulator} <= {1'b0, accumulator} + {1'b0, fcw[18:0]};
            previous <= pd_q;

            if (integrator_load)
                integrator <= real'(load_code);
            else if (integrator_add)
                integrator <= (integrator + real'(add_codes) / 256.0 < 0.0) ? 0.0
                            : (integrator + real'(add_codes) / 256.0 > 255.99) ? 255.99
                            : integrator + real'(add_codes) / 256.0;

            if (realign) begin
                running  <= 1'b0;
                aligning <= 1'b1;
            end

            if (clear_s)
                s <= int'(pml_preset);

            if (restage || !running || hold_acq) begin
                gear        <= '0;
                stage_count <= 0;
            end else if (gear != 3'd4) begin
                stage_count <= stage_count + 1;
                if (stage_count == STAGE_CYCLES - 1) begin
                    gear        <= gear + 3'd1;
                    stage_count <= 0;
                end
            end

            if (loop_enable && !realign) begin
                if (!running) begin
                    if (aligning && pd_q != previous) begin
                        running  <= 1'b1;
                        aligning <= 1'b0;
                        s        <= int'(pml_preset);
                        error    <= 0.0;
                    end
                end else begin
                    s     <= s + (pd_q ? 1 : -1);
                    error <= error + (carry ? 1.0 : 0.0) - real'(fcw[18:0]) / 524288.0;
                    if (!integrator_load && !integrator_add)
                        integrator <= (integrator - ki * real'(s) < 0.0) ? 0.0
                                    : (integrator - ki * real'(s) > 255.99) ? 255.99
                                    : integrator - ki * real'(s);
                    if (gear != 3'd0 && (s > 8 || s < -8)) begin
                        gear        <= '0;
                        stage_count <= 0;
                        fallback    <= 1'b1;
                    end
                end
            end

            code    <= 8'($rtoi(control));
            residue <= control - real'($rtoi(control));
        end
    end

    // first-order sigma-delta to the DAC
    always @* begin
        control = (running && loop_enable ? integrator - kp * real'(s) : integrator) + residue;
        control = (control < 0.0) ? 0.0 : (control > 255.0) ? 255.0 : control;
    end

    assign phi             = 36'($rtoi((real'(s) + error) * 524288.0));
    assign integrator_code = 8'($rtoi(integrator));
    assign dtc             = '0;
    assign fine            = fine_enable && gear == 3'd4;

endmodule
