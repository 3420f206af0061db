// Frequency monitor, a Gray count of the prescaled output read over 4096 reference cycles.
module monitor (
    input  logic        mon_clk,
    input  logic        mon_arst_n,      // asynchronous, released here on mon_clk
    input  logic        clk,             // ref_direct
    input  logic        rst_n,
    input  logic        lost_event,      // pulse, the reference has come back
    input  logic        lost,            // flag, synchronised to ref_direct
    input  logic        gate_open,
    output logic [13:0] count,
    output logic        valid
);

    localparam int WIDTH = 14;

    // OUTPUT COUNTER
    logic             mon_rst_n;
    logic [WIDTH-1:0] mon_gray, seen, now;

    reset_sync mon_reset (
        .clk    (mon_clk),
        .arst_n (mon_arst_n),
        .rst_n  (mon_rst_n)
    );

    gray_counter #(.WIDTH(WIDTH)) output_count (
        .clk   (mon_clk),
        .rst_n (mon_rst_n),
        .gray  (mon_gray)
    );

    // SAMPLE SIDE
    synchronizer #(.WIDTH(WIDTH)) count_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (mon_gray),
        .q     (seen)
    );

    gray_to_binary #(.WIDTH(WIDTH)) decode (
        .gray   (seen),
        .binary (now)
    );

    // WINDOW
    // A window in progress when the reference stops is dropped, and a new one starts on
    // its return. A window is valid only with the gate open from end to end.
    logic [11:0]      timer;
    logic [WIDTH-1:0] start;
    logic             clean;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            start <= '0;
            clean <= 1'b0;
            count <= '0;
            valid <= 1'b0;
        end else if (lost_event) begin
            timer <= '0;
            start <= now;
            clean <= gate_open;
            valid <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (timer == '1) begin
                start <= now;
                count <= now - start;
                valid <= clean && gate_open && !lost;
                clean <= gate_open && !lost;
            end else begin
                clean <= clean && gate_open && !lost;
            end
        end
    end

endmodule
