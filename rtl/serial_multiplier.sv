// Shift-and-add multiplier of a signed and an unsigned word, one bit of the unsigned word a clock.
module serial_multiplier #(
    parameter int SIGNED_WIDTH   = 20,
    parameter int UNSIGNED_WIDTH = 23
) (
    input  logic                                           clk,
    input  logic                                           rst_n,
    input  logic                                           start,
    input  logic signed [SIGNED_WIDTH-1:0]                 signed_word,
    input  logic [UNSIGNED_WIDTH-1:0]                      unsigned_word,
    output logic signed [SIGNED_WIDTH+UNSIGNED_WIDTH:0]    product,
    output logic                                           done
);

    localparam int PRODUCT_WIDTH = SIGNED_WIDTH + UNSIGNED_WIDTH + 1;
    localparam int COUNT_WIDTH   = $clog2(UNSIGNED_WIDTH + 1);

    logic signed [PRODUCT_WIDTH-1:0] addend, sum;
    logic [UNSIGNED_WIDTH-1:0]       bits;
    logic [COUNT_WIDTH-1:0]          remaining;

    assign sum = bits[0] ? product + addend : product;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addend    <= '0;
            bits      <= '0;
            remaining <= '0;
            product   <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                addend    <= PRODUCT_WIDTH'(signed_word);
                bits      <= unsigned_word;
                remaining <= COUNT_WIDTH'(UNSIGNED_WIDTH);
                product   <= '0;
            end else if (remaining != '0) begin
                product   <= sum;
                addend    <= addend <<< 1;
                bits      <= bits >> 1;
                remaining <= remaining - 1'b1;
                done      <= remaining == COUNT_WIDTH'(1);
            end
        end
    end

endmodule
