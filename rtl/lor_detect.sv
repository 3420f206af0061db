// Loss-of-reference flag, a Gray count of reference edges watched from the divided clock.
module lor_detect (
    input  logic ref_direct,
    input  logic ref_rst_n,
    input  logic div,
    input  logic div_rst_n,
    output logic ref_lost,       // div domain, set from reset
    output logic loss_toggle     // div domain, flips each time the flag rises
);

    localparam int QUIET_LIMIT = 3;      // div cycles without a new count
    localparam int FRESH_LIMIT = 4;      // counted edges that clear the flag

    // REFERENCE EDGE COUNT
    logic [2:0] edge_gray, seen, previous;

    gray_counter #(.WIDTH(3)) edges (
        .clk   (ref_direct),
        .rst_n (ref_rst_n),
        .gray  (edge_gray)
    );

    synchronizer #(.WIDTH(3)) edge_sync (
        .clk   (div),
        .rst_n (div_rst_n),
        .d     (edge_gray),
        .q     (seen)
    );

    // FLAG
    logic [1:0] quiet;
    logic [1:0] fresh;
    logic       changed;

    assign changed = seen != previous;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            previous    <= '0;
            quiet       <= 2'(QUIET_LIMIT - 1);
            fresh       <= '0;
            ref_lost    <= 1'b1;
            loss_toggle <= 1'b0;
        end else begin
            previous <= seen;

            if (changed)
                quiet <= '0;
            else if (quiet != 2'(QUIET_LIMIT - 1))
                quiet <= quiet + 1'b1;

            if (ref_lost) begin
                if (changed) begin
                    fresh <= fresh + 1'b1;
                    if (fresh == 2'(FRESH_LIMIT - 1))
                        ref_lost <= 1'b0;
                end
            end else if (!changed && quiet == 2'(QUIET_LIMIT - 1)) begin
                ref_lost    <= 1'b1;
                loss_toggle <= ~loss_toggle;
                fresh       <= '0;
            end
        end
    end

endmodule
