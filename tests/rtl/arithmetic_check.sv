// Testbench of the serial divider and multiplier against the simulator's own arithmetic.
`timescale 1ns/1ps
module arithmetic_check;

    logic clk = 1'b0, rst_n = 1'b0;

    always #5 clk = !clk;

    // DIVIDER
    logic        divide_start = 1'b0, divide_done;
    logic [22:0] dividend = '0, quotient;
    logic [10:0] divisor = 11'd1;

    serial_divider #(.DIVIDEND_WIDTH(23), .DIVISOR_WIDTH(11)) divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (dividend),
        .divisor  (divisor),
        .quotient (quotient),
        .done     (divide_done)
    );

    // MULTIPLIER
    logic               multiply_start = 1'b0, multiply_done;
    logic signed [19:0] signed_word = '0;
    logic [22:0]        unsigned_word = '0;
    logic signed [43:0] product;

    serial_multiplier #(.SIGNED_WIDTH(20), .UNSIGNED_WIDTH(23)) multiplier (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (multiply_start),
        .signed_word   (signed_word),
        .unsigned_word (unsigned_word),
        .product       (product),
        .done          (multiply_done)
    );

    int checked = 0, mismatches = 0, seed = 11;

    task automatic divide(input logic [22:0] top, input logic [10:0] bottom);
        @(negedge clk);
        dividend = top; divisor = bottom; divide_start = 1'b1;
        @(negedge clk);
        divide_start = 1'b0;
        @(posedge divide_done);
        #1;
        checked++;
        if (quotient !== top / bottom) begin
            mismatches++;
            $display("divide %0d / %0d gave %0d", top, bottom, quotient);
        end
    endtask

    task automatic multiply(input logic signed [19:0] a, input logic [22:0] b);
        @(negedge clk);
        signed_word = a; unsigned_word = b; multiply_start = 1'b1;
        @(negedge clk);
        multiply_start = 1'b0;
        @(posedge multiply_done);
        #1;
        checked++;
        if (product !== 44'(a) * $signed({21'd0, b})) begin
            mismatches++;
            $display("multiply %0d x %0d gave %0d", a, b, product);
        end
    endtask

    initial begin
        #12 rst_n = 1'b1;

        divide(23'd6291456, 11'd18);
        divide(23'd6291456, 11'd1);
        divide(23'd45298, 11'd2047);
        divide(23'h7FFFFF, 11'h7FF);
        divide(23'd0, 11'd3);
        multiply(-20'sd524288, 23'h7FFFFF);
        multiply(20'sd524287, 23'h7FFFFF);
        multiply(-20'sd1, 23'd1);
        multiply(20'sd0, 23'd568889);
        repeat (200) begin
            divide(23'($urandom(seed)), 11'($urandom(seed) % 2047 + 1));
            multiply(20'($urandom(seed)), 23'($urandom(seed)));
        end
        $display("checked=%0d mismatches=%0d", checked, mismatches);
        $finish;
    end

endmodule
