// Sequencer self-checking testbench

`timescale 1ns / 100fs

module sequencer_tb;

    localparam realtime Period   = 15.625;
    localparam int      PeriodPs = 15625;
    localparam realtime Settle   = 0.0001;
    localparam int      Wakeups    = 300;
    localparam int      Interrupts = 400;
    localparam int      Glitches   = 200;
    localparam int      LongRuns   = 3;
    localparam int      LongCycles = 4000;
    localparam int      ShownMismatches = 20;

`ifdef VERILATOR
    localparam string Figure = "verilator_failures";
`else
    localparam string Figure = "icarus_failures";
`endif

    logic clk = 1'b0;
    logic pd  = 1'b0;
    logic clock_on = 1'b1;
    logic checking = 1'b0;
    logic bias_en, cnt_run, buf_en, drv_en, ready;
    logic want_bias_en, want_cnt_run, want_buf_en, want_drv_en, want_ready;
    int   model_edges;

    int unsigned seed = 1;
    int checks = 0, failures = 0;
    int releases = 0, completed = 0, interrupted = 0, short_pulses = 0, straddled = 0;
    int low_glitches = 0, long_runs = 0, stopped_events = 0;
    int low_cycles = 0, pulse_edges = 0;
    realtime rise_time = 0, fall_time = 0;

    sequencer dut (.*);

    sequencer_model model (
        .clk, .pd,
        .bias_en(want_bias_en), .cnt_run(want_cnt_run), .buf_en(want_buf_en),
        .drv_en(want_drv_en), .ready(want_ready), .edges(model_edges)
    );

    // Run seq_clk at 64 MHz while clock_on is high
    initial forever begin
        #(Period / 2);
        if (clock_on) clk = ~clk;
    end

    // Compare every output with the model
    task automatic check(input string where);
        logic [4:0] got, want;
        string names [5] = '{"ready", "drv_en", "buf_en", "cnt_run", "bias_en"};
        if (!checking) return;
        got  = {bias_en, cnt_run, buf_en, drv_en, ready};
        want = {want_bias_en, want_cnt_run, want_buf_en, want_drv_en, want_ready};
        checks++;
        for (int i = 0; i < 5; i++) begin
            if (got[i] !== want[i]) begin
                failures++;
                if (failures <= ShownMismatches)
                    $display("sequencer_tb: mismatch at %0.4f ns %s: %s is %b, model %b (pd %b, %0d edges since release)",
                             $realtime, where, names[i], got[i], want[i], pd, model_edges);
            end
        end
    endtask

    // Check that pd high has dropped every output
    task automatic check_all_low();
        if (!checking) return;
        checks++;
        if ({bias_en, cnt_run, buf_en, drv_en, ready} !== 5'b0) begin
            failures++;
            if (failures <= ShownMismatches)
                $display("sequencer_tb: outputs %b at %0.4f ns, just after pd rose, not all low",
                         {bias_en, cnt_run, buf_en, drv_en, ready}, $realtime);
        end
    endtask

    // Sample after each seq_clk edge and mid-cycle
    always @(posedge clk) begin
        #(Settle);
        check("after a seq_clk edge");
    end

    always @(negedge clk) begin
        #(Settle);
        check("mid-cycle");
    end

    // Sample after each pd edge and each output change
    always @(pd) begin
        #(Settle);
        check(pd ? "after pd rose" : "after pd fell");
        if (pd) check_all_low();
    end

    always @(bias_en or cnt_run or buf_en or drv_en or ready) begin
        #(Settle);
        check("after an output changed");
    end

    // Count what the stimulus reached
    always @(posedge want_ready) if (checking) completed++;

    always @(posedge clk) begin
        if (pd) pulse_edges++;
        else    low_cycles++;
    end

    always @(posedge pd) begin
        rise_time = $realtime;
        pulse_edges = 0;
        if (checking) begin
            if (!clock_on) stopped_events++;
            if (model_edges < model.Last) interrupted++;
            if (low_cycles >= LongCycles) long_runs++;
            if ($realtime - fall_time < Period && low_cycles == 0) low_glitches++;
        end
    end

    always @(negedge pd) begin
        fall_time = $realtime;
        low_cycles = 0;
        if (checking) releases++;
        if (checking && !clock_on) stopped_events++;
        if (checking && $realtime - rise_time < Period) begin
            short_pulses++;
            if (pulse_edges > 0) straddled++;
        end
    end

    // Pick a phase that never meets a seq_clk edge
    function automatic int phase(input int earliest = 1, input int latest = PeriodPs - 1);
        return earliest + int'($urandom % (latest - earliest + 1));
    endfunction

    // Every caller passes at least 1 ps, so the delay is never zero
    // verilator lint_off ZERODLY
    task automatic wait_ps(input int picoseconds);
        #(picoseconds * 0.001);
    endtask
    // verilator lint_on ZERODLY

    task automatic set_pd(input logic level);
        @(posedge clk);
        wait_ps(phase());
        pd = level;
    endtask

    // Pulse pd high within one seq_clk cycle
    task automatic pulse_within_cycle();
        int start;
        @(posedge clk);
        start = phase(1, PeriodPs - 2);
        wait_ps(start);
        pd = 1'b1;
        wait_ps(phase(1, PeriodPs - 1 - start));
        pd = 1'b0;
    endtask

    // Pulse pd high for less than a cycle, across a seq_clk edge
    task automatic pulse_across_edge();
        int lead;
        @(posedge clk);
        lead = phase(1, PeriodPs - 2);
        wait_ps(PeriodPs - lead);
        pd = 1'b1;
        @(posedge clk);
        wait_ps(phase(1, PeriodPs - 1 - lead));
        pd = 1'b0;
    endtask

    // Pulse pd high for whole cycles
    task automatic pulse_cycles(input int cycles);
        set_pd(1'b1);
        repeat (cycles) @(posedge clk);
        wait_ps(phase());
        pd = 1'b0;
    endtask

    // Drop pd and raise it again before the next seq_clk edge
    task automatic low_glitch();
        int start;
        @(posedge clk);
        start = phase(1, PeriodPs - 2);
        wait_ps(start);
        pd = 1'b0;
        wait_ps(phase(1, PeriodPs - 1 - start));
        pd = 1'b1;
    endtask

    task automatic progress(input string step, input int done, input int total);
        $display("sequencer_tb: %s %0d of %0d, %0d checks, %0d failures", step, done, total, checks, failures);
    endtask

    // Draw random counts into variables first, because Verilator evaluates a case
    // expression again for each of its items
    function automatic int draw(input int span);
        return int'($urandom % span);
    endfunction

    initial begin
        int count, kind;

        void'($value$plusargs("seed=%d", seed));
        $display("sequencer_tb: seed %0d, seq_clk %0.3f ns", seed, Period);
        void'($urandom(seed));

        // Raise pd just after power-up and hold it
        #(Settle);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        checking = 1'b1;

        // Release at random phases and run to ready
        for (int i = 1; i <= Wakeups; i++) begin
            set_pd(1'b0);
            count = 13 + draw(20);
            repeat (count) @(posedge clk);
            set_pd(1'b1);
            count = draw(3);
            repeat (count) @(posedge clk);
            if (i % 100 == 0) progress("wake-ups", i, Wakeups);
        end

        // Assert pd during the sequence
        for (int i = 1; i <= Interrupts; i++) begin
            set_pd(1'b0);
            for (int pulse = 1 + draw(3); pulse > 0; pulse--) begin
                count = draw(13);
                repeat (count) @(posedge clk);
                kind = draw(4);
                case (kind)
                    0: pulse_within_cycle();
                    1: pulse_across_edge();
                    2: pulse_cycles(1 + draw(3));
                    3: begin
                        set_pd(1'b1);
                        low_glitch();
                        set_pd(1'b0);
                    end
                endcase
            end
            repeat (14) @(posedge clk);
            set_pd(1'b1);
            if (i % 100 == 0) progress("interrupted wake-ups", i, Interrupts);
        end

        // Pulse pd briefly while running
        set_pd(1'b0);
        for (int i = 1; i <= Glitches; i++) begin
            count = 14 + draw(10);
            repeat (count) @(posedge clk);
            if (draw(2) == 1) pulse_within_cycle();
            else              pulse_across_edge();
            if (i % 100 == 0) progress("short pulses while running", i, Glitches);
        end
        repeat (14) @(posedge clk);
        set_pd(1'b1);

        // Move pd one picosecond either side of an edge
        for (int i = 0; i < 4; i++) begin
            @(posedge clk);
            wait_ps(i % 2 == 1 ? PeriodPs - 1 : 1);
            pd = 1'b0;
            repeat (14) @(posedge clk);
            wait_ps(i >= 2 ? PeriodPs - 1 : 1);
            pd = 1'b1;
            repeat (2) @(posedge clk);
        end
        progress("edge-adjacent releases", 4, 4);

        // Stop seq_clk while pd moves
        set_pd(1'b0);
        repeat (14) @(posedge clk);
        @(negedge clk);
        clock_on = 1'b0;
        #(3 * Period + 1.0);
        pd = 1'b1;
        #(2 * Period);
        check("with seq_clk stopped and pd high");
        pd = 1'b0;
        #(5 * Period);
        check("with seq_clk stopped and pd low");
        #1.0;
        clock_on = 1'b1;
        repeat (14) @(posedge clk);
        set_pd(1'b1);
        progress("stopped-clock steps", 1, 1);

        // Run long with pd low
        for (int i = 1; i <= LongRuns; i++) begin
            set_pd(1'b0);
            count = LongCycles + draw(100);
            repeat (count) @(posedge clk);
            set_pd(1'b1);
            repeat (2) @(posedge clk);
            progress("long runs", i, LongRuns);
        end

        // Refuse a result that rests on no checks
        $display("sequencer_tb: %0d checks, %0d releases, %0d full sequences, %0d interrupted, %0d short pd pulses (%0d across an edge), %0d short pd drops, %0d long runs, %0d pd edges with seq_clk stopped",
                 checks, releases, completed, interrupted, short_pulses, straddled, low_glitches, long_runs, stopped_events);
        if (checks == 0 || completed == 0 || interrupted == 0 || short_pulses == 0 || straddled == 0
            || low_glitches == 0 || long_runs < LongRuns || stopped_events == 0)
            $fatal(1, "sequencer_tb: the stimulus missed a case, so no result is given");

        $display("%s = %0d", Figure, failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #(100_000 * Period);
        $fatal(1, "sequencer_tb: no end after 100000 seq_clk cycles");
    end

endmodule
