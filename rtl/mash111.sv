// Third-order MASH 1-1-1 modulator of the 19-bit fractional frequency word.
module mash111 (
    input  logic               ref_direct,
    input  logic               rst_n,
    input  logic [18:0]        frac,
    output logic signed [3:0]  y,
    output logic signed [3:0]  y_next,  // -3..+4, for the divider cycle after this edge
    output logic signed [20:0] m        // cycles, Q2.19
);

    logic [18:0] acc1, acc2, acc3;
    logic [18:0] acc3_d, acc3_dd;
    logic        carry2_d, carry3_d, carry3_dd;

    logic [19:0] sum1, sum2, sum3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[18:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[18:0]};

    // ERROR CANCELLATION
    assign y_next = $signed({3'b000, sum1[19]})
                  + $signed({3'b000, sum2[19]}) - $signed({3'b000, carry2_d})
                  + $signed({3'b000, sum3[19]}) - $signed({2'b00, carry3_d, 1'b0})
                  + $signed({3'b000, carry3_dd});

    // ACCUMULATED ERROR
    // The sum of y - frac over every output since reset is the second difference of the
    // third accumulator, so M stays within +-2 cycles and is never cleared on its own.
    // Taken from the registers before the edge, it counts y up to the value in the divider now.
    assign m = -($signed({2'b00, acc3}) - $signed({1'b0, acc3_d, 1'b0}) + $signed({2'b00, acc3_dd}));

    always_ff @(posedge ref_direct or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            acc3_d    <= '0;
            acc3_dd   <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            y         <= '0;
        end else begin
            acc1      <= sum1[18:0];
            acc2      <= sum2[18:0];
            acc3      <= sum3[18:0];
            acc3_d    <= acc3;
            acc3_dd   <= acc3_d;
            carry2_d  <= sum2[19];
            carry3_d  <= sum3[19];
            carry3_dd <= carry3_d;
            y         <= y_next;
        end
    end

endmodule
