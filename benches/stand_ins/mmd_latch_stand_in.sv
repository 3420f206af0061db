// Bench stand-in of the multi-modulus divider and the phase-detector latch.
module mmd_latch_stand_in (
    input  logic [7:0] port_in,     // rst_n osc ref_clk ratio[4:0]
    output logic [1:0] port_out     // div pd_q
);

    logic       rst_n, osc, ref_clk;
    logic [4:0] ratio;

    assign {rst_n, osc, ref_clk, ratio} = port_in;

    // TIMING
    // Counted in oscillator cycles from the divider's own edge, as the divider bench measures
    // them on transistors. The word is taken on the falling edge of osc after read_count, and
    // the ring stand-in places that edge at the fraction of the read instant.
    int high_cycles = 5;
    int read_count  = 5;

    initial begin
        void'($value$plusargs("high_cycles=%d", high_cycles));
        void'($value$plusargs("read_count=%d", read_count));
    end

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
    logic       counting, div;
    logic [4:0] count, count_next, length;

    assign count_next = (count == length - 5'd1) ? 5'd0 : count + 5'd1;

    always_ff @(posedge osc or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            count    <= '0;
            div      <= 1'b0;
        end else if (!counting) begin
            if (armed) begin
                counting <= 1'b1;
                count    <= '0;
                div      <= 1'b1;
            end
        end else begin
            count <= count_next;
            div   <= int'(count_next) < high_cycles;
        end
    end

    // The longest word stands until the first read, so the first cycle cannot end early.
    always_ff @(negedge osc or negedge rst_n) begin
        if (!rst_n)
            length <= 5'd31;
        else if (counting && int'(count) == read_count)
            length <= ratio;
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
