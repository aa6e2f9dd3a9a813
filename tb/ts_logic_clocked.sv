// ts_logic inside d_cosim with its own 100 MHz clock and start pulse, for the conversion benches
`timescale 1ns/1ps
module ts_logic_clocked #(
    parameter real CLOCK_PHASE_NS = 2.5,
    parameter real START_NS = 40.0,
    // The product's wait, because the zn servo's integrator settles within it and not within 1,024
    parameter int  WAIT_CYCLES = 4096
) (
    input  logic [0:0] pins_in,       // comp
    output logic [2:0] pins_out       // {en, sel, done}
);

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic               en, sel, done, error;
    logic signed [11:0] temp;
    logic [17:0]        count_h, count_g;
    integer             results;

    initial begin
        #(CLOCK_PHASE_NS);
        forever #5 clk = ~clk;
    end

    initial begin
        #(START_NS / 2) rst_n = 1'b1;
        #(START_NS / 2) start = 1'b1;
        #100 start = 1'b0;
    end

    // Codes are not applied here: the benches trim from the counts
    ts_logic #(.WAIT_CYCLES(WAIT_CYCLES)) logic_core (
        .clk, .rst_n, .start,
        .comp   (pins_in[0]),
        .gain   (16'sd0),
        .offset (16'sd0),
        .en, .sel, .temp, .count_h, .count_g, .done, .error
    );

    assign pins_out = {en, sel, done};

    `include "logic_results.svh"

endmodule
