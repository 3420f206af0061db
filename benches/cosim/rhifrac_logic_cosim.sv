// Bench wrapper of rhifrac_logic for ngspice's d_cosim, which sets the top up through its own APB port.
module rhifrac_logic_cosim (
    input  logic [6:0]  port_in,     // rst_n ref_direct ref_clk pd_q div mon_clk pclk
    output logic [27:0] port_out     // dtc[7:0] ratio[4:0] band[3:0] code[7:0] bias_en bias_fast gate_en
);

    logic rst_n, ref_direct, ref_clk, pd_q, div, mon_clk, pclk;

    assign {rst_n, ref_direct, ref_clk, pd_q, div, mon_clk, pclk} = port_in;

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
    int setup_edges       = 1;              // loop-enabled edges of the set-up clock
    int idle_edges_given  = -1;             // checked against the count when given
    string log_name       = "";
    int log_file          = 0;
    /* verilator lint_on UNUSEDSIGNAL */

    // REGISTER WRITES
    // CTRL goes last, and rst_n of the top rises on the pclk edge that takes it.
    localparam int WRITES      = 7;
    localparam int IDLE_CYCLES = 2;                             // bus reset synchroniser
    localparam int BUS_CYCLES  = IDLE_CYCLES + 2 * WRITES;

    logic [7:0]  write_address [WRITES];
    logic [31:0] write_data [WRITES];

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
        void'($value$plusargs("setup_edges=%d", setup_edges));
        void'($value$plusargs("idle_edges=%d", idle_edges_given));
        // ngspice evaluates whatever follows '=' in sim_args, so a file name follows ':'.
        if (!$value$plusargs("log:%s", log_name) && $test$plusargs("log"))
            log_name = "rhifrac_logic.log";
        if (log_name != "") begin
            log_file = $fopen(log_name, "w");
            $fdisplay(log_file, "cycle d s m phi integrator code ratio dtc gear gain fine");
        end
        if (setup_edges < 1)
            $display("error: rhifrac_logic_cosim: setup_edges must be 1 or more, not %0d", setup_edges);

        write_address[0] = 8'h04;    write_data[0] = {8'd0, fcw[23:0]};
        write_address[1] = 8'h14;    write_data[1] = {8'd0, dtc_gain[23:0]};
        write_address[2] = 8'h18;    write_data[2] = {3'd0, ki_shift[4:0], ki_mantissa[7:0],
                                                      3'd0, kp_shift[4:0], kp_mantissa[7:0]};
        write_address[3] = 8'h1C;    write_data[3] = {3'd0, ki_track_shift[4:0], ki_track_mantissa[7:0],
                                                      3'd0, kp_track_shift[4:0], kp_track_mantissa[7:0]};
        write_address[4] = 8'h20;    write_data[4] = {11'd0, lms_final_shift[4:0], 3'd0, lms_shift[4:0],
                                                      1'b0, ki_stage_shift[2:0], 2'd0, kp_stage_shift[1:0]};
        write_address[5] = 8'h24;    write_data[5] = dither_seed;
        write_address[6] = 8'h00;    write_data[6] = {pml_preset[7:0], preset_code[7:0], 4'd0, band_select[3:0],
                                                      4'd0, fine_steps[0], hold_acq[0], 1'b1, 1'b1};

        $display("rhifrac_logic_cosim: fcw=%0d band=%0d preset_code=%0d pml_preset=%0d dtc_gain=%0d lms=%0d..%0d kp=%0d/2^%0d ki=%0d/2^%0d tracking kp=%0d/2^%0d ki=%0d/2^%0d hold_acq=%0d fine_steps=%0d setup_edges=%0d",
                 fcw, band_select, preset_code, pml_preset, dtc_gain, lms_shift, lms_final_shift,
                 kp_mantissa, kp_shift, ki_mantissa, ki_shift, kp_track_mantissa, kp_track_shift,
                 ki_track_mantissa, ki_track_shift, hold_acq, fine_steps, setup_edges);
    end

    // APB MASTER
    // Two idle cycles after the deck's reset, then a setup and an access cycle a write.
    logic [4:0] bus_cycle;
    logic [2:0] write_index;
    logic       released, psel, penable;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            bus_cycle <= '0;
            released  <= 1'b0;
        end else if (!released) begin
            bus_cycle <= bus_cycle + 5'd1;
            released  <= bus_cycle == 5'(BUS_CYCLES - 1);
        end
    end

    assign psel        = !released && bus_cycle >= 5'(IDLE_CYCLES);
    assign write_index = psel ? 3'((bus_cycle - 5'(IDLE_CYCLES)) >> 1) : 3'd0;
    assign penable     = psel && bus_cycle[0];

    // SET-UP CLOCK
    // The handshakes into the reference domain, the reset synchronisers and the sequencer's
    // settings fetch need edges of ref_direct, which would cost transistor cycles. Until the
    // hand-over the top's reference clocks come from pclk instead, with ref_clk on its falling
    // edge, and pd_q reads late. The hand-over follows setup_edges edges with the loop enabled,
    // so the loop is realigning and the DTC holds the code that the core asks for when the
    // reference's first edge arrives. pclk is a short burst before the reference, which adds no
    // breakpoints to the rest of the run.
    logic top_ref_direct, top_ref_clk, top_pd_q;
    logic last_setup, handed, reference_seen;
    int   idle_edges, enabled_edges;

    assign top_ref_direct = handed ? ref_direct : pclk && !last_setup;
    assign top_ref_clk    = handed ? ref_clk : !pclk;
    assign top_pd_q       = reference_seen && pd_q;

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n) begin
            idle_edges    <= 0;
            enabled_edges <= 0;
        end else if (!last_setup && logic_top.ref_rst_n) begin
            if (logic_top.loop_enable)
                enabled_edges <= enabled_edges + 1;
            else
                idle_edges <= idle_edges + 1;
        end
    end

    // The last falling edge launches the DTC code of the reference's first edge, and the
    // clocks switch on the next rising edge of pclk, when both sides are low.
    always_ff @(negedge pclk or negedge rst_n) begin
        if (!rst_n)
            last_setup <= 1'b0;
        else if (enabled_edges == setup_edges)
            last_setup <= 1'b1;
    end

    always_ff @(posedge pclk or negedge rst_n) begin
        if (!rst_n)
            handed <= 1'b0;
        else if (last_setup && !handed) begin
            handed <= 1'b1;
            $display("rhifrac_logic_cosim: hand-over after idle_edges=%0d setup_edges=%0d dtc=%0d ratio=%0d",
                     idle_edges, enabled_edges, dtc, ratio);
            if (idle_edges_given >= 0 && idle_edges != idle_edges_given)
                $display("error: rhifrac_logic_cosim: %0d idle edges of the set-up clock, not %0d as given",
                         idle_edges, idle_edges_given);
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reference_seen <= 1'b0;
        else if (handed)
            reference_seen <= 1'b1;
    end

    // CHECKS
    // Each prints a line that the bench's log reader takes as a failed run.
    always_ff @(posedge pclk) begin
        if (!released && bus_cycle == 5'(BUS_CYCLES - 1) && logic_top.registers.fcw_word != fcw[23:0])
            $display("error: rhifrac_logic_cosim: the frequency word %0d was refused", fcw);
    end

    always @(posedge ref_direct) begin
        if (released && !handed)
            $display("error: rhifrac_logic_cosim: the reference started before the set-up clock ended");
    end

    final begin
        if (!handed)
            $display("error: rhifrac_logic_cosim: the set-up clock ended before the hand-over");
    end

    // LOGIC
    logic [7:0]  dtc, code;
    logic [4:0]  ratio;
    logic [3:0]  band;
    logic        bias_en, gate_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [31:0] prdata;
    logic        pready, pslverr, bias_fast, lock, ref_lost, cal_fail;
    /* verilator lint_on UNUSEDSIGNAL */

    rhifrac_logic logic_top (
        .rst_n      (released),
        .ref_direct (top_ref_direct),
        .ref_clk    (top_ref_clk),
        .pd_q       (top_pd_q),
        .div        (div),
        .mon_clk    (mon_clk),
        .pclk       (pclk),
        .presetn    (rst_n),
        .psel       (psel),
        .penable    (penable),
        .pwrite     (1'b1),
        .paddr      (write_address[write_index]),
        .pwdata     (write_data[write_index]),
        .prdata     (prdata),
        .pready     (pready),
        .pslverr    (pslverr),
        .dtc        (dtc),
        .ratio      (ratio),
        .band       (band),
        .code       (code),
        .bias_en    (bias_en),
        .bias_fast  (bias_fast),
        .gate_en    (gate_en),
        .lock       (lock),
        .ref_lost   (ref_lost),
        .cal_fail   (cal_fail)
    );

    // OUTPUTS
    // The deck starts the ring in the preset band at the preset code and the bias filter
    // settled, so band and code hold the preset until the core has loaded it and bias_fast
    // stays low, as after the sequencer's bias wait.
    logic core_started;

    assign core_started = logic_top.core.started;
    assign port_out     = {dtc, ratio, core_started ? band : band_select[3:0],
                           core_started ? code : preset_code[7:0], bias_en, 1'b0, gate_en};

    // CYCLE LOG
    // Written at the rising edge before the update, so each row holds the values being
    // registered: S after this decision, M and the DTC code for the next edge, phi of the
    // edge before, the gain estimate that made the code, and whether this decision stepped
    // S finely.
    int cycle;

    initial cycle = 0;

    logic [19:0] s_after;

    assign s_after = top_pd_q ? logic_top.core.accumulator.s_up : logic_top.core.accumulator.s_down;

    always @(posedge top_ref_direct) begin
        if (logic_top.core.running && log_file != 0) begin
            $fdisplay(log_file, "%0d %0d %.4f %.6f %.6f %.6f %0d %0d %0d %0d %.5f %0d",
                      cycle, top_pd_q ? 1 : -1, real'($signed(s_after)) / 16.0,
                      real'(logic_top.core.m) / 524288.0,
                      real'(logic_top.core.phi) / 524288.0,
                      real'(logic_top.core.filter.integrator_next) / 4294967296.0,
                      logic_top.core.filter.shaped[23:16], ratio, dtc, logic_top.core.gear,
                      real'(logic_top.core.accumulator.gain_now) / 65536.0, logic_top.core.fine);
            $fflush(log_file);
            cycle <= cycle + 1;
        end
    end

endmodule
