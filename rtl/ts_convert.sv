// Temperature code from the period ratio
`timescale 1ns/1ps
// Forms the trimmed linear reading T1 = O + G (rho - 1) and then solves T = T1 + K (T - 27)(T - 125)
// by fixed-point iteration from T1, sixteen steps. One sequential multiplier forms G (rho - 1) and, in each
// step, (T - 27)(T - 125) and its product with K, 45 cycles a step. Work is in 1/256 C, with T1 held
// within +-4096 C and the iterate within +-256 C, so a garbled ratio saturates instead of wrapping. The result is rounded to 1/16 C and
// saturated to twelve bits. thermosensor/reference.py is the bit-exact model of this module.
`include "ts_curvature.svh"

module ts_convert #(
    // Second-order term in 2^-20 per C, from the typical circuit's period ratio over temperature
    parameter logic signed [15:0] K = `TS_CURVATURE_K
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [17:0]        rho,
    input  logic signed [15:0] offset,    // 1/16 C
    input  logic signed [15:0] gain,      // 1/4 C per unit of rho
    output logic               busy,
    output logic               ready,     // pulse with a new code
    output logic signed [11:0] temp       // 1/16 C
);

    localparam int ITERATIONS = 16;
    localparam logic signed [22:0] LIMIT = 23'sd1048575;
    localparam logic signed [22:0] ITERATE_LIMIT = 23'sd65535;
    localparam logic signed [22:0] LOW   = 23'sd6912;      // 27 C
    localparam logic signed [22:0] HIGH  = 23'sd32000;     // 125 C

    // No multiplier, and at most one wide addition or one limit a cycle, for 100 MHz at the slow corner
    typedef enum logic [3:0] {IDLE, WEIGH, LINEAR, HOLD, CLAMP, DIFFER, SQUARE, SCALE, ADD, STEP, ROUND, OUTPUT} state_t;

    state_t             state;
    logic [3:0]         step;
    logic [17:0]        rho_held;
    logic signed [15:0] offset_held, gain_held;
    logic signed [25:0] weighted;           // G (rho - 1) in 1/256 C, rounded
    logic signed [22:0] t1, t;
    logic signed [17:0] below, above;       // t - 27 C and t - 125 C, exact for |t| within ITERATE_LIMIT
    logic signed [35:0] product;
    logic signed [34:0] correction;
    logic signed [37:0] linear_sum, linear_held;
    logic signed [35:0] sum, sum_held;
    logic signed [22:0] rounded;

    logic               multiply_start, multiply_busy, multiply_ready;
    logic signed [35:0] multiplicand;
    logic signed [18:0] multiplier;
    logic signed [54:0] multiplied;

    function automatic logic signed [22:0] limit(input logic signed [37:0] value,
                                                 input logic signed [22:0] bound);
        if (value > 38'(bound))
            return bound;
        if (value < -38'(bound))
            return -bound;
        return value[22:0];
    endfunction

    function automatic logic signed [11:0] saturate(input logic signed [22:0] value);
        if (value > 23'sd2047)
            return 12'sd2047;
        if (value < -23'sd2048)
            return -12'sd2048;
        return value[11:0];
    endfunction

    // Operands of each product
    always_comb begin
        case (state)
            WEIGH: begin
                multiplicand = 36'(gain_held);
                multiplier   = signed'({1'b0, rho_held}) - 19'sd65536;
            end
            SQUARE: begin
                multiplicand = 36'(below);
                multiplier   = 19'(above);
            end
            default: begin
                multiplicand = product;
                multiplier   = 19'(K);
            end
        endcase
    end

    ts_multiply #(.A_BITS(36), .B_BITS(19)) multiply (
        .clk, .rst_n,
        .start   (multiply_start),
        .a       (multiplicand),
        .b       (multiplier),
        .busy    (multiply_busy),
        .ready   (multiply_ready),
        .product (multiplied)
    );

    assign linear_sum = (38'(offset_held) <<< 4) + 38'(weighted);
    assign sum        = 36'(t1) + 36'(correction);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            step           <= '0;
            rho_held       <= '0;
            offset_held    <= '0;
            gain_held      <= '0;
            weighted       <= '0;
            t1             <= '0;
            t              <= '0;
            below          <= '0;
            above          <= '0;
            product        <= '0;
            correction     <= '0;
            linear_held    <= '0;
            sum_held       <= '0;
            rounded        <= '0;
            multiply_start <= 1'b0;
            ready          <= 1'b0;
            temp           <= '0;
        end else begin
            ready          <= 1'b0;
            multiply_start <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        rho_held       <= rho;
                        offset_held    <= offset;
                        gain_held      <= gain;
                        multiply_start <= 1'b1;
                        state          <= WEIGH;
                    end
                WEIGH:
                    if (multiply_ready) begin
                        weighted <= 26'((37'(multiplied) + 37'sd512) >>> 10);
                        state    <= LINEAR;
                    end
                LINEAR: begin
                    linear_held <= linear_sum;
                    state       <= HOLD;
                end
                HOLD: begin
                    t1    <= limit(linear_held, LIMIT);
                    state <= CLAMP;
                end
                CLAMP: begin
                    t     <= limit(38'(t1), ITERATE_LIMIT);
                    step  <= '0;
                    state <= DIFFER;
                end
                DIFFER: begin
                    below          <= 18'(t - LOW);
                    above          <= 18'(t - HIGH);
                    multiply_start <= 1'b1;
                    state          <= SQUARE;
                end
                SQUARE:
                    if (multiply_ready) begin
                        product        <= 36'(multiplied);
                        multiply_start <= 1'b1;
                        state          <= SCALE;
                    end
                SCALE:
                    if (multiply_ready) begin
                        correction <= 35'((52'(multiplied) + (52'sd1 <<< 27)) >>> 28);
                        state      <= ADD;
                    end
                ADD: begin
                    sum_held <= sum;
                    state    <= STEP;
                end
                STEP: begin
                    t <= limit(38'(sum_held), ITERATE_LIMIT);
                    if (step == 4'(ITERATIONS - 1)) begin
                        state <= ROUND;
                    end else begin
                        step  <= step + 4'd1;
                        state <= DIFFER;
                    end
                end
                ROUND: begin
                    rounded <= (t + 23'sd8) >>> 4;
                    state   <= OUTPUT;
                end
                OUTPUT: begin
                    temp  <= saturate(rounded);
                    ready <= 1'b1;
                    state <= IDLE;
                end
                default:
                    state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
