// Binary value of a Gray word.
module gray_to_binary #(
    parameter int WIDTH = 10
) (
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] binary
);

    for (genvar i = 0; i < WIDTH; i++) begin : bits
        assign binary[i] = ^gray[WIDTH-1:i];
    end

endmodule
