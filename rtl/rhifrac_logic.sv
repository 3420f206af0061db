// Logic of the rhifrac synthesizer: the loop core with its control, monitor and registers.
module rhifrac_logic (
    input  logic        rst_n,          // asynchronous, from the SoC
    input  logic        ref_direct,
    input  logic        ref_clk,
    input  logic        pd_q,
    input  logic        div,
    input  logic        mon_clk,

    // APB3 completer
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // to the analog top
    output logic [7:0]  dtc,
    output logic [4:0]  ratio,
    output logic [3:0]  band,
    output logic [7:0]  code,
    output logic        bias_en,
    output logic        bias_fast,
    output logic        gate_en,

    // flags
    output logic        lock,
    output logic        ref_lost,
    output logic        cal_fail
);

    // POWER HOLD
    // gate_en falls with rst_n or CTRL.enable at once. Band, code and bias hold for four
    // div cycles more, so the clock gate closes on its own clock before anything under it
    // moves, and the reference domain is reset only then. presetn clears the hold at
    // power-up, when div may not run.
    logic       enable, alive, hold_load;
    logic [3:0] hold;
    logic       power_n;

    assign alive     = rst_n && enable;
    assign hold_load = alive || !presetn;

    always_ff @(posedge div or posedge hold_load) begin
        if (hold_load)
            hold <= {4{alive}};
        else
            hold <= {hold[2:0], 1'b0};
    end

    assign power_n = hold[3];
    assign bias_en = power_n;

    // RESETS
    logic ref_rst_n, div_rst_n;

    reset_sync ref_reset (
        .clk    (ref_direct),
        .arst_n (power_n),
        .rst_n  (ref_rst_n)
    );

    reset_sync div_reset (
        .clk    (div),
        .arst_n (power_n),
        .rst_n  (div_rst_n)
    );

    // REGISTERS
    logic        preset_mode, hold_setting, fine_setting, restart, fetch, settings_fresh;
    logic [3:0]  preset_band;
    logic [7:0]  preset_code;
    logic [7:0]  pml_preset;
    logic [23:0] fcw_request, dtc_gain;
    logic [7:0]  kp_mantissa, ki_mantissa, kp_track_mantissa, ki_track_mantissa;
    logic [4:0]  kp_shift, ki_shift, kp_track_shift, ki_track_shift;
    logic [1:0]  kp_stage_shift;
    logic [2:0]  ki_stage_shift;
    logic [4:0]  lms_shift, lms_final_shift;
    logic [31:0] dither_seed;

    logic [3:0]  state_code;
    logic [2:0]  gear;
    logic        fine;
    logic [13:0] monitor_count;
    logic        monitor_valid;
    logic [10:0] span_count;
    logic [16:0] band_step;

    regs registers (
        .pclk              (pclk),
        .presetn           (presetn),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .pslverr           (pslverr),
        .enable            (enable),
        .ref_direct        (ref_direct),
        .preset_mode       (preset_mode),
        .hold_setting      (hold_setting),
        .fine_setting      (fine_setting),
        .preset_band       (preset_band),
        .preset_code       (preset_code),
        .pml_preset        (pml_preset),
        .fcw_request       (fcw_request),
        .dtc_gain          (dtc_gain),
        .kp_mantissa       (kp_mantissa),
        .kp_shift          (kp_shift),
        .ki_mantissa       (ki_mantissa),
        .ki_shift          (ki_shift),
        .kp_track_mantissa (kp_track_mantissa),
        .kp_track_shift    (kp_track_shift),
        .ki_track_mantissa (ki_track_mantissa),
        .ki_track_shift    (ki_track_shift),
        .kp_stage_shift    (kp_stage_shift),
        .ki_stage_shift    (ki_stage_shift),
        .lms_shift         (lms_shift),
        .lms_final_shift   (lms_final_shift),
        .dither_seed       (dither_seed),
        .restart           (restart),
        .fetch             (fetch),
        .settings_fresh    (settings_fresh),
        .state_code        (state_code),
        .band              (band),
        .gear              (gear),
        .code              (code),
        .fine              (fine),
        .monitor_count     (monitor_count),
        .monitor_valid     (monitor_valid),
        .span_count        (span_count),
        .band_step         (band_step),
        .lock              (lock),
        .ref_lost          (ref_lost),
        .cal_fail          (cal_fail)
    );

    // REFERENCE LOSS
    logic loss_toggle, toggle_seen, toggle_before, lost_seen, lost_event;

    lor_detect reference_watch (
        .ref_direct  (ref_direct),
        .ref_rst_n   (ref_rst_n),
        .div         (div),
        .div_rst_n   (div_rst_n),
        .ref_lost    (ref_lost),
        .loss_toggle (loss_toggle)
    );

    synchronizer #(.WIDTH(2), .RESET(2'b01)) loss_sync (
        .clk   (ref_direct),
        .rst_n (ref_rst_n),
        .d     ({loss_toggle, ref_lost}),
        .q     ({toggle_seen, lost_seen})
    );

    always_ff @(posedge ref_direct or negedge ref_rst_n) begin
        if (!ref_rst_n)
            toggle_before <= 1'b0;
        else
            toggle_before <= toggle_seen;
    end

    assign lost_event = toggle_seen != toggle_before;

    // BAND SEARCH
    logic        search_start, search_restart, search_done, search_fail, search_load;
    logic [3:0]  search_band, result_band;
    logic [7:0]  search_code, start_code;
    logic [22:0] codes_per_count, codes_per_count_max;
    logic [7:0]  gain_scale;
    logic [23:0] fcw;

    band_search search (
        .clk                 (ref_direct),
        .rst_n               (ref_rst_n),
        .div                 (div),
        .div_rst_n           (div_rst_n),
        .start               (search_start),
        .restart_step        (search_restart),
        .target              (fcw[23:7]),
        .done                (search_done),
        .fail                (search_fail),
        .band                (search_band),
        .load                (search_load),
        .load_code           (search_code),
        .result_band         (result_band),
        .start_code          (start_code),
        .band_step           (band_step),
        .codes_per_count     (codes_per_count),
        .codes_per_count_max (codes_per_count_max),
        .gain_scale          (gain_scale),
        .span_count          (span_count)
    );

    // SEQUENCER
    logic               loop_enable, realign, clear_s, integrator_load, integrator_add, restage;
    logic               hold_acq, fine_enable, ratio_override, gate_open;
    logic [7:0]         load_code, integrator_code;
    logic signed [17:0] add_codes;
    logic [4:0]         ratio_value;
    logic               running, fallback, locked;
    logic signed [35:0] phi;

    sequencer control (
        .clk                 (ref_direct),
        .rst_n               (ref_rst_n),
        .preset_mode         (preset_mode),
        .hold_setting        (hold_setting),
        .fine_setting        (fine_setting),
        .preset_band         (preset_band),
        .preset_code         (preset_code),
        .fcw_request         (fcw_request),
        .restart             (restart),
        .fetch               (fetch),
        .settings_fresh      (settings_fresh),
        .lost                (lost_seen),
        .lost_event          (lost_event),
        .running             (running),
        .integrator_code     (integrator_code),
        .gear                (gear),
        .locked              (locked),
        .fallback            (fallback),
        .search_start        (search_start),
        .search_restart      (search_restart),
        .search_done         (search_done),
        .search_fail         (search_fail),
        .search_band         (search_band),
        .search_load         (search_load),
        .search_code         (search_code),
        .result_band         (result_band),
        .start_code          (start_code),
        .band_step           (band_step),
        .codes_per_count     (codes_per_count),
        .codes_per_count_max (codes_per_count_max),
        .fcw                 (fcw),
        .loop_enable         (loop_enable),
        .realign             (realign),
        .clear_s             (clear_s),
        .integrator_load     (integrator_load),
        .load_code           (load_code),
        .integrator_add      (integrator_add),
        .add_codes           (add_codes),
        .restage             (restage),
        .hold_acq            (hold_acq),
        .fine_enable         (fine_enable),
        .ratio_override      (ratio_override),
        .ratio_value         (ratio_value),
        .band                (band),
        .bias_fast           (bias_fast),
        .gate_open           (gate_open),
        .cal_fail            (cal_fail),
        .state_code          (state_code)
    );

    assign gate_en = gate_open && alive;

    // GAINS
    // The gain words hold the mantissas for 1.8 MHz a code, and the search's measured
    // gain rescales them.
    function automatic logic [7:0] scaled(input logic [7:0] mantissa, input logic [7:0] scale);
        logic [8:0] whole;
        whole = 9'((16'(mantissa) * 16'(scale) + 16'd64) >> 7);
        return whole[8] ? 8'd255 : whole[7:0];
    endfunction

    // LOOP CORE
    loop_logic core (
        .ref_direct        (ref_direct),
        .ref_clk           (ref_clk),
        .rst_n             (ref_rst_n),
        .pd_q              (pd_q),
        .fcw               (fcw),
        .pml_preset        (pml_preset),
        .dtc_gain          (dtc_gain),
        .lms_shift         (lms_shift),
        .lms_final_shift   (lms_final_shift),
        .dither_seed       (dither_seed),
        .kp_mantissa       (scaled(kp_mantissa, gain_scale)),
        .kp_shift          (kp_shift),
        .ki_mantissa       (scaled(ki_mantissa, gain_scale)),
        .ki_shift          (ki_shift),
        .kp_stage_shift    (kp_stage_shift),
        .ki_stage_shift    (ki_stage_shift),
        .kp_track_mantissa (scaled(kp_track_mantissa, gain_scale)),
        .kp_track_shift    (kp_track_shift),
        .ki_track_mantissa (scaled(ki_track_mantissa, gain_scale)),
        .ki_track_shift    (ki_track_shift),
        .loop_enable       (loop_enable),
        .realign           (realign),
        .clear_s           (clear_s),
        .integrator_load   (integrator_load),
        .load_code         (load_code),
        .integrator_add    (integrator_add),
        .add_codes         (add_codes),
        .restage           (restage),
        .hold_acq          (hold_acq),
        .fine_enable       (fine_enable),
        .ratio_override    (ratio_override),
        .ratio_value       (ratio_value),
        .dtc               (dtc),
        .ratio             (ratio),
        .code              (code),
        .running           (running),
        .phi               (phi),
        .integrator_code   (integrator_code),
        .gear              (gear),
        .fine              (fine),
        .fallback          (fallback)
    );

    // LOCK AND MONITOR
    lock_detect lock_watch (
        .clk      (ref_direct),
        .rst_n    (ref_rst_n),
        .running  (running && loop_enable),
        .restart  (lost_event),
        .phi      (phi),
        .ref_lost (ref_lost),
        .locked   (locked),
        .lock     (lock)
    );

    monitor output_monitor (
        .mon_clk    (mon_clk),
        .mon_arst_n (power_n),
        .clk        (ref_direct),
        .rst_n      (ref_rst_n),
        .lost_event (lost_event),
        .lost       (lost_seen),
        .gate_open  (gate_open),
        .count      (monitor_count),
        .valid      (monitor_valid)
    );

endmodule
