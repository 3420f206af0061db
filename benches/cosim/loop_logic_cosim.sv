// Bench wrapper of loop_logic for ngspice's d_cosim, configured by plusargs.
module loop_logic_cosim (
    input  logic [2:0]  port_in,     // rst_n ref_clk pd_q
    output logic [26:0] port_out     // dtc[6:0] ratio[4:0] band[3:0] code[7:0] bias_en bias_fast gate_en
);

    logic rst_n, ref_clk, pd_q;

    assign {rst_n, ref_clk, pd_q} = port_in;

    // SETTINGS
    // Settings arrive through d_cosim's sim_args, so a run changes them without a rebuild.
    /* verilator lint_off UNUSEDSIGNAL */
    int fcw            = 8808038;        // 16.8
    int band_select    = 8;
    int preset_code    = 128;
    int pml_preset     = 0;
    int dtc_gain       = 6554;           // 0.0125 cycle per code
    int kp_mantissa    = 96;             // Kp 12 codes per cycle
    int kp_shift       = 3;
    int ki_mantissa    = 128;            // Ki 0.25 codes per cycle per reference cycle
    int ki_shift       = 9;
    int kp_stage_shift = 2;
    int ki_stage_shift = 4;
    int hold_acq       = 1;
    string log_name    = "";
    int log_file       = 0;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        void'($value$plusargs("fcw=%d", fcw));
        void'($value$plusargs("band=%d", band_select));
        void'($value$plusargs("preset_code=%d", preset_code));
        void'($value$plusargs("pml_preset=%d", pml_preset));
        void'($value$plusargs("dtc_gain=%d", dtc_gain));
        void'($value$plusargs("kp_mantissa=%d", kp_mantissa));
        void'($value$plusargs("kp_shift=%d", kp_shift));
        void'($value$plusargs("ki_mantissa=%d", ki_mantissa));
        void'($value$plusargs("ki_shift=%d", ki_shift));
        void'($value$plusargs("kp_stage_shift=%d", kp_stage_shift));
        void'($value$plusargs("ki_stage_shift=%d", ki_stage_shift));
        void'($value$plusargs("hold_acq=%d", hold_acq));
        // ngspice evaluates whatever follows '=' in sim_args, so a file name follows ':'.
        if (!$value$plusargs("log:%s", log_name) && $test$plusargs("log"))
            log_name = "loop_logic.log";
        if (log_name != "") begin
            log_file = $fopen(log_name, "w");
            $fdisplay(log_file, "cycle d s m phi integrator code ratio dtc gear");
        end
        $display("loop_logic_cosim: fcw=%0d band=%0d preset_code=%0d pml_preset=%0d dtc_gain=%0d kp=%0d/2^%0d ki=%0d/2^%0d hold_acq=%0d",
                 fcw, band_select, preset_code, pml_preset, dtc_gain, kp_mantissa, kp_shift,
                 ki_mantissa, ki_shift, hold_acq);
    end

    // LOGIC
    logic [6:0] dtc;
    logic [4:0] ratio;
    logic [3:0] band;
    logic [7:0] code;
    logic       bias_en, bias_fast, gate_en;

    loop_logic logic_top (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .pd_q           (pd_q),
        .fcw            (fcw[23:0]),
        .band_select    (band_select[3:0]),
        .preset_code    (preset_code[7:0]),
        .pml_preset     (pml_preset[7:0]),
        .dtc_gain       (dtc_gain[18:0]),
        .kp_mantissa    (kp_mantissa[7:0]),
        .kp_shift       (kp_shift[4:0]),
        .ki_mantissa    (ki_mantissa[7:0]),
        .ki_shift       (ki_shift[4:0]),
        .kp_stage_shift (kp_stage_shift[1:0]),
        .ki_stage_shift (ki_stage_shift[2:0]),
        .hold_acq       (hold_acq[0]),
        .dtc            (dtc),
        .ratio          (ratio),
        .band           (band),
        .code           (code),
        .bias_en        (bias_en),
        .bias_fast      (bias_fast),
        .gate_en        (gate_en)
    );

    assign port_out = {dtc, ratio, band, code, bias_en, bias_fast, gate_en};

    // CYCLE LOG
    // Written at the falling edge, before the update, so each row holds the values being registered.
    int cycle;

    initial cycle = 0;

    always @(negedge ref_clk) begin
        if (logic_top.running && log_file != 0) begin
            $fdisplay(log_file, "%0d %0d %0d %.6f %.6f %.6f %0d %0d %0d %0d",
                      cycle, pd_q ? 1 : -1, logic_top.accumulator.s_next,
                      real'(logic_top.accumulator.m_next) / 524288.0,
                      real'(logic_top.accumulator.phi) / 524288.0,
                      real'(logic_top.filter.integrator_next) / 4294967296.0,
                      logic_top.filter.code_next, ratio, logic_top.accumulator.dtc_next,
                      logic_top.gear);
            $fflush(log_file);
            cycle <= cycle + 1;
        end
    end

endmodule
