// Trace testbench of loop_logic, which reads its settings and decisions from a file.
module loop_logic_trace;

    localparam realtime PERIOD = 4.0;

    logic ref_direct = 1'b0;
    logic rst_n      = 1'b0;
    logic pd_q       = 1'b0;

    // SETTINGS
    /* verilator lint_off UNUSEDSIGNAL */
    int fcw, band_select, preset_code, pml_preset, dtc_gain, lms_shift, lms_final_shift, dither_seed;
    int kp_mantissa, kp_shift, ki_mantissa, ki_shift, kp_stage_shift, ki_stage_shift;
    int kp_track_mantissa, kp_track_shift, ki_track_mantissa, ki_track_shift, hold_acq, fine_steps;
    int decision;
    /* verilator lint_on UNUSEDSIGNAL */

    // LOGIC
    logic [7:0] dtc;
    logic [4:0] ratio;
    logic [3:0] band;
    logic [7:0] code;
    logic       bias_en, bias_fast, gate_en;

    loop_logic logic_top (
        .ref_direct        (ref_direct),
        .rst_n             (rst_n),
        .pd_q              (pd_q),
        .fcw               (fcw[23:0]),
        .band_select       (band_select[3:0]),
        .preset_code       (preset_code[7:0]),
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
        .hold_acq          (hold_acq[0]),
        .fine_steps        (fine_steps[0]),
        .dtc               (dtc),
        .ratio             (ratio),
        .band              (band),
        .code              (code),
        .bias_en           (bias_en),
        .bias_fast         (bias_fast),
        .gate_en           (gate_en)
    );

    // READ THE CASE
    // Lines of "name value", then "cycles N", then N decisions of 0 or 1.
    string input_name, output_name, name;
    int    input_file, output_file, value, cycles;
    logic  decisions[$];
    logic  [4:0] ratio_seen;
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
            "hold_acq":          hold_acq = number;
            "fine_steps":        fine_steps = number;
            default:             $fatal(1, "unknown setting %s", key);
        endcase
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
            if ($fscanf(input_file, "%d", decision) != 1)
                $fatal(1, "%s: fewer decisions than cycles", input_name);
            decisions.push_back(decision[0]);
        end
        $fclose(input_file);
        output_file = $fopen(output_name, "w");

        // reset with the clock running, released in the low half
        repeat (3) begin
            #(PERIOD / 2) ref_direct = 1'b1;
            #(PERIOD / 2) ref_direct = 1'b0;
        end
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4);

        // rise, decision, sample, fall, sample
        foreach (decisions[cycle]) begin
            ref_direct = 1'b1;
            #(PERIOD / 8) pd_q = decisions[cycle];
            #(PERIOD / 4);
            ratio_seen = ratio;
            phi_seen   = logic_top.accumulator.phi;
            m_seen     = logic_top.m;
            #(PERIOD / 8) ref_direct = 1'b0;
            #(PERIOD / 4);
            // ratio dtc code phi integrator s m gear band running gain y error1 error2 fine bias_en bias_fast gate_en
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      ratio_seen, dtc, code, phi_seen, logic_top.filter.integrator,
                      logic_top.accumulator.s, m_seen, logic_top.gear, band,
                      logic_top.running, logic_top.accumulator.gain_now, logic_top.y,
                      logic_top.filter.error1, logic_top.filter.error2, logic_top.accumulator.fine,
                      bias_en, bias_fast, gate_en);
            #(PERIOD / 4);
        end
        $fclose(output_file);
        $finish;
    end

endmodule
