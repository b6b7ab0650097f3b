// globodybias control

module control (
    input  wire       clk,
    input  wire       fb,
    input  wire       en,
    input  wire [3:0] trim,
    output wire       run,
    output wire       hold,
    output wire       acquire,
    output wire [3:0] trim_n,
    inout  wire       vdd,
    inout  wire       vss
);

    logic [1:0] sync;
    logic       settled;

    // Clear the synchroniser while EN is low, with or without a clock, so the detector stays cleared from power-up.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // End acquisition at the first completion that comes while REF is still high, an early replica. A late
    // completion from a well near 0 V, where the pump's base current vanishes, keeps the boost on.
    // EN low restarts acquisition, also with no clock running.
    always_ff @(negedge fb or negedge en) begin
        if (!en)
            settled <= 1'b0;
        else if (clk)
            settled <= 1'b1;
    end

    assign run     = sync[1];
    assign hold    = ~en;
    assign acquire = ~settled;

    // complement of the code for the select tree
    assign trim_n = ~trim;

endmodule
