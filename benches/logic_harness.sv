// Bench wrapper that gathers the logic's clocks and outputs into one vector each.
module logic_harness (
    input  logic [5:0]  drive,          // mon_clk, div, pd_q, ref_clk, ref_direct, rst_n
    output logic [30:0] sense,
    output logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic [7:0] dtc, code;
    logic [4:0] ratio;
    logic [3:0] band;
    logic       bias_en, bias_fast, gate_en, lock, ref_lost, cal_fail;

    // APB CLOCK
    // 50 MHz, free-running from time zero, so that a disable acts without a reference.
    initial pclk = 1'b0;
    always #10ns pclk = ~pclk;

    rhifrac_logic dut (
        .rst_n      (drive[0]),
        .ref_direct (drive[1]),
        .ref_clk    (drive[2]),
        .pd_q       (drive[3]),
        .div        (drive[4]),
        .mon_clk    (drive[5]),
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .dtc, .ratio, .band, .code, .bias_en, .bias_fast, .gate_en, .lock, .ref_lost, .cal_fail
    );

    assign sense = {cal_fail, ref_lost, lock, gate_en, bias_fast, bias_en, code, band, ratio, dtc};

endmodule
