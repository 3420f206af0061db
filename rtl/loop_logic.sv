// Loop logic of the synthesizer, clocked by the DTC-delayed reference.
module loop_logic (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              pd_q,
    input  logic [23:0]       fcw,             // 5 integer bits, 19 fractional bits
    input  logic [3:0]        band_select,
    input  logic [7:0]        preset_code,
    input  logic signed [7:0] pml_preset,      // cycles
    input  logic [18:0]       dtc_gain,        // cycles per DTC code, Q0.19
    input  logic [7:0]        kp_mantissa,
    input  logic [4:0]        kp_shift,
    input  logic [7:0]        ki_mantissa,
    input  logic [4:0]        ki_shift,
    input  logic [1:0]        kp_stage_shift,
    input  logic [2:0]        ki_stage_shift,
    input  logic              hold_acq,
    output logic [6:0]        dtc,
    output logic [4:0]        ratio,
    output logic [3:0]        band,
    output logic [7:0]        code,
    output logic              bias_en,
    output logic              bias_fast,
    output logic              gate_en
);

    localparam int STAGE_CYCLES = 512;
    localparam int STAGES       = 4;

    // RESET AND START
    // Reset is asserted at once and released on a falling edge, half a period away from
    // the ratio register's rising edge.
    logic [1:0] reset_sync;
    logic       core_rst_n, running;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    always_ff @(negedge ref_clk or negedge core_rst_n) begin
        if (!core_rst_n)
            running <= 1'b0;
        else
            running <= 1'b1;
    end

    // GEAR STAGES
    logic [2:0] gear;
    logic [8:0] stage_count;

    always_ff @(negedge ref_clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            gear        <= '0;
            stage_count <= '0;
        end else if (!running || hold_acq) begin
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
    logic signed [35:0] phi;
    logic [7:0]         filter_code;

    mash111 modulator (
        .ref_clk (ref_clk),
        .rst_n   (core_rst_n),
        .frac    (fcw[18:0]),
        .y       (y)
    );

    pml accumulator (
        .ref_clk    (ref_clk),
        .rst_n      (core_rst_n),
        .load       (!running),
        .pd_q       (pd_q),
        .fcw        (fcw),
        .y          (y),
        .pml_preset (pml_preset),
        .dtc_gain   (dtc_gain),
        .ratio      (ratio),
        .dtc        (dtc),
        .phi        (phi)
    );

    pi_filter filter (
        .ref_clk        (ref_clk),
        .rst_n          (core_rst_n),
        .load           (!running),
        .phi            (phi),
        .preset_code    (preset_code),
        .kp_mantissa    (kp_mantissa),
        .kp_shift       (kp_shift),
        .ki_mantissa    (ki_mantissa),
        .ki_shift       (ki_shift),
        .gear           (gear),
        .kp_stage_shift (kp_stage_shift),
        .ki_stage_shift (ki_stage_shift),
        .code           (filter_code)
    );

    // OUTPUTS
    // The DAC sits at the preset until the first falling edge loads the filter.
    assign code      = running ? filter_code : preset_code;
    assign band      = band_select;
    assign bias_en   = rst_n;
    assign bias_fast = 1'b0;
    assign gate_en   = running;

endmodule
