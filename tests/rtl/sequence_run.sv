// Sequencer wake-up trace

`timescale 1ns / 1ps

module sequence_run;

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic bias_en, cnt_run, buf_en, drv_en, ready;
    realtime release_time;

    sequencer dut (.*);

    // Run seq_clk at 64 MHz
    always #7.8125 clk = ~clk;

    // Print each enable as it changes
    always @(bias_en) $display("%8.2f ns  bias_en = %b", $realtime - release_time, bias_en);
    always @(cnt_run) $display("%8.2f ns  cnt_run = %b", $realtime - release_time, cnt_run);
    always @(buf_en)  $display("%8.2f ns  buf_en  = %b", $realtime - release_time, buf_en);
    always @(drv_en)  $display("%8.2f ns  drv_en  = %b", $realtime - release_time, drv_en);
    always @(ready)   $display("%8.2f ns  ready   = %b", $realtime - release_time, ready);

    initial begin
        $display("sequence_run: pd released at time 0, seq_clk 64 MHz");
        release_time = 100.3;
        #100.3 pd = 1'b0;
        #300   pd = 1'b1;
        #20    $display("sequence_run: pd raised again at 300 ns");
        $finish;
    end

endmodule
