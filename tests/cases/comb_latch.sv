// A latch written as combinational logic, which the latch check must reject.
module comb_latch (
    input  logic enable,
    input  logic d,
    output logic q
);

    always_comb begin
        if (enable)
            q = d;
    end

endmodule
