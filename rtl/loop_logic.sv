// Loop logic of the synthesizer, clocked by the reference ahead of the DTC.
module loop_logic (
    input  logic              ref_direct,
    input  logic              rst_n,
    input  logic              pd_q,
    input  logic [23:0]       fcw,               // 5 integer bits, 19 fractional bits
    input  logic [3:0]        band_select,
    input  logic [7:0]        preset_code,
    input  logic signed [7:0] pml_preset,        // cycles of phase error at load
    input  logic [23:0]       dtc_gain,          // codes per cycle, Q8.16
    input  logic [4:0]        lms_shift,
    input  logic [4:0]        lms_final_shift,
    input  logic [31:0]       dither_seed,       // zero takes the built-in seed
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
    input  logic              hold_acq,
    input  logic              fine_steps,        // 1/16-cycle PML steps in the tracking gear
    output logic [7:0]        dtc,
    output logic [4:0]        ratio,
    output logic [3:0]        band,
    output logic [7:0]        code,
    output logic              bias_en,
    output logic              bias_fast,
    output logic              gate_en
);

    localparam int STAGE_CYCLES = 512;
    localparam int STAGES       = 4;

    // RESET
    // Reset is asserted at once and released on a falling edge, half a period away from
    // the ratio register's rising edge.
    logic [1:0] reset_sync;
    logic       core_rst_n;

    always_ff @(negedge ref_direct or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // START
    // S and the filter load once two successive decisions differ, so that the PML has
    // brought the divided edge to the latch before the phase error counts.
    logic decided, previous, running, load;

    assign load = !running && decided && (pd_q != previous);

    always_ff @(negedge ref_direct or negedge core_rst_n) begin
        if (!core_rst_n) begin
            decided  <= 1'b0;
            previous <= 1'b0;
            running  <= 1'b0;
        end else begin
            decided  <= 1'b1;
            previous <= pd_q;
            if (load)
                running <= 1'b1;
        end
    end

    // GEAR STAGES
    // Leaving fine steps restages the loop from the acquisition gear.
    logic [2:0] gear;
    logic [8:0] stage_count;
    logic       restage, tracking_next, leave_fine;

    assign restage       = !running || hold_acq;
    assign tracking_next = !restage && (gear == 3'(STAGES)
                                        || (gear == 3'(STAGES - 1) && stage_count == 9'(STAGE_CYCLES - 1)));

    always_ff @(negedge ref_direct or negedge core_rst_n) begin
        if (!core_rst_n) begin
            gear        <= '0;
            stage_count <= '0;
        end else if (restage || leave_fine) begin
            gear        <= '0;
            stage_count <= '0;
        end else if (gear != 3'(STAGES)) begin
            stage_count <= stage_count + 9'd1;
            if (stage_count == 9'(STAGE_CYCLES - 1))
                gear <= gear + 3'd1;
        end
    end

    // DATAPATH
    logic signed [3:0]  y;
    logic signed [20:0] m;
    logic signed [35:0] phi;
    logic [7:0]         filter_code;

    mash111 modulator (
        .ref_clk (ref_direct),
        .rst_n   (core_rst_n),
        .frac    (fcw[18:0]),
        .y       (y),
        .m       (m)
    );

    pml accumulator (
        .ref_clk         (ref_direct),
        .rst_n           (core_rst_n),
        .running         (running),
        .load            (load),
        .pd_q            (pd_q),
        .previous        (previous),
        .fine_allowed    (fine_steps && tracking_next),
        .fcw_integer     (fcw[23:19]),
        .y               (y),
        .m               (m),
        .pml_preset      (pml_preset),
        .dtc_gain        (dtc_gain),
        .lms_shift       (lms_shift),
        .lms_final_shift (lms_final_shift),
        .dither_seed     (dither_seed),
        .ratio           (ratio),
        .dtc             (dtc),
        .phi             (phi),
        .leave_fine      (leave_fine)
    );

    pi_filter filter (
        .ref_clk           (ref_direct),
        .rst_n             (core_rst_n),
        .running           (running),
        .load              (load),
        .phi               (phi),
        .preset_code       (preset_code),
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
        .code              (filter_code)
    );

    // OUTPUTS
    // The DAC sits at the preset until the filter loads.
    assign code      = running ? filter_code : preset_code;
    assign band      = band_select;
    assign bias_en   = rst_n;
    assign bias_fast = 1'b0;
    assign gate_en   = running;

endmodule
