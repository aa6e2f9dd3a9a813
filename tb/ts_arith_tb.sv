// Divider and conversion against the reference vectors
`timescale 1ns/1ps
module ts_arith_tb;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               divide_start = 1'b0, convert_start = 1'b0;
    logic [17:0]        count_h, count_g, expected_rho;
    logic signed [15:0] offset, gain;
    logic signed [11:0] expected_temp;
    logic               divide_busy, divide_ready, by_zero;
    logic [17:0]        rho;
    logic               convert_busy, convert_ready;
    logic signed [11:0] temp;

    // {count_h, count_g, offset, gain, rho, temp}, 98 bits in 25 hex digits
    logic [99:0] vectors [0:4095];
    integer      total, failures, index;
    string       path;

    always #5 clk = ~clk;

    ts_divider divider (
        .clk, .rst_n, .start(divide_start), .dividend(count_h), .divisor(count_g),
        .busy(divide_busy), .ready(divide_ready), .by_zero, .quotient(rho)
    );

    ts_convert convert (
        .clk, .rst_n, .start(convert_start), .rho, .offset, .gain,
        .busy(convert_busy), .ready(convert_ready), .temp
    );

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors= file");
        for (index = 0; index < 4096; index++)
            vectors[index] = 'x;
        $readmemh(path, vectors);
        total = 0;
        failures = 0;

        repeat (3) @(posedge clk);
        rst_n = 1'b1;

        for (index = 0; index < 4096 && !$isunknown(vectors[index]); index++) begin
            {count_h, count_g, offset, gain, expected_rho, expected_temp} = vectors[index][97:0];
            @(negedge clk) divide_start = 1'b1;
            @(negedge clk) divide_start = 1'b0;
            wait (divide_ready);
            @(negedge clk) convert_start = 1'b1;
            @(negedge clk) convert_start = 1'b0;
            wait (convert_ready);
            @(negedge clk);
            total++;
            if (rho !== expected_rho || temp !== expected_temp) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch: count_h %0d count_g %0d offset %0d gain %0d rho %0d (%0d) temp %0d (%0d)",
                             count_h, count_g, offset, gain, rho, expected_rho, temp, expected_temp);
            end
        end
        $display("arith_vectors = %0d", total);
        $display("arith_failures = %0d", failures);
        $finish;
    end

endmodule
