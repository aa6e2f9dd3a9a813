// Conversion sequencer
`timescale 1ns/1ps
// A start request powers the oscillator on the H network, waits WAIT_CYCLES for it to settle and lets
// the period counter measure one window, then switches to the G network at the edge that closes the H
// window and measures again. The two counts are divided and converted. A missing period or a saturated
// window aborts the conversion with error set.
module ts_sequencer #(
    parameter int WAIT_CYCLES = 4096
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        window_complete,
    input  logic        window_missing,
    input  logic        window_saturated,
    input  logic        divide_ready,
    input  logic        divide_by_zero,
    input  logic        convert_ready,
    output logic        en,
    output logic        sel,
    output logic        window_open,
    output logic        capture_h,
    output logic        capture_g,
    output logic        divide_start,
    output logic        convert_start,
    output logic        done,
    output logic        error
);

    typedef enum logic [2:0] {IDLE, SETTLE, RUN_H, RUN_G, DIVIDE, CONVERT} state_t;

    state_t      state;
    logic [11:0] wait_count;
    logic        start_meta, start_sync, start_last;
    logic        fault;

    assign window_open   = state == RUN_H || state == RUN_G;
    assign capture_h     = state == RUN_H && window_complete;
    assign capture_g     = state == RUN_G && window_complete;
    assign fault         = window_open && (window_missing || window_saturated);
    assign divide_start  = capture_g && !fault;
    assign convert_start = state == DIVIDE && divide_ready && !divide_by_zero;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            en         <= 1'b0;
            sel        <= 1'b0;
            done       <= 1'b0;
            error      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_sync && !start_last) begin
                        state      <= SETTLE;
                        wait_count <= '0;
                        en         <= 1'b1;
                        sel        <= 1'b0;
                        done       <= 1'b0;
                        error      <= 1'b0;
                    end
                SETTLE:
                    if (wait_count == 12'(WAIT_CYCLES - 1))
                        state <= RUN_H;
                    else
                        wait_count <= wait_count + 12'd1;
                RUN_H:
                    if (window_complete) begin
                        state <= RUN_G;
                        sel   <= 1'b1;
                    end
                RUN_G:
                    if (window_complete) begin
                        state <= DIVIDE;
                        en    <= 1'b0;
                        sel   <= 1'b0;
                    end
                DIVIDE:
                    if (divide_ready) begin
                        if (divide_by_zero) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            error <= 1'b1;
                        end else begin
                            state <= CONVERT;
                        end
                    end
                CONVERT:
                    if (convert_ready) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                default:
                    state <= IDLE;
            endcase

            if (fault) begin
                state <= IDLE;
                en    <= 1'b0;
                sel   <= 1'b0;
                done  <= 1'b1;
                error <= 1'b1;
            end
        end
    end

endmodule
