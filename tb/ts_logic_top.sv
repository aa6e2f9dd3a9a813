// ts_logic inside d_cosim for the whole-circuit bench, with the typical die's trim codes
`timescale 1ns/1ps
module ts_logic_top #(
    parameter real CLOCK_PHASE_NS = 2.5
) (
    input  logic [2:0]  pins_in,      // {rst_n, start, comp}
    output logic [3:0]  pins_out      // {en, sel, done, error}
);

    `include "trim_codes.svh"

    logic               en, sel, done, error;
    logic signed [11:0] temp;
    logic [17:0]        count_h, count_g;
    integer             results;
    logic               clock_seen = 1'b0;
    logic               clk = 1'b0;

    // The 100 MHz clock runs here. As a source in the netlist with 100 ps edges it made four
    // breakpoints a cycle and five times the time points of this run.
    initial begin
        #(CLOCK_PHASE_NS);
        forever #5 clk = ~clk;
    end

    ts_logic logic_core (
        .clk,
        .rst_n  (pins_in[2]),
        .start  (pins_in[1]),
        .comp   (pins_in[0]),
        .gain   (TRIM_GAIN),
        .offset (TRIM_OFFSET),
        .en, .sel, .temp, .count_h, .count_g, .done, .error
    );

    assign pins_out = {en, sel, done, error};

    // First rising clock edge after reset, as the count model's time origin
    always @(posedge clk)
        if (pins_in[2] && !clock_seen) begin
            clock_seen = 1'b1;
            $fdisplay(results, "clock_start_ns %0.4f", $realtime);
        end

    // Start of the conversion, for its length in the datasheet
    always @(posedge pins_in[1])
        $fdisplay(results, "start_time_ns %0.4f", $realtime);

    // Progress lines for make run, flushed at once because ngspice's output is a file
    always @(posedge en) begin
        $display("conversion: %0.1f us  en raised, settling, then the H window", $realtime / 1000.0);
        $fflush();
    end

    always @(posedge sel) begin
        $display("conversion: %0.1f us  H window measured, G selected", $realtime / 1000.0);
        $fflush();
    end

    always @(posedge done) begin
        $display("conversion: %0.1f us  done, count_h %0d, count_g %0d, temp %0d (%0.2f C)%s",
                 $realtime / 1000.0, count_h, count_g, temp, temp / 16.0, error ? ", error" : "");
        $fflush();
    end

    initial forever begin
        #20000;
        $display("conversion: %0.1f us", $realtime / 1000.0);
        $fflush();
    end

    `include "logic_results.svh"

endmodule
