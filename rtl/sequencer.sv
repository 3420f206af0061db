// Start-up and operating sequence of the synthesizer, on the reference ahead of the DTC.
module sequencer (
    input  logic               clk,                  // ref_direct
    input  logic               rst_n,

    // settings
    input  logic               preset_mode,
    input  logic               hold_setting,
    input  logic               fine_setting,
    input  logic [3:0]         preset_band,
    input  logic [7:0]         preset_code,
    input  logic [23:0]        fcw_request,
    input  logic               restart,              // pulse
    output logic               fetch,                // pulse, the settings as they are now
    input  logic               settings_fresh,

    // reference loss
    input  logic               lost,                 // flag, synchronised
    input  logic               lost_event,           // pulse, the reference has come back

    // core status
    input  logic               running,
    input  logic [7:0]         integrator_code,
    input  logic [2:0]         gear,
    input  logic               locked,
    input  logic               fallback,             // pulse, the core left the tracking gears

    // band search
    output logic               search_start,
    output logic               search_restart,
    input  logic               search_done,
    input  logic               search_fail,
    input  logic [3:0]         search_band,
    input  logic               search_load,
    input  logic [7:0]         search_code,
    input  logic [3:0]         result_band,
    input  logic [7:0]         start_code,
    input  logic [16:0]        band_step,            // codes, Q9.8
    input  logic [22:0]        codes_per_count,      // Q7.16
    input  logic [22:0]        codes_per_count_max,

    // core controls
    output logic [23:0]        fcw,
    output logic               loop_enable,
    output logic               realign,
    output logic               clear_s,
    output logic               integrator_load,
    output logic [7:0]         load_code,
    output logic               integrator_add,
    output logic signed [17:0] add_codes,            // codes, Q10.8
    output logic               restage,
    output logic               hold_acq,
    output logic               fine_enable,
    output logic               ratio_override,
    output logic [4:0]         ratio_value,

    // analog and flags
    output logic [3:0]         band,
    output logic               bias_fast,
    output logic               gate_open,
    output logic               cal_fail,
    output logic [3:0]         state_code
);

    localparam int          BIAS_CYCLES     = 96;      // 0.38 us of bias_fast
    localparam int          CLOSE_CYCLES    = 4;
    localparam int          ACQUIRE_TIMEOUT = 1024;
    localparam int          RAIL_CYCLES     = 64;
    localparam logic [7:0]  RAIL_LOW        = 8'd15;
    localparam logic [7:0]  RAIL_HIGH       = 8'd240;
    localparam logic [7:0]  GUARD_LOW       = 8'd32;
    localparam logic [7:0]  GUARD_HIGH      = 8'd223;
    localparam logic [2:0]  TRACKING        = 3'd4;
    localparam logic [4:0]  SEARCH_RATIO    = 5'd16;

    typedef enum logic [3:0] {
        BIAS    = 4'd0,
        SEARCH  = 4'd1,
        LOAD    = 4'd2,
        ACQUIRE = 4'd3,
        GEARS   = 4'd4,
        LOCKED  = 4'd5,
        WRITE   = 4'd6,
        CLOSING = 4'd7,
        FAIL    = 4'd8,
        PRESET  = 4'd9
    } state_t;

    state_t state;

    // WRITE PREDICTION
    // The code change of a new word is its count change in Q.8 times codes a count in
    // Q.16. The guard uses the least gain the calibration allows, the add the measured one.
    logic [23:0]        fcw_held, write_word;
    logic signed [24:0] word_change;
    logic signed [17:0] write_factor;
    logic [1:0]         write_phase;
    logic               in_band;
    logic signed [41:0] write_product;
    logic               multiply_start, multiply_done;
    logic signed [19:0] write_offset;
    logic signed [19:0] predicted;

    assign word_change = $signed({1'b0, fcw_request}) - $signed({1'b0, fcw_held});

    serial_multiplier #(.SIGNED_WIDTH(18), .UNSIGNED_WIDTH(23)) multiplier (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (multiply_start),
        .signed_word   (write_factor),
        .unsigned_word ((write_phase == 2'd0) ? codes_per_count_max : codes_per_count),
        .product       (write_product),
        .done          (multiply_done)
    );

    assign write_offset = 20'((write_product + 42'sd8388608) >>> 24);
    assign predicted    = $signed({12'd0, integrator_code}) + write_offset;

    // BAND HOP
    logic       rail_low, rail_high, railed;
    logic [5:0] rail_timer;
    logic [3:0] hop_band;
    logic       hop_pending;

    assign rail_low  = integrator_code <= RAIL_LOW;
    assign rail_high = integrator_code >= RAIL_HIGH;
    assign railed    = (rail_low || rail_high) && locked && (state == GEARS || state == LOCKED);

    // SEQUENCE
    logic [10:0] timer;
    logic [6:0]  bias_timer;
    logic        failed_once, relock_pending, preset_run, fetched, ready;
    logic        load_pulse;
    logic [7:0]  load_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= BIAS;
            timer          <= '0;
            bias_timer     <= '0;
            bias_fast      <= 1'b1;
            failed_once    <= 1'b0;
            relock_pending <= 1'b0;
            preset_run     <= 1'b0;
            fetched        <= 1'b0;
            fcw_held       <= '0;
            write_word     <= '0;
            write_factor   <= '0;
            write_phase    <= '0;
            in_band        <= 1'b0;
            rail_timer     <= '0;
            hop_band       <= '0;
            hop_pending    <= 1'b0;
            search_start   <= 1'b0;
            search_restart <= 1'b0;
            multiply_start <= 1'b0;
            loop_enable    <= 1'b0;
            realign        <= 1'b0;
            clear_s        <= 1'b0;
            load_pulse     <= 1'b0;
            load_value     <= 8'd128;
            integrator_add <= 1'b0;
            add_codes      <= '0;
            restage        <= 1'b0;
            hold_acq       <= 1'b1;
            fine_enable    <= 1'b0;
            ratio_override <= 1'b1;
            band           <= 4'd8;
            gate_open      <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            search_start   <= 1'b0;
            search_restart <= 1'b0;
            multiply_start <= 1'b0;
            realign        <= 1'b0;
            clear_s        <= 1'b0;
            load_pulse     <= 1'b0;
            integrator_add <= 1'b0;
            restage        <= 1'b0;
            hop_pending    <= 1'b0;

            // bias start-up current, from reset on
            if (bias_timer != 7'(BIAS_CYCLES))
                bias_timer <= bias_timer + 1'b1;
            bias_fast <= bias_timer != 7'(BIAS_CYCLES);

            if (hop_pending)
                band <= hop_band;

            if (lost_event)
                relock_pending <= 1'b1;

            rail_timer <= railed ? rail_timer + 1'b1 : '0;

            // A restart before the first start has nothing to restart.
            if (restart && state != BIAS) begin
                failed_once <= 1'b0;
                cal_fail    <= 1'b0;
                gate_open   <= 1'b0;
                fine_enable <= 1'b0;
                preset_run  <= preset_mode;
                timer       <= '0;
                state       <= CLOSING;
            end else begin
                case (state)
                    // fetch the settings, then wait for the bias or start a preset loop at once
                    BIAS: begin
                        fcw_held   <= fcw_request;
                        preset_run <= preset_mode;
                        relock_pending <= 1'b0;
                        fetched    <= 1'b1;
                        if (ready && preset_mode) begin
                            load_pulse  <= 1'b1;
                            load_value  <= preset_code;
                            band        <= preset_band;
                            loop_enable <= 1'b1;
                            realign     <= 1'b1;
                            clear_s     <= 1'b1;
                            ratio_override <= 1'b0;
                            hold_acq    <= hold_setting;
                            state       <= PRESET;
                        end else if (ready && bias_timer == 7'(BIAS_CYCLES) && !lost) begin
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        band <= search_band;
                        if (relock_pending) begin
                            relock_pending <= 1'b0;
                            search_restart <= 1'b1;
                        end
                        if (fcw_request != fcw_held) begin
                            fcw_held    <= fcw_request;
                            failed_once <= 1'b0;
                            timer       <= '0;
                            state       <= CLOSING;
                        end else if (search_done && search_fail) begin
                            timer <= '0;
                            if (failed_once) begin
                                cal_fail <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                failed_once <= 1'b1;
                                state       <= CLOSING;
                            end
                        end else if (search_done) begin
                            load_pulse <= 1'b1;
                            load_value <= start_code;
                            band       <= result_band;
                            state      <= LOAD;
                        end
                    end

                    // close the loop one edge after the load
                    LOAD: begin
                        loop_enable    <= 1'b1;
                        realign        <= 1'b1;
                        clear_s        <= 1'b1;
                        ratio_override <= 1'b0;
                        hold_acq       <= 1'b1;
                        timer          <= '0;
                        state          <= ACQUIRE;
                    end

                    ACQUIRE: begin
                        timer    <= timer + 1'b1;
                        hold_acq <= 1'b1;
                        if (relock_pending) begin
                            relock_pending <= 1'b0;
                            realign        <= 1'b1;
                            clear_s        <= 1'b1;
                            timer          <= '0;
                        end else if (fcw_request != fcw_held) begin
                            fcw_held    <= fcw_request;
                            failed_once <= 1'b0;
                            timer       <= '0;
                            state       <= CLOSING;
                        end else if (locked && running) begin
                            hold_acq <= hold_setting;
                            timer    <= '0;
                            state    <= GEARS;
                        end else if (timer == 11'(ACQUIRE_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (failed_once) begin
                                cal_fail  <= 1'b1;
                                gate_open <= 1'b0;
                                state     <= FAIL;
                            end else begin
                                failed_once <= 1'b1;
                                state       <= CLOSING;
                            end
                        end
                    end

                    // the core steps the gears, the sequencer only watches
                    GEARS, LOCKED: begin
                        hold_acq    <= hold_setting;
                        fine_enable <= (state == LOCKED) && fine_setting && locked;
                        timer       <= locked ? '0 : timer + 1'b1;
                        if (state == GEARS && locked && (gear == TRACKING || hold_setting)) begin
                            gate_open   <= 1'b1;
                            failed_once <= 1'b0;
                            state       <= LOCKED;
                        end else if (state == LOCKED && fallback) begin
                            fine_enable <= 1'b0;
                            state       <= GEARS;
                        end
                        if (relock_pending) begin
                            relock_pending <= 1'b0;
                            realign        <= 1'b1;
                            clear_s        <= 1'b1;
                            hold_acq       <= 1'b1;
                            fine_enable    <= 1'b0;
                            timer          <= '0;
                            state          <= ACQUIRE;
                        end else if (fcw_request != fcw_held) begin
                            write_word   <= fcw_request;
                            write_factor <= 18'(word_change >>> 7);
                            write_phase    <= '0;
                            multiply_start <= 1'b1;
                            fine_enable    <= 1'b0;
                            state          <= WRITE;
                        end else if (rail_timer == 6'(RAIL_CYCLES - 1) && railed) begin
                            if ((rail_low && band == 4'd0) || (rail_high && band == 4'd15)) begin
                                timer <= '0;
                                if (failed_once) begin
                                    cal_fail  <= 1'b1;
                                    gate_open <= 1'b0;
                                    state     <= FAIL;
                                end else begin
                                    failed_once <= 1'b1;
                                    state       <= CLOSING;
                                end
                            end else begin
                                hop_band       <= rail_low ? band - 4'd1 : band + 4'd1;
                                hop_pending    <= 1'b1;
                                integrator_add <= 1'b1;
                                add_codes      <= rail_low ? $signed({1'b0, band_step}) : -$signed({1'b0, band_step});
                                restage        <= 1'b1;
                                fine_enable    <= 1'b0;
                                rail_timer     <= '0;
                                state          <= GEARS;
                            end
                        end else if (timer == 11'(ACQUIRE_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (failed_once) begin
                                cal_fail  <= 1'b1;
                                gate_open <= 1'b0;
                                state     <= FAIL;
                            end else begin
                                failed_once <= 1'b1;
                                state       <= CLOSING;
                            end
                        end
                    end

                    // in band: new word and the predicted code change on one edge
                    WRITE: begin
                        if (write_phase == 2'd2) begin
                            fcw_held <= write_word;
                            if (in_band) begin
                                integrator_add <= 1'b1;
                                restage        <= 1'b1;
                                state          <= state_t'(preset_run ? PRESET : GEARS);
                            end else begin
                                failed_once <= 1'b0;
                                gate_open   <= 1'b0;
                                timer       <= '0;
                                state       <= CLOSING;
                            end
                        end else if (multiply_done) begin
                            write_phase <= write_phase + 1'b1;
                            if (write_phase == 2'd0) begin
                                in_band        <= preset_run
                                               || (predicted >= $signed({12'd0, GUARD_LOW})
                                                   && predicted <= $signed({12'd0, GUARD_HIGH}));
                                multiply_start <= 1'b1;
                            end else begin
                                add_codes <= (write_product >>> 16) > 42'sd131071 ? 18'sd131071
                                           : (write_product >>> 16) < -42'sd131071 ? -18'sd131071
                                           : 18'(write_product >>> 16);
                            end
                        end
                    end

                    // gate closed before band or code move
                    CLOSING: begin
                        gate_open      <= 1'b0;
                        fine_enable    <= 1'b0;
                        relock_pending <= 1'b0;
                        fcw_held       <= fcw_request;
                        timer          <= timer + 1'b1;
                        if (timer == 11'(CLOSE_CYCLES - 1)) begin
                            timer <= '0;
                            if (preset_run) begin
                                load_pulse     <= 1'b1;
                                load_value     <= preset_code;
                                band           <= preset_band;
                                loop_enable    <= 1'b1;
                                realign        <= 1'b1;
                                clear_s        <= 1'b1;
                                ratio_override <= 1'b0;
                                hold_acq       <= hold_setting;
                                state          <= PRESET;
                            end else begin
                                loop_enable    <= 1'b0;
                                ratio_override <= 1'b1;
                                hold_acq       <= 1'b1;
                                search_start   <= 1'b1;
                                state          <= SEARCH;
                            end
                        end
                    end

                    FAIL: begin
                        loop_enable    <= 1'b0;
                        ratio_override <= 1'b1;
                        gate_open      <= 1'b0;
                        relock_pending <= 1'b0;
                        if (fcw_request != fcw_held) begin
                            fcw_held    <= fcw_request;
                            failed_once <= 1'b0;
                            cal_fail    <= 1'b0;
                            timer       <= '0;
                            state       <= CLOSING;
                        end
                    end

                    PRESET: begin
                        hold_acq    <= hold_setting;
                        fine_enable <= fine_setting;
                        gate_open   <= running;
                        if (relock_pending) begin
                            relock_pending <= 1'b0;
                            realign        <= 1'b1;
                            clear_s        <= 1'b1;
                        end else if (fcw_request != fcw_held) begin
                            write_word   <= fcw_request;
                            write_factor <= 18'(word_change >>> 7);
                            write_phase    <= '0;
                            multiply_start <= 1'b1;
                            state          <= WRITE;
                        end
                    end

                    default: state <= BIAS;
                endcase
            end
        end
    end

    // OUTPUTS
    // The word passes straight through until the first one is held, so the core's ratio
    // register resets from it. The fetch goes out on the first edge out of reset, and the
    // answer is looked for from the next edge on.
    assign fetch           = rst_n && state == BIAS && !fetched;
    assign ready           = fetched && settings_fresh;
    assign fcw             = (state == BIAS) ? fcw_request : fcw_held;
    assign integrator_load = load_pulse || (state == SEARCH && search_load);
    assign load_code       = (state == SEARCH && search_load) ? search_code : load_value;
    assign ratio_value     = SEARCH_RATIO;
    assign state_code      = state;

endmodule
