// control logic bench around the model

`timescale 1ns / 1ps

module logic_bench;

    localparam int STRETCH = 400;
    localparam int MOST_CYCLES = 3000;

    model_parameters p ();

    logic       bclk;
    logic       en;
    logic [3:0] code = 4'd8;
    real        vddl = 0.55;
    real        temp = 27.0;
    logic       lock, run, acquire;
    real        delay_ns, c1, replica_well, domain_well;

    globodybias_model dut (
        .bclk(bclk), .en(en), .code(code), .vddl(vddl), .temp(temp), .lock(lock), .run(run),
        .acquire(acquire), .delay_ns(delay_ns), .c1(c1), .replica_well(replica_well), .domain_well(domain_well)
    );

    int  lock_cycles;
    int  checks = 0;
    int  failures = 0;
    int  cycle = 0;
    real delays [1:MOST_CYCLES];

    beat_clock clock (.bclk(bclk));

    // Number the cycles from BCLK's rises and record each launch's delay.
    always @(posedge bclk) begin
        cycle++;
        #1.0 delays[cycle] = delay_ns;
    end

    task automatic expect_that(bit ok, string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("logic: %0.3f ns: %s", $realtime, message);
        end
    endtask

    // the levels that EN low promises
    task automatic check_disabled(string point);
        expect_that(run === 1'b0, $sformatf("%s: RUN is %b with EN low", point, run));
        expect_that(dut.hold === 1'b1, $sformatf("%s: HOLD is %b with EN low", point, dut.hold));
        expect_that(acquire === 1'b1, $sformatf("%s: ACQUIRE is %b with EN low", point, acquire));
        expect_that(lock === 1'b0, $sformatf("%s: LOCK is %b with EN low", point, lock));
    endtask

    // REF edges since EN, RUN, and the end of the last long pulse
    int  rises_since_enable = 0;
    int  rises_since_run = 0;
    int  rises_since_long = MOST_CYCLES;
    real second_rise_at = -1.0;

    always @(posedge en) begin
        rises_since_enable = 0;
        second_rise_at = -1.0;
    end

    always @(posedge dut.ref_edge) begin
        rises_since_run++;
        rises_since_long++;
        if (en === 1'b1) begin
            rises_since_enable++;
            if (rises_since_enable == 2)
                second_rise_at = $realtime;
        end
        #0.001;
        if (en === 1'b1 && rises_since_enable == 2)
            expect_that(run === 1'b1, $sformatf("RUN is %b after the second REF rising edge since EN", run));
    end

    // Check the disabled levels, HOLD and the code's complement at every REF edge and FB fall.
    always @(dut.ref_edge or negedge dut.fb) begin
        #0.001;
        if (en === 1'b0)
            check_disabled("REF or FB edge");
        expect_that(dut.hold === ~en, $sformatf("HOLD is %b with EN %b", dut.hold, en));
        expect_that(dut.code_n === ~code, $sformatf("TRIM_N is %b with the code %b", dut.code_n, code));
    end

    always @(code) begin
        #0.001;
        expect_that(dut.code_n === ~code, $sformatf("TRIM_N is %b after the code changed to %b", dut.code_n, code));
    end

    // RUN: released at the second REF rising edge after EN and at no other time
    always @(posedge run) begin
        rises_since_run = 0;
        expect_that(en === 1'b1, "RUN rose with EN low");
        expect_that(rises_since_enable == 2 && $realtime == second_rise_at,
                    $sformatf("RUN rose %0d REF rising edges after EN, not at the second", rises_since_enable));
    end

    always @(negedge run)
        expect_that(en !== 1'b1, "RUN fell with EN high");

    // ACQUIRE: cleared by the first FB fall while REF is high, after EN
    bit  early_seen = 0;
    real early_at = -1.0;
    int  early_cycle = 0;

    always @(posedge en) begin
        early_seen = 0;
        early_cycle = 0;
    end

    always @(negedge dut.fb)
        if (en === 1'b1 && !early_seen && dut.ref_edge === 1'b1) begin
            early_seen = 1;
            early_at = $realtime;
            early_cycle = cycle;
            #0.001;
            expect_that(acquire === 1'b0, $sformatf("ACQUIRE is %b after the first FB fall with REF high", acquire));
        end

    always @(negedge acquire) begin
        expect_that(en === 1'b1, "ACQUIRE fell with EN low");
        expect_that(early_seen && $realtime == early_at, "ACQUIRE fell before any FB fall with REF high");
    end

    always @(posedge acquire)
        expect_that(en === 1'b0, "ACQUIRE rose with EN high");

    // Time each detector pulse from the first of UP and DN to the end of both.
    bit  pulse_on = 0;
    real pulse_start = 0.0;
    real trip_ns = 0.0;
    int  long_pulses = 0;
    int  lock_falls = 0;

    always @(posedge dut.up or posedge dut.dn)
        if (!pulse_on) begin
            pulse_on = 1;
            pulse_start = $realtime;
            trip_ns = dut.up && !dut.dn ? p.long_up_ns : p.long_down_ns;
        end

    always @(negedge dut.up or negedge dut.dn)
        if (pulse_on && !dut.up && !dut.dn) begin
            pulse_on = 0;
            if ($realtime - pulse_start > trip_ns) begin
                long_pulses++;
                rises_since_long = 0;
                expect_that(lock === 1'b0,
                            $sformatf("LOCK is %b at the end of a %0.2f ns pulse", lock, $realtime - pulse_start));
            end
        end

    function automatic bit long_under_way();
        return pulse_on && $realtime - pulse_start > trip_ns - 0.001;
    endfunction

    // LOCK: cleared at once by LONG, and never set within LOCK_CYCLES edges of a long pulse or of RUN
    int lock_rise_cycle = 0;

    always @(posedge dut.long_pulse) begin
        #0.001;
        expect_that(lock === 1'b0, $sformatf("LOCK is %b after LONG rose", lock));
    end

    always @(negedge lock)
        if (en === 1'b1) begin
            lock_falls++;
            expect_that(dut.long_pulse === 1'b1, "LOCK fell with LONG low");
            expect_that(long_under_way(), "LOCK fell with no long detector pulse under way");
        end

    always @(posedge lock) begin
        if (lock_rise_cycle == 0)
            lock_rise_cycle = cycle;
        expect_that(en === 1'b1 && run === 1'b1, $sformatf("LOCK rose with EN %b and RUN %b", en, run));
        expect_that(dut.long_pulse === 1'b0 && !long_under_way(), "LOCK rose during a long detector pulse");
        expect_that(rises_since_long >= lock_cycles,
                    $sformatf("LOCK rose %0d REF rising edges after a long pulse", rises_since_long));
        expect_that(rises_since_run >= lock_cycles,
                    $sformatf("LOCK rose %0d REF rising edges after RUN", rises_since_run));
    end

    task automatic at_cycle(int n, real offset_ns);
        wait (cycle >= n);
        #(offset_ns);
    endtask

    // Lock as the benches count it: the first cycle of the stretch from which every delay stays within 1 ns
    // of the mean of the stretch's last 20 cycles. A locked cycle's pulse is far shorter than LONG's, so LOCK
    // must rise at or after that cycle and at most LOCK_CYCLES cycles later.
    task automatic judge_lock(string name, int first, int last);
        real settled;
        int  locked_at;
        settled = 0.0;
        for (int k = last - 19; k <= last; k++)
            settled = settled + delays[k] / 20.0;
        locked_at = last + 1;
        for (int k = last; k >= first; k--) begin
            if (delays[k] - settled > 1.0 || settled - delays[k] > 1.0)
                break;
            locked_at = k;
        end
        $display("logic: %s: cycles %0d to %0d, delay %0.3f ns, locked in cycle %0d, LOCK rose in cycle %0d",
                 name, first, last, settled, locked_at, lock_rise_cycle);
        expect_that(locked_at <= last, $sformatf("%s: the loop did not lock by cycle %0d", name, last));
        expect_that(lock_rise_cycle > 0, $sformatf("%s: LOCK did not rise", name));
        if (locked_at <= last && lock_rise_cycle > 0) begin
            expect_that(lock_rise_cycle >= locked_at,
                        $sformatf("%s: LOCK rose in cycle %0d, before the lock in cycle %0d", name, lock_rise_cycle, locked_at));
            expect_that(lock_rise_cycle <= locked_at + lock_cycles,
                        $sformatf("%s: LOCK rose in cycle %0d, more than %0d cycles after the lock in cycle %0d",
                                  name, lock_rise_cycle, lock_cycles, locked_at));
        end
    endtask

    int stretch_start, long_before, falls_before;

    task automatic start_stretch();
        stretch_start = cycle + 1;
        long_before = long_pulses;
        falls_before = lock_falls;
        lock_rise_cycle = 0;
    endtask

    // A step after lock must give a long pulse that clears LOCK, and LOCK must rise again after the relock.
    task automatic judge_disturbance(string name);
        at_cycle(stretch_start + STRETCH - 1, 150.0);
        judge_lock(name, stretch_start, stretch_start + STRETCH - 1);
        expect_that(long_pulses > long_before, $sformatf("%s: no long detector pulse", name));
        expect_that(lock_falls > falls_before, $sformatf("%s: LOCK did not fall", name));
    endtask

    task automatic judge_acquisition(string name);
        $display("logic: %s: first FB fall with REF high in cycle %0d", name, early_cycle);
        expect_that(early_seen, $sformatf("%s: no FB fall came with REF high, so the end of acquisition went unchecked", name));
    endtask

    initial begin
        lock_cycles = dut.control.LOCK_CYCLES;
        $display("logic: LOCK_CYCLES is %0d", lock_cycles);

        // power up with EN unknown, then low before any clock
        en = 1'bx;
        #1.0 en = 1'b0;
        #1.0 check_disabled("EN low before any clock");
        wait (bclk);
        check_disabled("first BCLK rise");

        // EN rises in the fourth cycle with REF low, as in the model runs.
        at_cycle(4, 190.0);
        check_disabled("before EN");
        en = 1'b1;
        start_stretch();
        at_cycle(stretch_start + STRETCH - 1, 150.0);
        judge_lock("enable", stretch_start, stretch_start + STRETCH - 1);

        // Step the code from 8 to 12 between a completion and the next launch, which makes the replica late.
        start_stretch();
        code = 4'd12;
        judge_disturbance("code 8 to 12");

        // Step VDDL from 0.55 to 0.58 V, which makes the replica early.
        start_stretch();
        vddl = 0.58;
        judge_disturbance("VDDL 0.55 to 0.58 V");
        judge_acquisition("first enable");

        // Drop EN between clock edges with the loop locked.
        at_cycle(cycle + 1, 60.0);
        expect_that(lock === 1'b1 && run === 1'b1, "LOCK and RUN were not both high before EN fell");
        en = 1'b0;
        #0.001 check_disabled("1 ps after EN fell");
        at_cycle(cycle + 10, 60.0);
        check_disabled("ten cycles after EN fell");

        // Raise EN while REF is high and lock again from a cleared well.
        @(posedge dut.ref_edge);
        #30.0 en = 1'b1;
        start_stretch();
        at_cycle(stretch_start + STRETCH - 1, 150.0);
        judge_lock("enable with REF high", stretch_start, stretch_start + STRETCH - 1);

        // Step the code back from 12 to 8, which makes the replica early.
        start_stretch();
        code = 4'd8;
        judge_disturbance("code 12 to 8");
        judge_acquisition("second enable");

        $display("logic: %0d checks over %0d cycles", checks, cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
