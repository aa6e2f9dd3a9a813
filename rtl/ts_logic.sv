// Thermosensor logic: sequencer, period counter, divider and conversion
`timescale 1ns/1ps
module ts_logic #(
    parameter int WAIT_CYCLES = 4096      // settling time after en, in clock cycles
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [15:0] gain,
    input  logic signed [15:0] offset,
    input  logic               comp,
    output logic               en,
    output logic               sel,
    output logic signed [11:0] temp,
    output logic [17:0]        count_h,
    output logic [17:0]        count_g,
    output logic               done,
    output logic               error
);

    logic        edge_seen, edge_odd;
    logic        window_open, window_complete, window_missing, window_saturated;
    logic [17:0] window_count;
    logic        capture_h, capture_g;
    logic        divide_start, divide_launch, divide_busy, divide_ready, divide_by_zero;
    logic [17:0] rho;
    logic        convert_start, convert_busy, convert_ready;

    ts_edge_sampler sampler (
        .clk, .rst_n, .comp, .edge_seen, .edge_odd
    );

    ts_period period (
        .clk, .rst_n,
        .open      (window_open),
        .edge_seen,
        .edge_odd,
        .complete  (window_complete),
        .count     (window_count),
        .missing   (window_missing),
        .saturated (window_saturated)
    );

    ts_sequencer #(.WAIT_CYCLES(WAIT_CYCLES)) sequencer (
        .clk, .rst_n, .start,
        .window_complete, .window_missing, .window_saturated,
        .divide_ready, .divide_by_zero, .convert_ready,
        .en, .sel, .window_open, .capture_h, .capture_g,
        .divide_start, .convert_start, .done, .error
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_h       <= '0;
            count_g       <= '0;
            divide_launch <= 1'b0;
        end else begin
            divide_launch <= divide_start;
            if (capture_h)
                count_h <= window_count;
            if (capture_g)
                count_g <= window_count;
        end
    end

    // The divider starts a cycle after the G window closes, from the count_g register, so that the
    // window's length and fault logic do not drive the divider's load enables in the same cycle
    ts_divider divider (
        .clk, .rst_n,
        .start    (divide_launch),
        .dividend (count_h),
        .divisor  (count_g),
        .busy     (divide_busy),
        .ready    (divide_ready),
        .by_zero  (divide_by_zero),
        .quotient (rho)
    );

    ts_convert convert (
        .clk, .rst_n,
        .start  (convert_start),
        .rho,
        .offset,
        .gain,
        .busy   (convert_busy),
        .ready  (convert_ready),
        .temp
    );

endmodule
