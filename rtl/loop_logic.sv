// Loop core of the synthesizer, clocked by the reference ahead of the DTC.
module loop_logic (
    input  logic               ref_direct,
    input  logic               ref_clk,
    /* verilator lint_off SYNCASYNCNET */
    input  logic               rst_n,              // released synchronously to ref_direct
    /* verilator lint_on SYNCASYNCNET */
    input  logic               pd_q,
    input  logic [23:0]        fcw,                // 5 integer bits, 19 fractional bits
    input  logic signed [7:0]  pml_preset,         // cycles of phase error at a load
    input  logic [23:0]        dtc_gain,           // codes per cycle, Q8.16, taken at reset only
    input  logic [4:0]         lms_shift,
    input  logic [4:0]         lms_final_shift,
    input  logic [31:0]        dither_seed,        // zero takes the built-in seed
    input  logic [7:0]         kp_mantissa,
    input  logic [4:0]         kp_shift,
    input  logic [7:0]         ki_mantissa,
    input  logic [4:0]         ki_shift,
    input  logic [1:0]         kp_stage_shift,
    input  logic [2:0]         ki_stage_shift,
    input  logic [7:0]         kp_track_mantissa,
    input  logic [4:0]         kp_track_shift,
    input  logic [7:0]         ki_track_mantissa,
    input  logic [4:0]         ki_track_shift,
    input  logic               loop_enable,
    input  logic               realign,
    input  logic               clear_s,
    input  logic               integrator_load,
    input  logic [7:0]         load_code,
    input  logic               integrator_add,
    input  logic signed [17:0] add_codes,          // codes, Q10.8
    input  logic               restage,
    input  logic               hold_acq,
    input  logic               fine_enable,
    input  logic               ratio_override,
    input  logic [4:0]         ratio_value,
    output logic [7:0]         dtc,
    output logic [4:0]         ratio,
    output logic [7:0]         code,
    output logic               running,
    output logic signed [35:0] phi,                // cycles, Q16.19
    output logic [7:0]         integrator_code,
    output logic [2:0]         gear,
    output logic               fine,
    output logic               fallback
);

    localparam int STAGE_CYCLES = 512;
    localparam int STAGES       = 4;
    localparam logic signed [35:0] FALLBACK_PHI = 36'sd4194304;    // 8 cycles, Q.19

    // EDGES
    // Decision k is held on pd_q from delayed edge k to delayed edge k+1, which comes at least
    // the DTC's code-0 delay after rising edge k+1, so every state register takes it there.
    // The DTC code of edge k+1 depends on decision k and is launched for either decision on
    // falling edge k. The ratio word of the divider cycle that ends at div edge k+1 is
    // launched for either decision on delayed edge k. pd_q picks both after they launch.

    // START
    // S loads once two successive decisions differ, so that the PML has brought the divided
    // edge to the latch before the phase error counts. Until then the PML steps the divider
    // by whole cycles without counting them.
    logic enabled, started, decided, previous, load, running_next;

    assign enabled      = loop_enable && !ratio_override;
    assign load         = enabled && !realign && !running && decided && (pd_q != previous);
    assign running_next = enabled && !realign && (running || load);

    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            started  <= 1'b0;
            decided  <= 1'b0;
            previous <= 1'b0;
            running  <= 1'b0;
        end else begin
            started  <= 1'b1;
            decided  <= enabled;
            previous <= pd_q;
            running  <= running_next;
        end
    end

    // GEAR STAGES
    // In any gear above acquisition a phase error over 8 cycles restages the loop, and so
    // does leaving fine steps.
    logic [8:0] stage_count;
    logic       hold_gear, far, fallback_now, tracking_next, leave_fine;

    assign hold_gear     = !running || hold_acq || restage || realign || !enabled;
    assign far           = phi > FALLBACK_PHI || phi < -FALLBACK_PHI;
    assign fallback_now  = running && gear != '0 && far;
    assign tracking_next = !hold_gear && !fallback_now
                        && (gear == 3'(STAGES) || (gear == 3'(STAGES - 1) && stage_count == 9'(STAGE_CYCLES - 1)));

    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            gear        <= '0;
            stage_count <= '0;
            fallback    <= 1'b0;
        end else begin
            fallback <= fallback_now;
            if (hold_gear || fallback_now || leave_fine) begin
                gear        <= '0;
                stage_count <= '0;
            end else if (gear != 3'(STAGES)) begin
                stage_count <= stage_count + 9'd1;
                if (stage_count == 9'(STAGE_CYCLES - 1))
                    gear <= gear + 3'd1;
            end
        end
    end

    // DATAPATH
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [3:0]  y;                         // read by the trace testbench only
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [3:0]  y_next;
    logic signed [20:0] m;
    logic [7:0]         filter_code;

    mash111 modulator (
        .ref_direct (ref_direct),
        .rst_n      (rst_n),
        .frac       (fcw[18:0]),
        .y          (y),
        .y_next     (y_next),
        .m          (m)
    );

    pml accumulator (
        .ref_direct      (ref_direct),
        .ref_clk         (ref_clk),
        .rst_n           (rst_n),
        .pd_q            (pd_q),
        .running         (running),
        .started         (started),
        .load            (load),
        .clear_s         (clear_s),
        .previous        (previous),
        .fine_allowed    (fine_enable && tracking_next),
        .ratio_override  (ratio_override),
        .loop_open       (!loop_enable),
        .aligning        (!running_next),
        .fcw_integer     (fcw[23:19]),
        .ratio_value     (ratio_value),
        .y_next          (y_next),
        .m               (m),
        .pml_preset      (pml_preset),
        .dtc_gain        (dtc_gain),
        .lms_shift       (lms_shift),
        .lms_final_shift (lms_final_shift),
        .dither_seed     (dither_seed),
        .ratio           (ratio),
        .dtc             (dtc),
        .phi             (phi),
        .fine            (fine),
        .leave_fine      (leave_fine)
    );

    pi_filter filter (
        .ref_direct        (ref_direct),
        .rst_n             (rst_n),
        .running           (running),
        .load              (load),
        .phi               (phi),
        .integrator_load   (integrator_load),
        .load_code         (load_code),
        .integrator_add    (integrator_add),
        .add_codes         (add_codes),
        .kp_mantissa       (kp_mantissa),
        .kp_shift          (kp_shift),
        .ki_mantissa       (ki_mantissa),
        .ki_shift          (ki_shift),
        .kp_stage_shift    (kp_stage_shift),
        .ki_stage_shift    (ki_stage_shift),
        .kp_track_mantissa (kp_track_mantissa),
        .kp_track_shift    (kp_track_shift),
        .ki_track_mantissa (ki_track_mantissa),
        .ki_track_shift    (ki_track_shift),
        .gear              (gear),
        .code              (filter_code),
        .integrator_code   (integrator_code)
    );

    // The DAC follows the integrator while the loop is open.
    assign code = running ? filter_code : integrator_code;

endmodule
