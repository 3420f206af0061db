// Lock detector on the phase error averaged over blocks of 32 reference edges.
module lock_detect (
    input  logic               clk,            // ref_direct
    input  logic               rst_n,
    input  logic               running,
    input  logic               restart,        // pulse, drops the block and the lock
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic signed [35:0] phi,            // cycles, Q16.19, read to 1/16 cycle
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic               ref_lost,       // div domain, gates the output without a clock
    output logic               locked,         // registered, ref_direct domain
    output logic               lock
);

    localparam int BLOCK_BITS   = 5;              // 32 edges a block
    localparam int GOOD_BLOCKS  = 5;              // blocks inside the entry window for lock
    localparam int ENTER_WINDOW = 24 << BLOCK_BITS;  // 1.5 cycles, Q.4, summed over a block
    localparam int HOLD_WINDOW  = 48 << BLOCK_BITS;  // 3 cycles, held while locked

    // PHASE ERROR
    // The error is taken in sixteenths of a cycle and limited to +-127 cycles, which keeps
    // the block sum to 17 bits.
    logic signed [11:0] phi_q4;
    logic signed [20:0] phi_top;

    assign phi_top = phi[35:15];
    assign phi_q4  = (phi_top > 21'sd2047) ? 12'sd2047
                   : (phi_top < -21'sd2047) ? -12'sd2047
                   : phi_top[11:0];

    // BLOCK SUM
    logic signed [16:0] sum, sum_next;
    logic [BLOCK_BITS-1:0] edge_count;
    logic [3:0]  good;
    logic [16:0] magnitude;
    logic        inside_enter, inside_hold, block_end;

    assign sum_next     = sum + 17'(phi_q4);
    assign magnitude    = sum_next[16] ? 17'(-sum_next) : 17'(sum_next);
    assign inside_enter = magnitude <= 17'(ENTER_WINDOW);
    assign inside_hold  = magnitude <= 17'(HOLD_WINDOW);
    assign block_end    = edge_count == '1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum        <= '0;
            edge_count <= '0;
            good       <= '0;
            locked     <= 1'b0;
        end else if (restart || !running) begin
            sum        <= '0;
            edge_count <= '0;
            good       <= '0;
            locked     <= 1'b0;
        end else begin
            edge_count <= edge_count + 1'b1;
            sum        <= block_end ? '0 : sum_next;
            if (block_end) begin
                if (locked) begin
                    locked <= inside_hold;
                    good   <= '0;
                end else if (!inside_enter) begin
                    good <= '0;
                end else if (good == 4'(GOOD_BLOCKS - 1)) begin
                    locked <= 1'b1;
                    good   <= '0;
                end else begin
                    good <= good + 1'b1;
                end
            end
        end
    end

    // OUTPUT
    // The flag from the divided clock clears the output at once, because a stopped
    // reference also stops every register here.
    assign lock = locked && !ref_lost;

endmodule
