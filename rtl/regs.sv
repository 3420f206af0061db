// APB3 register block, with its handshakes into and out of the reference domain.
module regs (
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

    // enable, a pclk level used without a reference clock
    output logic        enable,

    // settings in the ref_direct domain
    input  logic        ref_direct,
    output logic        preset_mode,
    output logic        hold_setting,
    output logic        fine_setting,
    output logic [3:0]  preset_band,
    output logic [7:0]  preset_code,
    output logic [7:0]  pml_preset,
    output logic [23:0] fcw_request,
    output logic [23:0] dtc_gain,
    output logic [7:0]  kp_mantissa,
    output logic [4:0]  kp_shift,
    output logic [7:0]  ki_mantissa,
    output logic [4:0]  ki_shift,
    output logic [7:0]  kp_track_mantissa,
    output logic [4:0]  kp_track_shift,
    output logic [7:0]  ki_track_mantissa,
    output logic [4:0]  ki_track_shift,
    output logic [1:0]  kp_stage_shift,
    output logic [2:0]  ki_stage_shift,
    output logic [4:0]  lms_shift,
    output logic [4:0]  lms_final_shift,
    output logic [31:0] dither_seed,
    output logic        restart,            // pulse
    input  logic        fetch,              // pulse, send the settings as they are now
    output logic        settings_fresh,     // the word held was sent after the last fetch

    // status in the ref_direct domain
    input  logic [3:0]  state_code,
    input  logic [3:0]  band,
    input  logic [2:0]  gear,
    input  logic [7:0]  code,
    input  logic        fine,
    input  logic [13:0] monitor_count,
    input  logic        monitor_valid,
    input  logic [10:0] span_count,
    input  logic [16:0] band_step,

    // flags from any domain
    input  logic        lock,
    input  logic        ref_lost,
    input  logic        cal_fail
);

    // ADDRESS MAP
    localparam logic [7:0] CTRL        = 8'h00;
    localparam logic [7:0] FCW         = 8'h04;
    localparam logic [7:0] STATUS      = 8'h08;
    localparam logic [7:0] MONITOR     = 8'h0C;
    localparam logic [7:0] CODE        = 8'h10;
    localparam logic [7:0] DTC_GAIN    = 8'h14;
    localparam logic [7:0] GAIN_ACQ    = 8'h18;
    localparam logic [7:0] GAIN_TRACK  = 8'h1C;
    localparam logic [7:0] GAIN_STAGE  = 8'h20;
    localparam logic [7:0] DITHER_SEED = 8'h24;
    localparam logic [7:0] CAL         = 8'h28;

    // Frequency words from 3.6 to 4.8 GHz, 14.4 x 2^19 rounded up to 19.2 x 2^19 rounded down
    localparam logic [31:0] FCW_LOWEST  = 32'd7549748;
    localparam logic [31:0] FCW_HIGHEST = 32'd10066329;

    localparam int SETTINGS_WIDTH = 171;
    localparam int STATUS_WIDTH   = 63;

    // RESET VALUES
    // The DTC gain start is about the DTC's gain at 3.6 GHz at ss. An estimate a third higher
    // than that moves the ratio word before the divider has read it, while one that is low
    // only waits for the LMS, which learns once the loop steps finely.
    localparam logic [3:0]  RESET_BAND   = 4'd8;
    localparam logic [7:0]  RESET_CODE   = 8'd128;
    localparam logic [23:0] RESET_FCW    = 24'd8808038;       // 16.8, 4.2 GHz
    localparam logic [23:0] RESET_DTC    = 24'd1572864;       // 24 codes a cycle
    localparam logic [28:0] RESET_ACQ    = {5'd9, 8'd128, 3'd0, 5'd3, 8'd96};
    localparam logic [28:0] RESET_TRACK  = {5'd25, 8'd128, 3'd0, 5'd11, 8'd96};
    localparam logic [20:0] RESET_STAGE  = {5'd14, 3'd0, 5'd9, 1'b0, 3'd4, 2'd0, 2'd2};
    localparam logic [SETTINGS_WIDTH-1:0] RESET_SETTINGS = {
        1'b0, 1'b0, 1'b0, 1'b1, RESET_BAND, RESET_CODE, 8'd0, RESET_FCW, RESET_DTC,
        RESET_ACQ[7:0], RESET_ACQ[12:8], RESET_ACQ[23:16], RESET_ACQ[28:24],
        RESET_TRACK[7:0], RESET_TRACK[12:8], RESET_TRACK[23:16], RESET_TRACK[28:24],
        RESET_STAGE[1:0], RESET_STAGE[6:4], RESET_STAGE[12:8], RESET_STAGE[20:16], 32'd0};

    // RESETS
    logic bus_rst_n, ref_rst_n;

    reset_sync bus_reset (
        .clk    (pclk),
        .arst_n (presetn),
        .rst_n  (bus_rst_n)
    );

    reset_sync ref_reset (
        .clk    (ref_direct),
        .arst_n (presetn),
        .rst_n  (ref_rst_n)
    );

    // REGISTERS
    logic        mode_bit, hold_bit, fine_bit;
    logic [3:0]  band_field;
    logic [7:0]  code_field;
    logic [7:0]  pml_field;
    logic [23:0] fcw_word;
    logic        fcw_error;
    logic [23:0] dtc_gain_word;
    logic [28:0] acq_word, track_word;
    logic [20:0] stage_word;
    logic [31:0] seed_word;
    logic        restart_pending;

    logic access, write, known, fcw_accepted;
    logic [SETTINGS_WIDTH-1:0] settings, outgoing;
    logic [SETTINGS_WIDTH-2:0] incoming;
    logic dirty, request, acknowledge, acknowledge_seen, request_seen, restart_toggle, sent, restart_seen;

    assign access       = psel && penable;
    assign write        = access && pwrite && known;
    assign fcw_accepted = pwdata >= FCW_LOWEST && pwdata <= FCW_HIGHEST;

    always_comb begin
        case (paddr)
            CTRL, FCW, STATUS, MONITOR, CODE, DTC_GAIN, GAIN_ACQ, GAIN_TRACK, GAIN_STAGE, DITHER_SEED, CAL:
                known = 1'b1;
            default:
                known = 1'b0;
        endcase
    end

    logic config_write;

    assign config_write = write && paddr != STATUS && paddr != MONITOR && paddr != CODE && paddr != CAL
                       && (paddr != FCW || fcw_accepted);

    always_ff @(posedge pclk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            enable          <= 1'b1;
            mode_bit        <= 1'b0;
            hold_bit        <= 1'b0;
            fine_bit        <= 1'b1;
            band_field      <= RESET_BAND;
            code_field      <= RESET_CODE;
            pml_field       <= 8'd0;
            fcw_word        <= RESET_FCW;
            fcw_error       <= 1'b0;
            dtc_gain_word   <= RESET_DTC;
            acq_word        <= RESET_ACQ;
            track_word      <= RESET_TRACK;
            stage_word      <= RESET_STAGE;
            seed_word       <= 32'd0;
        end else if (write) begin
            case (paddr)
                CTRL: begin
                    enable     <= pwdata[0];
                    mode_bit   <= pwdata[1];
                    hold_bit   <= pwdata[2];
                    fine_bit   <= pwdata[3];
                    band_field <= pwdata[11:8];
                    code_field <= pwdata[23:16];
                    pml_field  <= pwdata[31:24];
                end
                FCW: begin
                    if (fcw_accepted)
                        fcw_word <= pwdata[23:0];
                    fcw_error <= !fcw_accepted;
                end
                DTC_GAIN:    dtc_gain_word <= pwdata[23:0];
                GAIN_ACQ:    acq_word      <= {pwdata[28:24], pwdata[23:16], 3'd0, pwdata[12:8], pwdata[7:0]};
                GAIN_TRACK:  track_word    <= {pwdata[28:24], pwdata[23:16], 3'd0, pwdata[12:8], pwdata[7:0]};
                GAIN_STAGE:  stage_word    <= {pwdata[20:16], 3'd0, pwdata[12:8], 1'b0, pwdata[6:4], 2'd0, pwdata[1:0]};
                DITHER_SEED: seed_word     <= pwdata;
                default: ;
            endcase
        end
    end

    always_ff @(posedge pclk or negedge bus_rst_n) begin
        if (!bus_rst_n)
            restart_pending <= 1'b0;
        else if (write && paddr == CTRL && pwdata[4])
            restart_pending <= 1'b1;
        else if (sent)
            restart_pending <= 1'b0;
    end

    // SETTINGS TO THE REFERENCE DOMAIN
    // One word carries every setting. It is copied only while no transfer is in flight, and
    // the reference side takes it on the toggle, so it never sees the word move. Writes made
    // during a transfer go in the next one. The restart bit flips once for every transfer
    // that carries a restart.
    assign settings = {restart_toggle ^ restart_pending, mode_bit, hold_bit, fine_bit, band_field, code_field,
                       pml_field, fcw_word, dtc_gain_word,
                       acq_word[7:0], acq_word[12:8], acq_word[23:16], acq_word[28:24],
                       track_word[7:0], track_word[12:8], track_word[23:16], track_word[28:24],
                       stage_word[1:0], stage_word[6:4], stage_word[12:8], stage_word[20:16], seed_word};

    // A fetch is answered by the next transfer, which the bus side tags with the fetch toggle
    // it has seen. The tag only changes with a transfer, so it is held while in flight.
    logic fetch_toggle, fetch_seen, outgoing_tag;

    synchronizer fetch_sync (
        .clk   (pclk),
        .rst_n (bus_rst_n),
        .d     (fetch_toggle),
        .q     (fetch_seen)
    );

    assign sent = (dirty || fetch_seen != outgoing_tag) && request == acknowledge_seen;

    synchronizer acknowledge_sync (
        .clk   (pclk),
        .rst_n (bus_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    always_ff @(posedge pclk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            outgoing       <= RESET_SETTINGS;
            outgoing_tag   <= 1'b0;
            request        <= 1'b0;
            dirty          <= 1'b0;
            restart_toggle <= 1'b0;
        end else begin
            if (sent) begin
                outgoing       <= settings;
                outgoing_tag   <= fetch_seen;
                request        <= !request;
                restart_toggle <= restart_toggle ^ restart_pending;
            end
            if (config_write)
                dirty <= 1'b1;
            else if (sent)
                dirty <= 1'b0;
        end
    end

    synchronizer request_sync (
        .clk   (ref_direct),
        .rst_n (ref_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    logic incoming_tag;

    always_ff @(posedge ref_direct or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            incoming     <= RESET_SETTINGS[SETTINGS_WIDTH-2:0];
            incoming_tag <= 1'b0;
            acknowledge  <= 1'b0;
            restart_seen <= 1'b0;
            restart      <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (request_seen != acknowledge) begin
                incoming     <= outgoing[SETTINGS_WIDTH-2:0];
                incoming_tag <= outgoing_tag;
                acknowledge  <= request_seen;
                restart      <= outgoing[SETTINGS_WIDTH-1] != restart_seen;
                restart_seen <= outgoing[SETTINGS_WIDTH-1];
            end
        end
    end

    // SETTINGS FETCH
    // The sequencer fetches the settings as it leaves reset and starts on the answer, so a
    // write made with the release of rst_n is taken whatever the rate of pclk. A fetch made
    // while another is unanswered waits for that answer, because a one-bit toggle flipped
    // twice would take a word sent before the second fetch as its answer.
    logic fetch_answered, fetch_waiting;

    assign fetch_answered = incoming_tag == fetch_toggle;
    assign settings_fresh = fetch_answered && !fetch_waiting;

    always_ff @(posedge ref_direct or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            fetch_toggle  <= 1'b0;
            fetch_waiting <= 1'b0;
        end else if ((fetch || fetch_waiting) && fetch_answered) begin
            fetch_toggle  <= !fetch_toggle;
            fetch_waiting <= 1'b0;
        end else if (fetch) begin
            fetch_waiting <= 1'b1;
        end
    end

    assign {preset_mode, hold_setting, fine_setting, preset_band, preset_code, pml_preset, fcw_request, dtc_gain,
            kp_mantissa, kp_shift, ki_mantissa, ki_shift,
            kp_track_mantissa, kp_track_shift, ki_track_mantissa, ki_track_shift,
            kp_stage_shift, ki_stage_shift, lms_shift, lms_final_shift, dither_seed} = incoming;

    // STATUS FROM THE REFERENCE DOMAIN
    // A free-running handshake: the reference side holds a snapshot until the bus side has
    // copied it, so no multi-bit word is read while it moves.
    logic [STATUS_WIDTH-1:0] snapshot, status_word;
    logic snapshot_request, snapshot_request_seen, snapshot_acknowledge, snapshot_acknowledge_seen;

    always_ff @(posedge ref_direct or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snapshot             <= '0;
            snapshot_acknowledge <= 1'b0;
        end else if (snapshot_request_seen != snapshot_acknowledge) begin
            snapshot             <= {state_code, band, gear, code, fine, monitor_count, monitor_valid, span_count, band_step};
            snapshot_acknowledge <= snapshot_request_seen;
        end
    end

    synchronizer snapshot_request_sync (
        .clk   (ref_direct),
        .rst_n (ref_rst_n),
        .d     (snapshot_request),
        .q     (snapshot_request_seen)
    );

    synchronizer snapshot_acknowledge_sync (
        .clk   (pclk),
        .rst_n (bus_rst_n),
        .d     (snapshot_acknowledge),
        .q     (snapshot_acknowledge_seen)
    );

    always_ff @(posedge pclk or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            status_word      <= '0;
            snapshot_request <= 1'b0;
        end else if (snapshot_request == snapshot_acknowledge_seen) begin
            status_word      <= snapshot;
            snapshot_request <= !snapshot_request;
        end
    end

    logic [3:0]  seen_state, seen_band;
    logic [2:0]  seen_gear;
    logic [7:0]  seen_code;
    logic        seen_fine;
    logic [13:0] seen_count;
    logic        seen_valid;
    logic [10:0] seen_span;
    logic [16:0] seen_step;

    assign {seen_state, seen_band, seen_gear, seen_code, seen_fine, seen_count, seen_valid, seen_span, seen_step} = status_word;

    logic [2:0] flags;

    synchronizer #(.WIDTH(3), .RESET(3'b010)) flag_sync (
        .clk   (pclk),
        .rst_n (bus_rst_n),
        .d     ({cal_fail, ref_lost, lock}),
        .q     (flags)
    );

    // READ
    always_comb begin
        case (paddr)
            CTRL:        prdata = {pml_field, code_field, 4'd0, band_field, 4'd0, fine_bit, hold_bit, mode_bit, enable};
            FCW:         prdata = {8'd0, fcw_word};
            STATUS:      prdata = {13'd0, seen_gear, seen_band, seen_state, 2'd0, seen_fine, seen_valid, fcw_error, flags};
            MONITOR:     prdata = {seen_valid, 17'd0, seen_count};
            CODE:        prdata = {20'd0, seen_band, seen_code};
            DTC_GAIN:    prdata = {8'd0, dtc_gain_word};
            GAIN_ACQ:    prdata = {3'd0, acq_word};
            GAIN_TRACK:  prdata = {3'd0, track_word};
            GAIN_STAGE:  prdata = {11'd0, stage_word};
            DITHER_SEED: prdata = seed_word;
            CAL:         prdata = {3'd0, seen_step, 1'b0, seen_span};
            default:     prdata = '0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = access && !known;

endmodule
