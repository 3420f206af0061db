// Trace testbench of loop_logic, which reads its settings, decisions and controls from a file.
module loop_logic_trace;

    localparam realtime PERIOD = 4.0;

    logic ref_direct = 1'b0;
    logic ref_clk    = 1'b0;
    logic rst_n      = 1'b0;
    logic pd_q       = 1'b0;

    // SETTINGS
    /* verilator lint_off UNUSEDSIGNAL */
    int fcw, band_select, preset_code, pml_preset, dtc_gain, lms_shift, lms_final_shift, dither_seed;
    int kp_mantissa, kp_shift, ki_mantissa, ki_shift, kp_stage_shift, ki_stage_shift;
    int kp_track_mantissa, kp_track_shift, ki_track_mantissa, ki_track_shift, hold_acq_setting, fine_steps;
    int preset_start, late_decision;
    int decision, loop_enable, realign, clear_s, integrator_load, load_code, integrator_add, add_codes;
    int restage, hold_acq, fine_enable, ratio_override, ratio_value;
    /* verilator lint_on UNUSEDSIGNAL */

    // LOGIC
    logic [7:0]         dtc, code, integrator_code;
    logic [4:0]         ratio;
    logic               running, fine, fallback;
    logic signed [35:0] phi;
    logic [2:0]         gear;

    loop_logic logic_top (
        .ref_direct        (ref_direct),
        .ref_clk           (ref_clk),
        .rst_n             (rst_n),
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
        .loop_enable       (loop_enable[0]),
        .realign           (realign[0]),
        .clear_s           (clear_s[0]),
        .integrator_load   (integrator_load[0]),
        .load_code         (load_code[7:0]),
        .integrator_add    (integrator_add[0]),
        .add_codes         (add_codes[17:0]),
        .restage           (restage[0]),
        .hold_acq          (hold_acq[0]),
        .fine_enable       (fine_enable[0]),
        .ratio_override    (ratio_override[0]),
        .ratio_value       (ratio_value[4:0]),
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

    // READ THE CASE
    // Lines of "name value", then "cycles N", then N lines of a decision and the controls
    // that the rising edge after it samples.
    string input_name, output_name, name;
    int    input_file, output_file, value, cycles, fields;
    int    steps[$][13];
    int    step[13];
    logic  [4:0] ratio_seen;
    logic  [7:0] dtc_seen;
    logic  signed [35:0] phi_seen;
    logic  signed [20:0] m_seen;

    task automatic setting(input string key, input int number);
        case (key)
            "fcw":               fcw = number;
            "band":              band_select = number;
            "preset_code":       preset_code = number;
            "pml_preset":        pml_preset = number;
            "dtc_gain":          dtc_gain = number;
            "lms_shift":         lms_shift = number;
            "lms_final_shift":   lms_final_shift = number;
            "dither_seed":       dither_seed = number;
            "kp_mantissa":       kp_mantissa = number;
            "kp_shift":          kp_shift = number;
            "ki_mantissa":       ki_mantissa = number;
            "ki_shift":          ki_shift = number;
            "kp_stage_shift":    kp_stage_shift = number;
            "ki_stage_shift":    ki_stage_shift = number;
            "kp_track_mantissa": kp_track_mantissa = number;
            "kp_track_shift":    kp_track_shift = number;
            "ki_track_mantissa": ki_track_mantissa = number;
            "ki_track_shift":    ki_track_shift = number;
            "hold_acq":          hold_acq_setting = number;
            "fine_steps":        fine_steps = number;
            "preset_start":      preset_start = number;
            "late_decision":     late_decision = number;
            default:             $fatal(1, "unknown setting %s", key);
        endcase
    endtask

    task automatic apply(input int fields_of[13]);
        loop_enable     = fields_of[1];
        realign         = fields_of[2];
        clear_s         = fields_of[3];
        integrator_load = fields_of[4];
        load_code       = fields_of[5];
        integrator_add  = fields_of[6];
        add_codes       = fields_of[7];
        restage         = fields_of[8];
        hold_acq        = fields_of[9];
        fine_enable     = fields_of[10];
        ratio_override  = fields_of[11];
        ratio_value     = fields_of[12];
    endtask

    // ROW
    // The bench's DAC code holds preset_code until the first edge out of reset, as the
    // co-simulation wrapper does.
    task automatic write_row();
        // ratio dtc code phi integrator s m gear running gain y error1 error2 fine fallback integrator_code
        $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                  ratio_seen, dtc_seen,
                  (preset_start != 0 && !logic_top.started) ? preset_code[7:0] : code,
                  phi_seen, logic_top.filter.integrator, logic_top.accumulator.s, m_seen, gear, running,
                  logic_top.accumulator.gain_now, logic_top.y, logic_top.filter.error1,
                  logic_top.filter.error2, fine, fallback, integrator_code);
    endtask

    initial begin
        if (!$value$plusargs("input=%s", input_name) || !$value$plusargs("output=%s", output_name))
            $fatal(1, "usage: +input=CASE +output=TRACE");
        input_file = $fopen(input_name, "r");
        if (input_file == 0)
            $fatal(1, "cannot open %s", input_name);
        cycles = -1;
        while (cycles < 0) begin
            if ($fscanf(input_file, "%s %d", name, value) != 2)
                $fatal(1, "%s: settings end without a cycle count", input_name);
            if (name == "cycles")
                cycles = value;
            else
                setting(name, value);
        end
        repeat (cycles) begin
            fields = $fscanf(input_file, "%d %d %d %d %d %d %d %d %d %d %d %d %d", step[0], step[1], step[2],
                             step[3], step[4], step[5], step[6], step[7], step[8], step[9], step[10], step[11],
                             step[12]);
            if (fields != 13)
                $fatal(1, "%s: a cycle line holds %0d fields, not 13", input_name, fields);
            steps.push_back(step);
        end
        $fclose(input_file);
        output_file = $fopen(output_name, "w");

        // reset with the clocks running
        step = '{default: 0};
        apply(step);
        repeat (3) begin
            #(PERIOD / 2) ref_direct = 1'b1;
            #(PERIOD / 16) ref_clk = 1'b1;
            #(PERIOD / 4) ref_clk = 1'b0;
            #(PERIOD * 3 / 16) ref_direct = 1'b0;
        end
        #(PERIOD / 2);

        // Rising edge k, delayed edge k, decision k, falling edge k. The row holds the ratio
        // and DTC code that decision k picked and the registers after rising edge k+1.
        // Reset is released just after rising edge 1, as by a synchroniser.
        foreach (steps[cycle]) begin
            ref_direct = 1'b1;
            #(PERIOD / 64);
            if (cycle > 0)
                write_row();
            if (cycle == 1)
                rst_n = 1'b1;
            apply(steps[cycle]);
            if (late_decision != 0) begin
                #(PERIOD * 31 / 64) ref_direct = 1'b0;
                #(PERIOD / 16) ref_clk = 1'b1;
                #(PERIOD / 16) pd_q = steps[cycle][0] != 0;
                #(PERIOD / 16);
                ratio_seen = ratio;
                phi_seen   = phi;
                m_seen     = logic_top.m;
                dtc_seen   = dtc;
                #(PERIOD / 16) ref_clk = 1'b0;
                #(PERIOD / 4);
            end else begin
                #(PERIOD * 3 / 64) ref_clk = 1'b1;
                #(PERIOD / 16) pd_q = steps[cycle][0] != 0;
                #(PERIOD / 8) ref_clk = 1'b0;
                #(PERIOD / 8);
                ratio_seen = ratio;
                phi_seen   = phi;
                m_seen     = logic_top.m;
                #(PERIOD / 8) ref_direct = 1'b0;
                #(PERIOD / 4);
                dtc_seen   = dtc;
                #(PERIOD / 4);
            end
        end
        ref_direct = 1'b1;
        #(PERIOD / 64);
        write_row();
        $fclose(output_file);
        $finish;
    end

endmodule
