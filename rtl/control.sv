// globodybias control

module control (
    input  wire        clk,
    input  wire        en,
    input  wire [3:0]  trim,
    output wire        run,
    output wire        run_n,
    output wire [15:0] sel,
    inout  wire        vdd,
    inout  wire        vss
);

    logic [1:0] sync;

    // Clear the synchroniser while EN is low, with or without a clock, so the well is held at 0 V from power-up.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign run   = sync[1];
    assign run_n = ~sync[1];

    // decode the replica tap
    assign sel = 16'b1 << trim;

endmodule
