// Sequencer reference model

module sequencer_model #(
    parameter int SyncCycles   = 2,
    parameter int CntRunCycles = 2,
    parameter int BufferCycles = 3,
    parameter int DriverCycles = 3,
    parameter int ReadyCycles  = 10
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic cnt_run,
    output logic buf_en,
    output logic drv_en,
    output logic ready,
    output int   edges
);

    localparam int Last = SyncCycles + ReadyCycles;

    // Count seq_clk edges seen since pd fell, saturating once ready is due
    initial edges = 0;

    always @(posedge clk or posedge pd) begin
        if (pd)
            edges <= 0;
        else if (edges < Last)
            edges <= edges + 1;
    end

    // Derive each enable from the edge count, with pd overriding at once
    always_comb begin
        bias_en = !pd;
        cnt_run = !pd && edges >= SyncCycles + CntRunCycles;
        buf_en  = !pd && edges >= SyncCycles + BufferCycles;
        drv_en  = !pd && edges >= SyncCycles + DriverCycles;
        ready   = !pd && edges >= SyncCycles + ReadyCycles;
    end

endmodule
