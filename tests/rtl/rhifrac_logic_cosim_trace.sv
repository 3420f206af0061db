// Trace testbench of the co-simulation wrapper, driven through its port vector as ngspice drives it.
module rhifrac_logic_cosim_trace;

    localparam realtime PERIOD = 4.0;
    localparam realtime SETUP_PERIOD = 0.02;

    logic        rst_n      = 1'b0;
    logic        ref_direct = 1'b0;
    logic        ref_clk    = 1'b0;
    logic        pd_q       = 1'b0;
    logic        pclk       = 1'b0;
    logic [27:0] port_out;

    rhifrac_logic_cosim wrapper (
        .port_in  ({rst_n, ref_direct, ref_clk, pd_q, 1'b0, 1'b0, pclk}),
        .port_out (port_out)
    );

    // READ THE DECISIONS
    // A count, then that many decisions of 0 or 1. The wrapper reads its own settings, and
    // +setup_pulses gives the length of the set-up clock.
    string input_name, output_name;
    int    input_file, output_file, cycles, setup_pulses;
    /* verilator lint_off UNUSEDSIGNAL */
    int    decision;
    /* verilator lint_on UNUSEDSIGNAL */
    logic  decisions[$];
    logic  [4:0] ratio_seen;
    logic  [7:0] dtc_seen, code_seen, dtc_at_edge;

    initial begin
        if (!$value$plusargs("decisions=%s", input_name) || !$value$plusargs("trace=%s", output_name)
            || !$value$plusargs("setup_pulses=%d", setup_pulses))
            $fatal(1, "usage: +decisions=FILE +trace=FILE +setup_pulses=N");
        input_file = $fopen(input_name, "r");
        if (input_file == 0 || $fscanf(input_file, "%d", cycles) != 1)
            $fatal(1, "cannot read %s", input_name);
        repeat (cycles) begin
            if ($fscanf(input_file, "%d", decision) != 1)
                $fatal(1, "%s: fewer decisions than %0d", input_name, cycles);
            decisions.push_back(decision[0]);
        end
        $fclose(input_file);
        output_file = $fopen(output_name, "w");

        // reset, then the set-up clock, as in the loop bench
        #(SETUP_PERIOD) rst_n = 1'b1;
        repeat (setup_pulses) begin
            #(SETUP_PERIOD / 2) pclk = 1'b1;
            #(SETUP_PERIOD / 2) pclk = 1'b0;
        end
        #(PERIOD / 4);

        foreach (decisions[cycle]) begin
            ref_direct = 1'b1;
            #(PERIOD / 32);
            dtc_at_edge = port_out[27:20];
            #(PERIOD / 32) ref_clk = 1'b1;
            #(PERIOD / 16) pd_q = decisions[cycle];
            #(PERIOD / 8) ref_clk = 1'b0;
            #(PERIOD / 8);
            ratio_seen = port_out[19:15];
            #(PERIOD / 8) ref_direct = 1'b0;
            #(PERIOD / 4);
            dtc_seen  = port_out[27:20];
            code_seen = port_out[10:3];
            // ratio dtc code band bias_en bias_fast gate_en, and the DTC code just after the rising edge
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d", ratio_seen, dtc_seen, code_seen,
                      port_out[14:11], port_out[2], port_out[1], port_out[0], dtc_at_edge);
            #(PERIOD / 4);
        end
        ref_direct = 1'b1;
        #(PERIOD / 4);
        $fclose(output_file);
        $finish;
    end

endmodule
