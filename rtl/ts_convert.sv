// Temperature code from the period ratio
`timescale 1ns/1ps
// Forms the trimmed linear reading T1 = O + G (rho - 1) and then solves T = T1 + K (T - 27)(T - 125)
// by fixed-point iteration from T1, sixteen steps of two cycles each. Work is in 1/256 C, with T1 held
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

    typedef enum logic [1:0] {IDLE, LINEAR, SQUARE, SCALE} state_t;

    state_t             state;
    logic [3:0]         step;
    logic signed [22:0] t1, t, linear_limited, next_t;
    logic signed [35:0] product;
    logic signed [36:0] weighted;
    logic signed [37:0] linear_sum;
    logic signed [51:0] scaled;
    logic signed [34:0] correction;
    logic signed [35:0] sum;
    logic signed [22:0] rounded;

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

    // T1 in 1/256 C
    assign weighted       = gain * (signed'({1'b0, rho}) - 19'sd65536);
    assign linear_sum     = (38'(offset) <<< 4) + 38'((weighted + 37'sd512) >>> 10);
    assign linear_limited = limit(linear_sum, LIMIT);

    // One step of the iteration
    assign scaled     = K * product;
    assign correction = 35'((scaled + (52'sd1 <<< 27)) >>> 28);
    assign sum        = 36'(t1) + 36'(correction);
    assign next_t     = limit(38'(sum), ITERATE_LIMIT);
    assign rounded    = (next_t + 23'sd8) >>> 4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            step    <= '0;
            t1      <= '0;
            t       <= '0;
            product <= '0;
            ready   <= 1'b0;
            temp    <= '0;
        end else begin
            ready <= 1'b0;
            case (state)
                IDLE:
                    if (start)
                        state <= LINEAR;
                LINEAR: begin
                    t1    <= linear_limited;
                    t     <= limit(38'(linear_limited), ITERATE_LIMIT);
                    step  <= '0;
                    state <= SQUARE;
                end
                SQUARE: begin
                    product <= (t - LOW) * (t - HIGH);
                    state   <= SCALE;
                end
                SCALE: begin
                    t <= next_t;
                    if (step == 4'(ITERATIONS - 1)) begin
                        temp  <= saturate(rounded);
                        ready <= 1'b1;
                        state <= IDLE;
                    end else begin
                        step  <= step + 4'd1;
                        state <= SQUARE;
                    end
                end
                default:
                    state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
