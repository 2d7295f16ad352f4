// Sequencer reset test

`timescale 1ns / 100fs

// Every output is counted when it is X or Z at a sample taken after pd has been high
// once. A flop that pd fails to reset stays X from power-up, which shows while
// seq_clk is stopped and through a wake-up that starts with seq_clk stopped, before
// any edge can flush it. An undriven output reads Z. Outputs from power-up with pd
// low are not counted, because pd is the only reset and must be high at power-up.
// The edges they take to flush are printed instead.
//
// pd rises a picosecond after time zero, as it does with the supply ramp, because an
// edge-triggered reset in RTL sees no edge in a level that starts at 1.

module sequencer_reset;

    localparam realtime Period = 15.625;
    localparam realtime Settle = 0.0001;
    localparam int      Outputs = 5;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic pd_high;
    logic pd_low  = 1'b0;
    logic pd_free = 1'b0;
    logic [Outputs-1:0] high_out, low_out, free_out;

    int checks, unknowns, free_unknown_edges;

    sequencer high_start (
        .clk, .pd(pd_high),
        .bias_en(high_out[4]), .cnt_run(high_out[3]), .buf_en(high_out[2]),
        .drv_en(high_out[1]), .ready(high_out[0])
    );

    sequencer low_start (
        .clk, .pd(pd_low),
        .bias_en(low_out[4]), .cnt_run(low_out[3]), .buf_en(low_out[2]),
        .drv_en(low_out[1]), .ready(low_out[0])
    );

    sequencer free_start (
        .clk, .pd(pd_free),
        .bias_en(free_out[4]), .cnt_run(free_out[3]), .buf_en(free_out[2]),
        .drv_en(free_out[1]), .ready(free_out[0])
    );

    initial forever begin
        #(Period / 2);
        if (clock_on) clk = ~clk;
    end

    // Count the unknown outputs of one copy
    task automatic count(input string where, input logic [Outputs-1:0] outputs);
        string names [Outputs] = '{"ready", "drv_en", "buf_en", "cnt_run", "bias_en"};
        checks++;
        for (int i = 0; i < Outputs; i++) begin
            if ($isunknown(outputs[i])) begin
                unknowns++;
                $display("sequencer_reset: %s is %b at %0.4f ns, %s", names[i], outputs[i], $realtime, where);
            end
        end
    endtask

    task automatic count_edges(input int edges, input string where, input bit both);
        repeat (edges) begin
            @(posedge clk);
            #(Settle);
            count({where, ", copy powered up with pd high"}, high_out);
            if (both) count({where, ", copy powered up with pd low"}, low_out);
        end
    endtask

    // Time the flush of the copy that pd never resets
    always @(posedge clk) begin
        #(Settle);
        if ($isunknown(free_out)) free_unknown_edges++;
    end

    initial begin
        $display("sequencer_reset: seq_clk %0.3f ns", Period);

        // Power up with pd high and seq_clk stopped
        #0.001;
        pd_high = 1'b1;
        #(Settle);
        count("just after power-up with pd high", high_out);
        #(10 * Period);
        count("10 cycles after power-up with pd high, seq_clk stopped", high_out);

        // Release pd before seq_clk starts, as from a stopped clock in power-down
        #3.1;
        pd_high = 1'b0;
        #(Settle);
        count("just after pd fell, seq_clk stopped", high_out);
        #(2 * Period);
        count("pd low, seq_clk not started", high_out);
        clock_on = 1'b1;
        count_edges(3, "first edges of the wake-up", 1'b0);

        // Assert pd on the copy powered up with pd low
        #4.4;
        pd_low = 1'b1;
        #(Settle);
        count("just after pd rose on the copy powered up with pd low", low_out);
        count_edges(13, "during the wake-up", 1'b1);
        $display("sequencer_reset: power-up and first wake-up done, %0d checks, %0d unknowns", checks, unknowns);

        // Release the second copy and assert pd on the first while running
        #2.5;
        pd_low = 1'b0;
        #5.3;
        pd_high = 1'b1;
        #(Settle);
        count("just after pd rose while running", high_out);
        count_edges(3, "pd high after running", 1'b1);

        // Stop seq_clk for a while
        #1.0;
        clock_on = 1'b0;
        #(5 * Period);
        count("pd high, seq_clk stopped", high_out);
        count("pd low, seq_clk stopped", low_out);
        #1.0;
        clock_on = 1'b1;

        // Assert pd in the middle of the wake-up
        #2.2;
        pd_high = 1'b0;
        count_edges(4, "partway through the wake-up", 1'b1);
        #9.7;
        pd_high = 1'b1;
        #(Settle);
        count("just after pd rose partway through the wake-up", high_out);
        count_edges(12, "pd high after a partial wake-up", 1'b1);
        $display("sequencer_reset: pd asserted after release done, %0d checks, %0d unknowns", checks, unknowns);

        $display("sequencer_reset: with pd low from power-up the outputs stayed unknown for %0d seq_clk edges (not counted)",
                 free_unknown_edges);
        if (checks == 0)
            $fatal(1, "sequencer_reset: no outputs were sampled, so no result is given");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
