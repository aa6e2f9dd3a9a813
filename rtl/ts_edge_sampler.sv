// Comparator sampler on both clock edges
`timescale 1ns/1ps
module ts_edge_sampler (
    input  logic clk,
    input  logic rst_n,
    input  logic comp,
    output logic edge_seen,
    output logic edge_odd
);

    // Two stages on each clock edge, then the falling-edge pair is retimed so that both pairs
    // reach the rising-edge domain with the same latency in half-cycles.
    logic rise_1, rise_2, rise_3;
    logic fall_1, fall_2, fall_3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_1 <= 1'b0;
            rise_2 <= 1'b0;
            rise_3 <= 1'b0;
            fall_3 <= 1'b0;
        end else begin
            rise_1 <= comp;
            rise_2 <= rise_1;
            rise_3 <= rise_2;
            fall_3 <= fall_2;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_1 <= 1'b0;
            fall_2 <= 1'b0;
        end else begin
            fall_1 <= comp;
            fall_2 <= fall_1;
        end
    end

    // Samples in time order: rise_3, fall_3, rise_2
    assign edge_seen = (!rise_3 && fall_3) || (!fall_3 && rise_2);
    assign edge_odd  = !rise_3 && fall_3;

endmodule
