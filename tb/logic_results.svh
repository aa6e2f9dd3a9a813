// Results of a co-simulated conversion, for the benches' post-processing in the run folder
initial results = $fopen("logic_results.txt", "w");

always @(posedge en)
    $fdisplay(results, "enable_time_ns %0.4f", $realtime);

always @(posedge sel)
    $fdisplay(results, "select_time_ns %0.4f", $realtime);

always @(posedge done) begin
    $fdisplay(results, "done_time_ns %0.4f", $realtime);
    $fdisplay(results, "count_h %0d", count_h);
    $fdisplay(results, "count_g %0d", count_g);
    $fdisplay(results, "temp %0d", temp);
    $fdisplay(results, "error %0d", error);
    $fflush(results);
end
