// Sequential signed multiplier, one bit of b a cycle
`timescale 1ns/1ps
// Shift-add over the bits of b from the least significant one, with the sign bit's partial product
// subtracted, so a and b are both two's complement. Both are taken with start. The product is exact
// and stays valid until the next start.
module ts_multiply #(
    parameter int A_BITS = 36,
    parameter int B_BITS = 19
) (
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             start,
    input  logic signed [A_BITS-1:0]         a,
    input  logic signed [B_BITS-1:0]         b,
    output logic                             busy,
    output logic                             ready,      // pulse with a new product
    output logic signed [A_BITS+B_BITS-1:0]  product
);

    logic signed [A_BITS-1:0] held;
    logic signed [A_BITS:0]   high;
    logic        [B_BITS-1:0] low;
    logic signed [A_BITS+1:0] high_wide, held_wide, sum;
    logic [A_BITS+B_BITS:0]   joined;
    logic        [5:0]        step;

    // A subtraction rather than an added negative, to keep one carry chain in the cycle
    assign high_wide = high;
    assign held_wide = held;
    assign sum = !low[0] ? high_wide : step == 6'(B_BITS - 1) ? high_wide - held_wide : high_wide + held_wide;

    assign joined  = {high, low};
    assign product = joined[A_BITS+B_BITS-1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held  <= '0;
            high  <= '0;
            low   <= '0;
            step  <= '0;
            busy  <= 1'b0;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (start && !busy) begin
                held <= a;
                high <= '0;
                low  <= b;
                step <= '0;
                busy <= 1'b1;
            end else if (busy) begin
                high <= sum[A_BITS+1:1];
                low  <= {sum[0], low[B_BITS-1:1]};
                step <= step + 6'd1;
                if (step == 6'(B_BITS - 1)) begin
                    busy  <= 1'b0;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
