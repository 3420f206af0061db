// Bench stand-in of the multi-modulus divider and the phase-detector latch.
module mmd_latch_stand_in (
    input  logic [7:0] port_in,     // rst_n osc ref_clk ratio[4:0]
    output logic [1:0] port_out     // div pd_q
);

    localparam int RATIO_LOAD = 6;  // oscillator cycles after the divider's own edge

    logic       rst_n, osc, ref_clk;
    logic [4:0] ratio;

    assign {rst_n, osc, ref_clk, ratio} = port_in;

    // ALIGNMENT
    // The first reference edge after reset arms the divider, whose first edge then falls
    // on the next oscillator edge, so the latch starts inside its read window.
    logic armed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else
            armed <= 1'b1;
    end

    // DIVIDER
    // The ratio is taken for the cycle in progress. The output stays high for half the
    // ratio, and never less than the load count, so it has no glitch when the ratio changes.
    logic       counting, div;
    logic [4:0] count, count_next, length;

    assign count_next = (count == length - 5'd1) ? 5'd0 : count + 5'd1;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            count    <= '0;
            length   <= 5'd16;
            div      <= 1'b0;
        end else if (!counting) begin
            if (armed) begin
                counting <= 1'b1;
                count    <= '0;
                div      <= 1'b1;
            end
        end else begin
            count <= count_next;
            if (count_next == 5'(RATIO_LOAD)) begin
                length <= ratio;
                div    <= 5'(RATIO_LOAD) < (ratio >> 1);
            end else begin
                div <= count_next < 5'(RATIO_LOAD) || count_next < (length >> 1);
            end
        end
    end

    // LATCH
    logic pd_q;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            pd_q <= 1'b0;
        else
            pd_q <= div;
    end

    assign port_out = {div, pd_q};

endmodule
