// Power-up sequencer

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic cnt_run,
    output logic buf_en,
    output logic drv_en,
    output logic ready
);

    localparam int Stages = 10;

    logic [1:0]        sync;
    logic [Stages-1:0] stage;

    // Start the bias at once; its start-up is the longest single step
    assign bias_en = ~pd;

    // Synchronise the release of pd
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= '0;
        else    sync <= {sync[0], 1'b1};
    end

    // Step through the enables, one seq_clk cycle per stage
    always_ff @(posedge clk or posedge pd) begin
        if (pd) stage <= '0;
        else    stage <= {stage[Stages-2:0], sync[1]};
    end

    assign cnt_run = stage[1];
    assign buf_en  = stage[2];
    assign drv_en  = stage[2];
    assign ready   = stage[Stages-1];

endmodule
