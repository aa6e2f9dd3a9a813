// Sequential restoring divider: rho = count_h / count_g with 16 fractional bits
`timescale 1ns/1ps
module ts_divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [17:0] dividend,
    input  logic [17:0] divisor,
    output logic        busy,
    output logic        ready,        // pulse with a new quotient
    output logic        by_zero,
    output logic [17:0] quotient      // saturated, valid with ready
);

    localparam int STEPS = 34;

    logic [33:0] numerator;
    logic [33:0] result;
    logic [17:0] remainder;
    logic [17:0] held_divisor;
    logic [19:0] trial;
    logic [5:0]  step;

    assign trial    = {1'b0, remainder, numerator[33]} - {2'b00, held_divisor};
    assign quotient = |result[33:18] ? 18'h3FFFF : result[17:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            numerator <= '0;
            result    <= '0;
            remainder <= '0;
            held_divisor <= '0;
            step      <= '0;
            busy      <= 1'b0;
            ready     <= 1'b0;
            by_zero   <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (start && !busy) begin
                numerator <= {dividend, 16'd0};
                held_divisor <= divisor;
                result    <= '0;
                remainder <= '0;
                step      <= '0;
                busy      <= 1'b1;
                by_zero   <= divisor == '0;
            end else if (busy) begin
                numerator <= numerator << 1;
                if (!trial[19]) begin
                    remainder <= trial[17:0];
                    result    <= {result[32:0], 1'b1};
                end else begin
                    remainder <= {remainder[16:0], numerator[33]};
                    result    <= {result[32:0], 1'b0};
                end
                step <= step + 6'd1;
                if (step == 6'(STEPS - 1)) begin
                    busy  <= 1'b0;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
