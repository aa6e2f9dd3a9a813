// Period window counter with watchdog
`timescale 1ns/1ps
module ts_period #(
    parameter int DISCARD = 16,
    parameter int MEASURE = 64,
    parameter int MISSING_CYCLES = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        open,         // window counts edges seen in this cycle
    input  logic        edge_seen,
    input  logic        edge_odd,
    output logic        complete,     // edge DISCARD + MEASURE is seen in this cycle
    output logic [17:0] count,        // quarter half-cycles, valid with complete
    output logic        missing,      // no edge for MISSING_CYCLES cycles
    output logic        saturated     // the window outgrew the count
);

    localparam int LAST = DISCARD + MEASURE;

    logic [15:0] now, now_less_1, now_less_2;
    logic [16:0] stamp, first_stamp, length;
    logic [6:0]  edges;
    logic [10:0] quiet;
    logic [15:0] elapsed;
    logic        measuring;

    // Half-cycle stamps wrap at 2^17, so a window over 2^16 half-cycles is flagged by its own timer.
    // The stamp is {now, 0} less 2 or 3 half-cycles, taken from delayed copies of now so that no
    // subtraction sits ahead of the window length at the slow corner
    assign stamp    = edge_odd ? {now_less_2, 1'b1} : {now_less_1, 1'b0};
    assign length   = stamp - first_stamp;
    assign complete = open && edge_seen && edges == LAST[6:0];
    assign count    = {length[15:0], 2'b00};
    assign missing  = open && !edge_seen && quiet == 11'(MISSING_CYCLES - 1);
    assign saturated = open && ((measuring && &elapsed) || (complete && length[16]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            now         <= '0;
            now_less_1  <= 16'hFFFF;
            now_less_2  <= 16'hFFFE;
            first_stamp <= '0;
            edges       <= '0;
            quiet       <= '0;
            elapsed     <= '0;
            measuring   <= 1'b0;
        end else begin
            now        <= now + 16'd1;
            now_less_1 <= now;
            now_less_2 <= now_less_1;

            if (!open) begin
                edges     <= '0;
                quiet     <= '0;
                elapsed   <= '0;
                measuring <= 1'b0;
            end else begin
                quiet <= edge_seen ? 11'd0 : quiet + 11'd1;
                if (measuring)
                    elapsed <= elapsed + 16'd1;

                if (edge_seen) begin
                    edges <= complete ? 7'd0 : edges + 7'd1;
                    if (edges == DISCARD[6:0]) begin
                        first_stamp <= stamp;
                        measuring   <= 1'b1;
                        elapsed     <= '0;
                    end
                    if (complete)
                        measuring <= 1'b0;
                end
            end
        end
    end

endmodule
