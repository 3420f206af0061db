// Band search and oscillator gain measurement by counting the divided clock at ratio 16.
module band_search (
    input  logic        clk,                    // ref_direct
    input  logic        rst_n,
    input  logic        div,
    input  logic        div_rst_n,
    input  logic        start,                  // pulse
    input  logic        restart_step,           // pulse, drops the window in progress
    input  logic [16:0] target,                 // count of a 256-cycle window, Q9.8
    output logic        done,                   // pulse
    output logic        fail,                   // with done
    output logic [3:0]  band,
    output logic        load,                   // pulse, DAC code to load_code
    output logic [7:0]  load_code,
    output logic [3:0]  result_band,
    output logic [7:0]  start_code,
    output logic [16:0] band_step,              // codes, Q9.8
    output logic [22:0] codes_per_count,        // Q7.16, a count being one of a 256-cycle window
    output logic [22:0] codes_per_count_max,    // the same at the least gain the count allows
    output logic [7:0]  gain_scale,             // nominal over measured gain, Q1.7
    output logic [10:0] span_count              // counts over the 96-code span
);

    // Counts are of the divided clock at ratio 16 over 256 reference cycles, so the target
    // is FCW x 16 and a count of one is 0.39% of the frequency. The nominal gain of
    // 1.8 MHz a code gives 11.06 counts over the 96 codes between the mid code and the
    // second code.
    localparam int          SETTLE_CYCLES = 8;
    localparam logic [7:0]  MID_CODE      = 8'd128;
    localparam logic [7:0]  HIGH_CODE     = 8'd224;
    localparam logic [7:0]  LOW_CODE      = 8'd32;
    localparam logic [7:0]  GUARD_LOW     = 8'd32;
    localparam logic [7:0]  GUARD_HIGH    = 8'd223;
    localparam logic [22:0] SPAN_Q16      = 23'(96 << 16);
    localparam logic [22:0] NOMINAL_SPAN  = 23'd1416;         // 11.0592 counts, Q.7
    localparam logic [22:0] NOMINAL_RATE  = 23'd568889;       // 96 / 11.0592 codes a count, Q.16
    localparam logic [7:0]  UNITY_SCALE   = 8'd128;
    localparam logic [11:0] LEAST_SPAN    = 12'd3;

    typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, DECIDE, DIVIDE, PREDICT} state_t;

    // DIVIDED CLOCK COUNT
    logic [9:0] div_gray, seen, now;

    gray_counter #(.WIDTH(10)) div_count (
        .clk   (div),
        .rst_n (div_rst_n),
        .gray  (div_gray)
    );

    synchronizer #(.WIDTH(10)) count_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (div_gray),
        .q     (seen)
    );

    gray_to_binary #(.WIDTH(10)) decode (
        .gray   (seen),
        .binary (now)
    );

    // WINDOW COUNT
    state_t      state;
    logic [2:0]  step;                          // 0 to 3 binary, 4 bracket, 5 gain
    logic [8:0]  timer;
    logic [9:0]  window_start;
    logic [9:0]  measured;
    logic [10:0] full_count;                    // count scaled to 256 cycles
    logic        short_window, window_end, low;

    assign short_window = step < 3'd2;
    assign window_end   = short_window ? timer == 9'd127 : timer == 9'd255;
    assign full_count   = short_window ? {measured, 1'b0} : {1'b0, measured};
    assign low          = {full_count, 8'd0} <= {2'b00, target};

    // BRACKET
    logic [3:0]  result;                        // highest band whose count is at or below the target
    logic [3:0]  last_band, partner_band, chosen_band;
    logic [10:0] last_count, chosen_count, step_count;
    logic        last_low, up;
    logic [19:0] last_distance, partner_distance;

    assign partner_band = !last_low ? last_band - 4'd1
                        : (last_band == 4'd15) ? 4'd14 : last_band + 4'd1;

    function automatic logic [19:0] distance(input logic [16:0] goal, input logic [10:0] counted);
        logic signed [20:0] difference;
        difference = $signed({4'd0, goal}) - $signed({2'b00, counted, 8'd0});
        return difference[20] ? 20'(-difference) : difference[19:0];
    endfunction

    assign last_distance    = distance(target, last_count);
    assign partner_distance = distance(target, full_count);

    // GAIN
    logic signed [11:0] span;
    logic [1:0]         division;
    logic               divide_start, divide_done;
    logic [22:0]        dividend, quotient;
    logic [10:0]        divisor;
    logic [22:0]        rate, rate_max;
    logic [7:0]         scale;

    assign span = up ? $signed({1'b0, full_count}) - $signed({1'b0, chosen_count})
                     : $signed({1'b0, chosen_count}) - $signed({1'b0, full_count});

    always_comb begin
        case (division)
            2'd0:    begin dividend = SPAN_Q16;     divisor = span_count;          end
            2'd1:    begin dividend = SPAN_Q16;     divisor = span_count - 11'd2;  end
            default: begin dividend = NOMINAL_SPAN; divisor = span_count;          end
        endcase
    end

    serial_divider #(.DIVIDEND_WIDTH(23), .DIVISOR_WIDTH(11)) divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    // PREDICTION
    // Offsets in codes are a count difference in Q.8 times codes a count in Q.16.
    logic [1:0]         phase;
    logic signed [19:0] factor;
    logic [22:0]        rate_now;
    logic signed [43:0] product;
    logic               multiply_start, multiply_done;
    logic signed [19:0] offset;
    logic signed [19:0] guard_code;
    logic signed [19:0] target_offset;

    assign target_offset = $signed({3'd0, target}) - $signed({1'b0, chosen_count, 8'd0});
    assign factor        = (phase == 2'd2) ? $signed({1'b0, step_count, 8'd0}) : target_offset;
    assign rate_now      = (phase == 2'd0) ? rate_max : rate;
    assign offset        = 20'((product + 44'sd8388608) >>> 24);
    assign guard_code    = 20'sd128 + offset;

    serial_multiplier #(.SIGNED_WIDTH(20), .UNSIGNED_WIDTH(23)) multiplier (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (multiply_start),
        .signed_word   (factor),
        .unsigned_word (rate_now),
        .product       (product),
        .done          (multiply_done)
    );

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= IDLE;
            step                <= '0;
            timer               <= '0;
            window_start        <= '0;
            measured            <= '0;
            done                <= 1'b0;
            fail                <= 1'b0;
            band                <= 4'd8;
            load                <= 1'b0;
            load_code           <= MID_CODE;
            result              <= '0;
            last_band           <= '0;
            last_count          <= '0;
            last_low            <= 1'b0;
            chosen_band         <= '0;
            chosen_count        <= '0;
            step_count          <= '0;
            up                  <= 1'b0;
            division            <= '0;
            divide_start        <= 1'b0;
            multiply_start      <= 1'b0;
            rate                <= NOMINAL_RATE;
            rate_max            <= NOMINAL_RATE;
            scale               <= UNITY_SCALE;
            phase               <= '0;
            span_count          <= '0;
            result_band         <= 4'd8;
            start_code          <= MID_CODE;
            band_step           <= '0;
            codes_per_count     <= NOMINAL_RATE;
            codes_per_count_max <= NOMINAL_RATE;
            gain_scale          <= UNITY_SCALE;
        end else begin
            done         <= 1'b0;
            fail         <= 1'b0;
            load         <= 1'b0;
            divide_start   <= 1'b0;
            multiply_start <= 1'b0;

            if (start) begin
                state     <= SETTLE;
                step      <= '0;
                timer     <= '0;
                result    <= '0;
                band      <= 4'd8;
                load      <= 1'b1;
                load_code <= MID_CODE;
            end else begin
                case (state)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (restart_step) begin
                            timer <= '0;
                            load  <= 1'b1;
                        end else if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer        <= '0;
                            window_start <= now;
                            state        <= WINDOW;
                        end
                    end

                    WINDOW: begin
                        timer <= timer + 1'b1;
                        if (restart_step) begin
                            timer <= '0;
                            load  <= 1'b1;
                            state <= SETTLE;
                        end else if (window_end) begin
                            measured <= now - window_start;
                            state    <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        timer <= '0;
                        state <= SETTLE;
                        load  <= 1'b1;
                        step  <= step + 1'b1;
                        case (step)
                            3'd0, 3'd1, 3'd2: begin
                                if (low)
                                    result <= band;
                                band <= (low ? band : result) | (4'd4 >> step);
                            end
                            3'd3: begin
                                last_band  <= band;
                                last_count <= full_count;
                                last_low   <= low;
                                band       <= !low ? band - 4'd1 : (band == 4'd15) ? 4'd14 : band + 4'd1;
                            end
                            3'd4: begin
                                if (last_distance <= partner_distance) begin
                                    chosen_band  <= last_band;
                                    chosen_count <= last_count;
                                    band         <= last_band;
                                    up           <= {2'b00, target} >= {last_count, 8'd0};
                                    load_code    <= ({2'b00, target} >= {last_count, 8'd0}) ? HIGH_CODE : LOW_CODE;
                                end else begin
                                    chosen_band  <= partner_band;
                                    chosen_count <= full_count;
                                    band         <= partner_band;
                                    up           <= {2'b00, target} >= {full_count, 8'd0};
                                    load_code    <= ({2'b00, target} >= {full_count, 8'd0}) ? HIGH_CODE : LOW_CODE;
                                end
                                step_count <= (last_count >= full_count) ? last_count - full_count : full_count - last_count;
                            end
                            default: begin
                                load      <= 1'b0;
                                load_code <= MID_CODE;
                                if (span < $signed(LEAST_SPAN)) begin
                                    state <= IDLE;
                                    done  <= 1'b1;
                                    fail  <= 1'b1;
                                end else begin
                                    span_count   <= span[10:0];
                                    division     <= '0;
                                    divide_start <= 1'b1;
                                    state        <= DIVIDE;
                                end
                            end
                        endcase
                    end

                    DIVIDE: begin
                        if (divide_done) begin
                            case (division)
                                2'd0:    rate     <= quotient;
                                2'd1:    rate_max <= quotient;
                                default: scale    <= (quotient > 23'd255) ? 8'd255 : quotient[7:0];
                            endcase
                            if (division == 2'd2) begin
                                phase          <= '0;
                                multiply_start <= 1'b1;
                                state          <= PREDICT;
                            end else begin
                                division     <= division + 1'b1;
                                divide_start <= 1'b1;
                            end
                        end
                    end

                    PREDICT: begin
                        if (multiply_done) begin
                            phase          <= phase + 1'b1;
                            multiply_start <= 1'b1;
                            case (phase)
                                2'd0: begin
                                    if (guard_code < $signed({12'd0, GUARD_LOW}) || guard_code > $signed({12'd0, GUARD_HIGH})) begin
                                        multiply_start <= 1'b0;
                                        state          <= IDLE;
                                        done           <= 1'b1;
                                        fail           <= 1'b1;
                                    end
                                end
                                2'd1: start_code <= guard_code[7:0];
                                default: begin
                                    multiply_start      <= 1'b0;
                                    band_step           <= (product >>> 16) > 44'sd131071 ? 17'h1FFFF : 17'(product >>> 16);
                                    result_band         <= chosen_band;
                                    codes_per_count     <= rate;
                                    codes_per_count_max <= rate_max;
                                    gain_scale          <= scale;
                                    state               <= IDLE;
                                    done                <= 1'b1;
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
