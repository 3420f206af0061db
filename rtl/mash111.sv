// Third-order MASH 1-1-1 modulator of the 19-bit fractional frequency word.
module mash111 (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic [18:0]       frac,
    output logic signed [3:0] y        // -3..+4, for the next reference edge
);

    logic [18:0] acc1, acc2, acc3;
    logic        carry2_d, carry3_d, carry3_dd;

    logic [19:0] sum1, sum2, sum3;
    logic signed [3:0] y_next;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[18:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[18:0]};

    // ERROR CANCELLATION
    assign y_next = $signed({3'b000, sum1[19]})
                  + $signed({3'b000, sum2[19]}) - $signed({3'b000, carry2_d})
                  + $signed({3'b000, sum3[19]}) - $signed({2'b00, carry3_d, 1'b0})
                  + $signed({3'b000, carry3_dd});

    // Steps on the falling edge, half a period before the ratio register takes y.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            y         <= '0;
        end else begin
            acc1      <= sum1[18:0];
            acc2      <= sum2[18:0];
            acc3      <= sum3[18:0];
            carry2_d  <= sum2[19];
            carry3_d  <= sum3[19];
            carry3_dd <= carry3_d;
            y         <= y_next;
        end
    end

endmodule
