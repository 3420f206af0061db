// Smoke testbench of rhifrac_logic around an ideal plant, printing its events as key=value lines.
`timescale 1ps/1fs
module rhifrac_logic_smoke;

    // PLANT SETTINGS
    real center_hz    = 4.25e9;        // band 8 at code 128
    real band_ratio   = 0.05;          // frequency step of one band
    real gain_hz      = 2.9e6;         // per code
    int  scenario     = 0;             // see SCENARIOS
    real outage_ns    = 10000.0;
    int  fcw          = 0;             // frequency word written before reset release, 0 keeps the reset value
    int  stuck_latch  = 0;             // 1 holds pd_q low, so the PML never realigns
    real pclk_ns      = 10.0;          // APB clock period

    // CLOCKS
    logic ref_in = 1'b0, ref_running = 1'b1;
    logic pclk = 1'b0;

    always #2000 if (ref_running) ref_in = !ref_in; else ref_in = 1'b0;
    always #(pclk_ns * 500.0) pclk = !pclk;

    // DUT
    logic        rst_n, presetn;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [7:0]  dtc, code;
    logic [4:0]  ratio;
    logic [3:0]  band;
    logic        bias_en, bias_fast, gate_en, lock, ref_lost, cal_fail;
    logic        pd_q = 1'b0, div = 1'b0, mon_clk = 1'b0;
    logic        ref_direct, ref_clk = 1'b0;
    real         frequency_hz;

    rhifrac_logic dut (.*);

    // DTC
    // 200 ps and one fortieth of an oscillator cycle a code, the gain register's reset value
    assign ref_direct = ref_in;
    always @(ref_in) ref_clk <= #(200.0 + real'(dtc) * 1.0e12 / (40.0 * frequency_hz)) ref_in;

    // OSCILLATOR
    logic osc = 1'b0;

    always @* frequency_hz = center_hz * (1.0 + band_ratio * (real'(band) - 8.0)) + gain_hz * (real'(code) - 128.0);

    always begin
        if (bias_en === 1'b1) begin
            #(0.5e12 / frequency_hz) osc = !osc;
        end else begin
            osc = 1'b0;
            @(bias_en);
        end
    end

    // DIVIDER
    // The word is read five cycles after the divided edge, and div is high for half the count.
    int         count = 0;
    logic [4:0] length = 5'd16;

    always @(posedge osc) begin
        count = count + 1;
        if (count == 5)
            length = (ratio === 5'bx) ? 5'd16 : ratio;
        if (count >= length) begin
            count = 0;
            div   = 1'b1;
        end else if (count == length / 2) begin
            div = 1'b0;
        end
    end

    // LATCH
    always @(posedge ref_clk) pd_q = stuck_latch ? 1'b0 : div;

    // CLOCK GATE AND PRESCALER
    logic gate_sync = 1'b0;
    int   prescale = 0;

    always @(negedge osc) gate_sync = gate_en;
    always @(posedge osc) begin
        if (gate_sync) begin
            prescale = (prescale + 1) % 8;
            if (prescale == 0)
                mon_clk = !mon_clk;
        end
    end

    // BUS
    task automatic bus_write(input logic [7:0] address, input logic [31:0] data, output logic error);
        @(posedge pclk);
        psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        error = pslverr;
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic bus_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge pclk);
        psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        data  = prdata;
        error = pslverr;
        psel <= 1'b0; penable <= 1'b0;
    endtask

    // UNKNOWN OUTPUTS
    // Counted at every edge of the reference and of pclk once the resets have been asserted.
    int unknown_samples = 0;
    logic resets_seen = 1'b0;

    always @(posedge ref_in or posedge pclk)
        if (resets_seen && ^{dtc, ratio, band, code, bias_en, bias_fast, gate_en, lock, ref_lost, cal_fail,
                             pready, pslverr} === 1'bx)
            unknown_samples = unknown_samples + 1;

    // EVENTS
    real start_ns = 0.0;

    function automatic real now_ns();
        return $realtime / 1000.0 - start_ns;
    endfunction

    always @(dut.state_code) if (rst_n) $display("state=%0d at_ns=%.1f", dut.state_code, now_ns());
    always @(posedge gate_en) if (rst_n) $display("gate_on at_ns=%.1f band=%0d code=%0d", now_ns(), band, code);
    always @(negedge gate_en) if (resets_seen) $display("gate_off at_ns=%.1f", now_ns());
    always @(posedge lock) $display("lock_on at_ns=%.1f band=%0d code=%0d", now_ns(), band, code);
    always @(negedge lock) if (rst_n) $display("lock_off at_ns=%.1f", now_ns());
    always @(posedge cal_fail) $display("cal_fail at_ns=%.1f", now_ns());
    always @(posedge dut.loop_enable)
        if (rst_n)
            $display("gains kp=%0d ki=%0d kp_track=%0d ki_track=%0d", dut.core.kp_mantissa, dut.core.ki_mantissa,
                     dut.core.kp_track_mantissa, dut.core.ki_track_mantissa);
    always @(posedge dut.search_done)
        $display("search_done fail=%0d band=%0d start_code=%0d span_count=%0d band_step=%0d scale=%0d at_ns=%.1f",
                 dut.search_fail, dut.search.result_band, dut.search.start_code, dut.search.span_count,
                 dut.search.band_step, dut.search.gain_scale, now_ns());

    // PRESET START
    // The edge after the sequencer leaves BIAS must find the load, the loop enable and the
    // realign together.
    int ref_cycles = 0;

    always @(posedge ref_direct) begin
        if (dut.ref_rst_n === 1'b1 && dut.control.state != 4'd0) begin
            if (ref_cycles == 0)
                $display("preset_start load=%0d enable=%0d realign=%0d load_code=%0d band=%0d",
                         dut.integrator_load, dut.loop_enable, dut.realign, dut.load_code, band);
            ref_cycles = ref_cycles + 1;
        end
    end

    // SCENARIOS
    //   0  start to gate on, monitor, 10 us outage and relock
    //   1  no oscillator gain, so calibration fails twice
    //   2  disable through the bus with the reference stopped
    //   3  register access only
    //   4  a write in band, then one out of band
    //   5  reset released with no reference
    //   6  ring drifting slow in the acquisition gear until the band hops
    //   7  preset start, then a soft restart into the search
    //   8  outage in the third step of the search
    //   9  rst_n asserted in lock
    //  10  preset mode left in the settings, then auto mode written as rst_n is released
    //  11  a new frequency word written as rst_n is released, with a slow pclk
    logic [31:0] data;
    logic        error;
    real         stop_ns, lost_ns, return_ns, relock_ns, bias_off_ns;
    int          waited;

    task automatic wait_for_lock_state(input int limit_ns);
        waited = 0;
        while (dut.state_code != 4'd5 && waited < limit_ns) begin
            #1000;
            waited = waited + 1;
        end
    endtask

    task automatic outage();
        stop_ns = now_ns();
        ref_running = 1'b0;
        $display("reference_stop at_ns=%.1f", stop_ns);
        fork
            begin
                @(posedge ref_lost);
                lost_ns = now_ns();
                $display("ref_lost at_ns=%.1f periods=%.2f lock=%0d", lost_ns, (lost_ns - stop_ns) / 4.0, lock);
            end
            #(outage_ns * 1000.0);
        join_any
        #(outage_ns * 1000.0 - (now_ns() - stop_ns) * 1000.0);
        return_ns = now_ns();
        ref_running = 1'b1;
        $display("reference_return at_ns=%.1f", return_ns);
        @(negedge ref_lost);
        $display("ref_found at_ns=%.1f", now_ns());
        fork
            begin
                @(posedge lock);
                relock_ns = now_ns();
                $display("relock_us=%.3f", (relock_ns - return_ns) / 1000.0);
                bus_read(8'h0C, data, error);
                $display("monitor_after_return valid=%0d", data[31]);
            end
            #(20000 * 1000);
        join_any
    endtask

    initial begin
        void'($value$plusargs("scenario=%d", scenario));
        void'($value$plusargs("gain_hz=%f", gain_hz));
        void'($value$plusargs("stuck_latch=%d", stuck_latch));
        void'($value$plusargs("fcw=%d", fcw));
        void'($value$plusargs("pclk_ns=%f", pclk_ns));

        // from unknown to low, so that every asynchronous reset sees its edge
        #1;
        rst_n   = 1'b0;
        presetn = 1'b0;
        #1000;
        resets_seen = 1'b1;
        $display("reset_outputs unknown=%0d", ^{dtc, ratio, band, code, bias_en, bias_fast, gate_en,
                                                lock, ref_lost, cal_fail, pready, pslverr} === 1'bx);

        #20000;
        presetn = 1'b1;
        #20000;
        if (scenario == 3) begin
            bus_read(8'h40, data, error);
            $display("unknown_read error=%0d", error);
            bus_write(8'h04, 32'd7549747, error);
            bus_read(8'h08, data, error);
            $display("fcw_low_write status_fcw_error=%0d", data[3]);
            bus_read(8'h04, data, error);
            $display("fcw_readback=%0d", data);
            bus_write(8'h04, 32'd10066330, error);
            bus_read(8'h04, data, error);
            $display("fcw_high_write fcw_readback=%0d", data);
            bus_write(8'h04, 32'd10066329, error);
            bus_read(8'h08, data, error);
            $display("fcw_top_write status_fcw_error=%0d", data[3]);
            bus_read(8'h04, data, error);
            $display("fcw_readback=%0d", data);
            bus_read(8'h18, data, error);
            $display("gain_acq=%08h", data);
            $finish;
        end
        if (fcw != 0)
            bus_write(8'h04, fcw, error);
        if (scenario == 5)
            ref_running = 1'b0;
        if (scenario == 6)
            bus_write(8'h00, 32'h0080_080D, error);
        if (scenario == 7 || scenario == 10) begin
            bus_write(8'h00, 32'h006F_080B, error);
            #100000;
        end
        if (scenario == 10)
            bus_write(8'h00, 32'h0080_0809, error);
        if (scenario == 11)
            bus_write(8'h04, 32'd9332326, error);
        start_ns = $realtime / 1000.0;
        rst_n = 1'b1;
        if (scenario == 5) begin
            #2000000;
            $display("no_reference bias_en=%0d ref_lost=%0d gate_en=%0d state=%0d", bias_en, ref_lost, gate_en,
                     dut.state_code);
            ref_running = 1'b1;
            $display("reference_start at_ns=%.1f", now_ns());
        end

        if (scenario == 7) begin
            #3000000;
            $display("preset_run state=%0d running=%0d gate_en=%0d lock=%0d code=%0d", dut.state_code,
                     dut.running, gate_en, lock, code);
            bus_write(8'h00, 32'h0080_0819, error);
        end
        if (scenario == 8) begin
            wait (dut.search.step == 3'd2 && dut.search.state == 3'd2 && dut.search.timer == 9'd30);
            ref_running = 1'b0;
            $display("search_outage at_ns=%.1f", now_ns());
            #10000000;
            ref_running = 1'b1;
        end

        wait_for_lock_state(40000);
        if (dut.state_code != 4'd5) begin
            $display("never_locked state=%0d at_ns=%.1f", dut.state_code, now_ns());
            bus_read(8'h08, data, error);
            $display("status=%08h gate_en=%0d lock=%0d", data, gate_en, lock);
            bus_read(8'h0C, data, error);
            $display("monitor_gated valid=%0d count=%0d", data[31], data[13:0]);
            $display("unknown_samples=%0d", unknown_samples);
            $finish;
        end

        bus_read(8'h08, data, error);
        $display("status=%08h", data);

        if (scenario == 0 || scenario == 11) begin
            waited = 0;
            while (waited < 60) begin
                #1000000;
                bus_read(8'h0C, data, error);
                if (data[31]) break;
                waited = waited + 1;
            end
            $display("monitor count=%0d valid=%0d expected=%.1f at_ns=%.1f", data[13:0], data[31],
                     frequency_hz / 16.0 * 4096 * 4e-9, now_ns());
            if (scenario == 0)
                outage();
        end else if (scenario == 2) begin
            ref_running = 1'b0;
            #100000;
            fork
                bus_write(8'h00, 32'h0080_0808, error);
                begin
                    @(negedge dut.enable);
                    $display("disable at_ns=%.1f", now_ns());
                end
            join
            @(negedge bias_en);
            bias_off_ns = now_ns();
            $display("bias_off at_ns=%.1f band=%0d code=%0d", bias_off_ns, band, code);
            #1;
            $display("after_bias_off band=%0d code=%0d", band, code);
        end else if (scenario == 4) begin
            bus_write(8'h04, 32'd8808038 + 32'd2621, error);
            #2000000;
            $display("small_write state=%0d gate_en=%0d lock=%0d code=%0d", dut.state_code, gate_en, lock, code);
            bus_write(8'h04, 32'd9437184, error);
            #1000000;
            $display("large_write state=%0d gate_en=%0d", dut.state_code, gate_en);
            wait_for_lock_state(40000);
            $display("after_large_write state=%0d band=%0d code=%0d", dut.state_code, band, code);
        end else if (scenario == 6) begin
            $display("drift_start band=%0d code=%0d at_ns=%.1f", band, code, now_ns());
            waited = 0;
            while (band == 4'd8 && waited < 300) begin
                #100000;
                center_hz = center_hz * (1.0 - 0.11 / 300.0);
                waited = waited + 1;
            end
            $display("hop band=%0d gate_en=%0d lock=%0d at_ns=%.1f", band, gate_en, lock, now_ns());
            #2000000;
            $display("after_hop state=%0d band=%0d code=%0d gate_en=%0d lock=%0d", dut.state_code, band, code,
                     gate_en, lock);
        end else if (scenario == 9) begin
            rst_n = 1'b0;
            $display("reset at_ns=%.1f", now_ns());
            @(negedge bias_en);
            $display("bias_off at_ns=%.1f band=%0d code=%0d", now_ns(), band, code);
            #1;
            $display("after_bias_off band=%0d code=%0d", band, code);
        end
        $display("unknown_samples=%0d", unknown_samples);
        $display("done at_ns=%.1f", now_ns());
        $finish;
    end

endmodule
