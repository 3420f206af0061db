// Bench wrapper of loop_logic for ngspice's d_cosim, configured by plusargs.
module loop_logic_cosim (
    input  logic [3:0]  port_in,     // rst_n ref_direct ref_clk pd_q
    output logic [27:0] port_out     // dtc[7:0] ratio[4:0] band[3:0] code[7:0] bias_en bias_fast gate_en
);

    logic rst_n, ref_direct, ref_clk, pd_q;

    assign {rst_n, ref_direct, ref_clk, pd_q} = port_in;

    // SETTINGS
    // Settings arrive through d_cosim's sim_args, so a run changes them without a rebuild.
    /* verilator lint_off UNUSEDSIGNAL */
    int fcw               = 8808038;        // 16.8
    int band_select       = 8;
    int preset_code       = 128;
    int pml_preset        = 0;
    int dtc_gain          = 2621440;        // 40 codes per cycle, Q8.16
    int lms_shift         = 9;
    int lms_final_shift   = 14;
    int dither_seed       = 0;
    int kp_mantissa       = 96;             // Kp 12 codes per cycle
    int kp_shift          = 3;
    int ki_mantissa       = 128;            // Ki 0.25 codes per cycle per reference cycle
    int ki_shift          = 9;
    int kp_stage_shift    = 2;
    int ki_stage_shift    = 4;
    int kp_track_mantissa = 96;             // Kp and Ki of the tracking gear
    int kp_track_shift    = 11;
    int ki_track_mantissa = 128;
    int ki_track_shift    = 25;
    int hold_acq          = 1;
    int fine_steps        = 0;
    string log_name       = "";
    int log_file          = 0;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        void'($value$plusargs("fcw=%d", fcw));
        void'($value$plusargs("band=%d", band_select));
        void'($value$plusargs("preset_code=%d", preset_code));
        void'($value$plusargs("pml_preset=%d", pml_preset));
        void'($value$plusargs("dtc_gain=%d", dtc_gain));
        void'($value$plusargs("lms_shift=%d", lms_shift));
        void'($value$plusargs("lms_final_shift=%d", lms_final_shift));
        void'($value$plusargs("dither_seed=%d", dither_seed));
        void'($value$plusargs("kp_mantissa=%d", kp_mantissa));
        void'($value$plusargs("kp_shift=%d", kp_shift));
        void'($value$plusargs("ki_mantissa=%d", ki_mantissa));
        void'($value$plusargs("ki_shift=%d", ki_shift));
        void'($value$plusargs("kp_stage_shift=%d", kp_stage_shift));
        void'($value$plusargs("ki_stage_shift=%d", ki_stage_shift));
        void'($value$plusargs("kp_track_mantissa=%d", kp_track_mantissa));
        void'($value$plusargs("kp_track_shift=%d", kp_track_shift));
        void'($value$plusargs("ki_track_mantissa=%d", ki_track_mantissa));
        void'($value$plusargs("ki_track_shift=%d", ki_track_shift));
        void'($value$plusargs("hold_acq=%d", hold_acq));
        void'($value$plusargs("fine_steps=%d", fine_steps));
        // ngspice evaluates whatever follows '=' in sim_args, so a file name follows ':'.
        if (!$value$plusargs("log:%s", log_name) && $test$plusargs("log"))
            log_name = "loop_logic.log";
        if (log_name != "") begin
            log_file = $fopen(log_name, "w");
            $fdisplay(log_file, "cycle d s m phi integrator code ratio dtc gear gain fine");
        end
        $display("loop_logic_cosim: fcw=%0d band=%0d preset_code=%0d pml_preset=%0d dtc_gain=%0d lms=%0d..%0d kp=%0d/2^%0d ki=%0d/2^%0d tracking kp=%0d/2^%0d ki=%0d/2^%0d hold_acq=%0d fine_steps=%0d",
                 fcw, band_select, preset_code, pml_preset, dtc_gain, lms_shift, lms_final_shift,
                 kp_mantissa, kp_shift, ki_mantissa, ki_shift, kp_track_mantissa, kp_track_shift,
                 ki_track_mantissa, ki_track_shift, hold_acq, fine_steps);
    end

    // RESET AND PRESET START
    // The core leaves reset after the second rising edge, and on the first edge out of reset
    // it loads the integrator with the preset code, closes the loop and realigns. The DAC
    // holds the preset code until then.
    // The controls come from flops of their own, as from the sequencer, rather than from the
    // core's reset net.
    logic [1:0] reset_sync;
    logic       core_rst_n, enabled, started, first;

    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            reset_sync <= '0;
            enabled    <= 1'b0;
            started    <= 1'b0;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
            enabled    <= reset_sync[0];
            started    <= enabled;
        end
    end

    assign core_rst_n = reset_sync[1];
    assign first      = enabled && !started;

    // LOGIC
    logic [7:0]         dtc, code, core_code;
    logic [4:0]         ratio;
    logic signed [35:0] phi;
    logic [2:0]         gear;
    logic               running, fine;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]         integrator_code;
    logic               fallback;
    /* verilator lint_on UNUSEDSIGNAL */

    loop_logic logic_top (
        .ref_direct        (ref_direct),
        .ref_clk           (ref_clk),
        .rst_n             (core_rst_n),
        .pd_q              (pd_q),
        .fcw               (fcw[23:0]),
        .pml_preset        (pml_preset[7:0]),
        .dtc_gain          (dtc_gain[23:0]),
        .lms_shift         (lms_shift[4:0]),
        .lms_final_shift   (lms_final_shift[4:0]),
        .dither_seed       (dither_seed),
        .kp_mantissa       (kp_mantissa[7:0]),
        .kp_shift          (kp_shift[4:0]),
        .ki_mantissa       (ki_mantissa[7:0]),
        .ki_shift          (ki_shift[4:0]),
        .kp_stage_shift    (kp_stage_shift[1:0]),
        .ki_stage_shift    (ki_stage_shift[2:0]),
        .kp_track_mantissa (kp_track_mantissa[7:0]),
        .kp_track_shift    (kp_track_shift[4:0]),
        .ki_track_mantissa (ki_track_mantissa[7:0]),
        .ki_track_shift    (ki_track_shift[4:0]),
        .loop_enable       (enabled),
        .realign           (first),
        .clear_s           (1'b0),
        .integrator_load   (first),
        .load_code         (preset_code[7:0]),
        .integrator_add    (1'b0),
        .add_codes         (18'sd0),
        .restage           (1'b0),
        .hold_acq          (hold_acq[0]),
        .fine_enable       (fine_steps[0]),
        .ratio_override    (1'b0),
        .ratio_value       (5'd0),
        .dtc               (dtc),
        .ratio             (ratio),
        .code              (core_code),
        .running           (running),
        .phi               (phi),
        .integrator_code   (integrator_code),
        .gear              (gear),
        .fine              (fine),
        .fallback          (fallback)
    );

    assign code     = started ? core_code : preset_code[7:0];
    assign port_out = {dtc, ratio, band_select[3:0], code, rst_n, 1'b0, running};

    // CYCLE LOG
    // Written at the rising edge before the update, so each row holds the values being
    // registered: S after this decision, M and the DTC code for the next edge, phi of the
    // edge before, the gain estimate that made the code, and whether this decision stepped
    // S finely.
    int cycle;

    initial cycle = 0;

    logic [19:0] s_after;

    assign s_after = pd_q ? logic_top.accumulator.s_up : logic_top.accumulator.s_down;

    always @(posedge ref_direct) begin
        if (running && log_file != 0) begin
            $fdisplay(log_file, "%0d %0d %.4f %.6f %.6f %.6f %0d %0d %0d %0d %.5f %0d",
                      cycle, pd_q ? 1 : -1, real'($signed(s_after)) / 16.0,
                      real'(logic_top.m) / 524288.0,
                      real'(phi) / 524288.0,
                      real'(logic_top.filter.integrator_next) / 4294967296.0,
                      logic_top.filter.shaped[23:16], ratio, dtc, gear,
                      real'(logic_top.accumulator.gain_now) / 65536.0, fine);
            $fflush(log_file);
            cycle <= cycle + 1;
        end
    end

endmodule
