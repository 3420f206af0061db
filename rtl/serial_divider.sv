// Restoring divider, one quotient bit a clock.
module serial_divider #(
    parameter int DIVIDEND_WIDTH = 23,
    parameter int DIVISOR_WIDTH  = 11
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [DIVIDEND_WIDTH-1:0] dividend,
    input  logic [DIVISOR_WIDTH-1:0]  divisor,
    output logic [DIVIDEND_WIDTH-1:0] quotient,
    output logic                      done
);

    localparam int COUNT_WIDTH = $clog2(DIVIDEND_WIDTH + 1);

    logic [DIVISOR_WIDTH-1:0] remainder;
    logic [DIVISOR_WIDTH:0]   shifted, trial;
    logic [DIVIDEND_WIDTH-1:0] shifter;
    logic [DIVISOR_WIDTH-1:0] held_divisor;
    logic [COUNT_WIDTH-1:0]   remaining;

    assign shifted = {remainder, shifter[DIVIDEND_WIDTH-1]};
    assign trial   = shifted - {1'b0, held_divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            shifter      <= '0;
            held_divisor <= '0;
            remaining    <= '0;
            quotient     <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder    <= '0;
                shifter      <= dividend;
                held_divisor <= divisor;
                remaining    <= COUNT_WIDTH'(DIVIDEND_WIDTH);
            end else if (remaining != '0) begin
                remainder <= trial[DIVISOR_WIDTH] ? shifted[DIVISOR_WIDTH-1:0] : trial[DIVISOR_WIDTH-1:0];
                shifter   <= {shifter[DIVIDEND_WIDTH-2:0], ~trial[DIVISOR_WIDTH]};
                remaining <= remaining - 1'b1;
                if (remaining == COUNT_WIDTH'(1)) begin
                    quotient <= {shifter[DIVIDEND_WIDTH-2:0], ~trial[DIVISOR_WIDTH]};
                    done     <= 1'b1;
                end
            end
        end
    end

endmodule
