// control reset test

`timescale 1ns / 1ps

module control_reset;

    localparam realtime PERIOD = 200ns;

    logic       clk;
    logic       fb;
    logic       en;
    logic [3:0] trim;
    logic       long_pulse;
    wire        run;
    wire        hold;
    wire        acquire;
    wire  [3:0] trim_n;
    wire        lock;
    wire        vdd;
    wire        vss;

    control dut (
        .clk(clk), .fb(fb), .en(en), .trim(trim), .long_pulse(long_pulse),
        .run(run), .hold(hold), .acquire(acquire), .trim_n(trim_n), .lock(lock),
        .vdd(vdd), .vss(vss)
    );

    int unknown_bits = 0;
    int wrong_levels = 0;
    int checked_bits = 0;

    // Count the unknown bits of one output and compare the known ones with the promised level.
    task automatic check_output(string point, string name, logic [3:0] value, logic [3:0] expected, int width);
        for (int i = 0; i < width; i++) begin
            checked_bits++;
            if ($isunknown(value[i])) begin
                unknown_bits++;
                $display("reset: %s: %s[%0d] is %b", point, name, i, value[i]);
            end else if (value[i] !== expected[i]) begin
                wrong_levels++;
                $display("reset: %s: %s[%0d] is %b, not %b", point, name, i, value[i], expected[i]);
            end
        end
    endtask

    // The levels that EN low promises
    task automatic check_reset(string point);
        check_output(point, "run", run, 0, 1);
        check_output(point, "hold", hold, 1, 1);
        check_output(point, "acquire", acquire, 1, 1);
        check_output(point, "lock", lock, 0, 1);
    endtask

    // REF with FB falling early in its high half, which ends acquisition
    logic clock_running = 0;

    always begin
        wait (clock_running);
        clk = 1;
        #(0.1 * PERIOD) fb = 1;
        #(0.375 * PERIOD) fb = 0;
        #(0.025 * PERIOD) clk = 0;
        #(0.5 * PERIOD);
    end

    task automatic wait_rising_edges(int count);
        repeat (count) @(posedge clk);
        #1ns;
    endtask

    initial begin
        // power up with every input unknown and no clock
        {clk, fb, en, trim, long_pulse} = 'x;
        #100ns;

        // EN low with the clock stopped
        en = 0;
        long_pulse = 0;
        #(5 * PERIOD);
        check_reset("EN low, no clock");

        // EN low and two clock edges
        clock_running = 1;
        wait_rising_edges(2);
        check_reset("EN low, two clock edges");

        // Reset again from operation, with the clock running.
        en = 1;
        wait_rising_edges(40);
        check_output("running", "run", run, 1, 1);
        check_output("running", "acquire", acquire, 0, 1);
        en = 0;
        wait_rising_edges(2);
        check_reset("EN low again, two clock edges");

        // the code and its complement
        trim = 4'b0110;
        #10ns;
        check_output("code 6", "trim_n", trim_n, ~trim, 4);
        trim = 4'b1001;
        #10ns;
        check_output("code 9", "trim_n", trim_n, ~trim, 4);

        $display("reset: %0d output bits checked", checked_bits);
        $display("wrong_levels = %0d", wrong_levels);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
