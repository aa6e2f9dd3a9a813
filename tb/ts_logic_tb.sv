// Whole logic around a comparator whose period follows sel
`timescale 1ns/1ps
module ts_logic_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               start = 1'b0;
    logic               comp = 1'b0;
    logic signed [15:0] gain, offset;
    logic               en, sel, done, error;
    logic signed [11:0] temp;
    logic [17:0]        count_h, count_g;

    real    period_h, period_g, phase, stop_after;
    integer edges_file, unknown, edges_made;
    string  path;

    always #5 clk = ~clk;

    ts_logic dut (
        .clk, .rst_n, .start, .gain, .offset, .comp,
        .en, .sel, .temp, .count_h, .count_g, .done, .error
    );

    // Reset test: every output must be known once reset is asserted, before any clock edge
    initial begin
        unknown = 0;
        #2 rst_n = 1'b0;
        #1;
        forever begin
            // Reduction XOR: $isunknown on this concatenation flagged known values in Icarus 13 here
            if ((^{en, sel, temp, count_h, count_g, done, error}) === 1'bx) begin
                if (unknown < 3)
                    $display("unknown output at %0t: %b %b %h %h %h %b %b",
                             $time, en, sel, temp, count_h, count_g, done, error);
                unknown++;
            end
            @(negedge clk);
        end
    end

    // Comparator model: starts 7.3 us after en, period from sel at each rising edge
    initial begin
        edges_made = 0;
        wait (en);
        #(7300.0 + phase);
        while (en && (stop_after <= 0 || edges_made < stop_after)) begin
            comp = 1'b1;
            $fwrite(edges_file, "%0.4f\n", $realtime);
            edges_made++;
            #((sel ? period_g : period_h) / 2.0);
            comp = 1'b0;
            #((sel ? period_g : period_h) / 2.0);
        end
    end

    initial begin
        if (!$value$plusargs("period_h=%f", period_h)) $fatal(1, "no +period_h=");
        if (!$value$plusargs("period_g=%f", period_g)) $fatal(1, "no +period_g=");
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("stop_after=%f", stop_after)) stop_after = 0;
        if (!$value$plusargs("gain=%d", gain)) gain = -16'sd25200;
        if (!$value$plusargs("offset=%d", offset)) offset = 16'sd432;
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "no +edges= file");
        edges_file = $fopen(path, "w");

        repeat (4) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 start = 1'b1;
        @(posedge en);
        $display("enable_time_ns = %0.4f", $realtime);
        #100 start = 1'b0;

        fork
            wait (done);
            #2_000_000 $display("timeout");
        join_any
        repeat (2) @(posedge clk);
        $fclose(edges_file);
        $display("count_h = %0d", count_h);
        $display("count_g = %0d", count_g);
        $display("temp = %0d", temp);
        $display("error = %0d", error);
        $display("done = %0d", done);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
