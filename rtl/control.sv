// globodybias control

module control #(
    // quiet beat cycles before LOCK rises: longer than the quiet stretches of the acquisition's overshoot, and well
    // over the 5 to 21 cycles the loop takes from its last long pulse to the 1 ns lock. The 21 are at ff_hot, the
    // lowest loop gain, where 32 would leave LOCK only 3 to 11 cycles after the lock.
    parameter int LOCK_CYCLES = 48
) (
    input  wire       clk,
    input  wire       fb,
    input  wire       en,
    input  wire [3:0] trim,
    input  wire       long_pulse,
    output wire       run,
    output wire       hold,
    output wire       acquire,
    output wire [3:0] trim_n,
    output wire       lock,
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

    // LOCK: a run of LOCK_CYCLES consecutive quiet cycles, counted on REF's rising edges. The lock timer
    // beside the detector raises long_pulse while an UP or DN pulse has lasted longer than a few ns; that
    // clears the count and LOCK at once, and RUN low holds both cleared.
    localparam int COUNT_BITS = $clog2(LOCK_CYCLES);
    logic [COUNT_BITS-1:0] quiet_count;
    logic                  locked;
    wire                   lock_clear = long_pulse | ~sync[1];

    always_ff @(posedge clk or posedge lock_clear) begin
        if (lock_clear) begin
            quiet_count <= '0;
            locked      <= 1'b0;
        end else if (!locked) begin
            if (quiet_count == COUNT_BITS'(LOCK_CYCLES - 1))
                locked <= 1'b1;
            quiet_count <= quiet_count + 1'b1;
        end
    end

    assign run     = sync[1];
    assign lock    = locked;
    assign hold    = ~en;
    assign acquire = ~settled;

    // complement of the code for the select tree
    assign trim_n = ~trim;

endmodule
