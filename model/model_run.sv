// globodybias model runs

`timescale 1ns / 1ps

module model_run;

    model_parameters p ();

    logic       bclk;
    logic       en = 1'b0;
    logic [3:0] code;
    real        vddl, temp;
    logic       lock, run, acquire;
    real        delay_ns, c1, replica_well, domain_well;

    globodybias_model dut (
        .bclk(bclk), .en(en), .code(code), .vddl(vddl), .temp(temp), .lock(lock), .run(run),
        .acquire(acquire), .delay_ns(delay_ns), .c1(c1), .replica_well(replica_well), .domain_well(domain_well)
    );

    int  cycles, ramp_cycles, code_value, lock_rise, lock_falls, cycle;
    real temp_from, temp_to;
    real delays [0:99999];
    real wells [0:99999];
    bit  lock_was, trace;

    beat_clock clock (.bclk(bclk));

    // Read the run's conditions.
    initial begin
        if (!$value$plusargs("code=%d", code_value) || !$value$plusargs("vddl=%f", vddl)
            || !$value$plusargs("temp=%f", temp_from) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("model: give +code, +vddl, +temp and +cycles");
            $fatal(1);
        end
        if (!$value$plusargs("ramp_to=%f", temp_to))
            temp_to = temp_from;
        if (!$value$plusargs("ramp_cycles=%d", ramp_cycles))
            ramp_cycles = 0;
        trace = $test$plusargs("trace");
        code = code_value[3:0];
        temp = temp_from;
    end

    // EN rises in the fourth cycle, as in the transistor benches
    initial begin
        #800.0 en = 1'b1;
    end

    // Record each cycle at its launch; ramp the temperature after the lock run.
    always @(posedge bclk) begin
        cycle = cycle + 1;
        #1.0;
        delays[cycle] = delay_ns;
        wells[cycle] = domain_well;
        if (lock && !lock_was && lock_rise == 0)
            lock_rise = cycle;
        if (!lock && lock_was)
            lock_falls = lock_falls + 1;
        lock_was = lock;
        if (trace)
            $display("model_cycle %0d %0.4f %0.3f %0.3f %0d", cycle, delay_ns, 1000.0 * replica_well, 1000.0 * domain_well, lock);
        if (ramp_cycles > 0 && cycle > cycles)
            temp = temp_from + (temp_to - temp_from) * (cycle - cycles) / ramp_cycles;
        if (ramp_cycles > 0 && cycle >= cycles && (cycle - cycles) % (ramp_cycles / 7) == 0)
            report_ramp();
        if (cycle == cycles + ramp_cycles) begin
            report_lock();
            $finish;
        end
    end

    initial begin
        cycle = 0;
        lock_rise = 0;
        lock_falls = 0;
        lock_was = 0;
    end

    // locked well and delay along the ramp, each over the last ten cycles
    task automatic report_ramp;
        real well_sum, delay_sum;
        well_sum = 0.0;
        delay_sum = 0.0;
        for (int k = cycle - 9; k <= cycle; k++) begin
            well_sum = well_sum + wells[k];
            delay_sum = delay_sum + delays[k];
        end
        $display("model_ramp %0.2f %0.3f %0.4f", temp, 100.0 * well_sum, delay_sum / 10.0);
    endtask

    // Lock as the transistor benches count it: the first cycle after EN from which every delay stays within
    // 1 ns of the mean of the last 20 cycles.
    task automatic report_lock;
        real settled, well_mean, error_pct;
        int  first, lock_cycle, lock_cycles;
        first = 5;
        settled = 0.0;
        well_mean = 0.0;
        for (int k = cycles - 19; k <= cycles; k++) begin
            settled = settled + delays[k] / 20.0;
            well_mean = well_mean + wells[k] / 20.0;
        end
        lock_cycle = cycles + 1;
        for (int k = cycles; k >= first; k--) begin
            if (delays[k] - settled > 1.0 || settled - delays[k] > 1.0)
                break;
            lock_cycle = k;
        end
        error_pct = 100.0 * (settled - 100.0) / 100.0;
        if (error_pct < 0.0)
            error_pct = -error_pct;
        lock_cycles = lock_cycle - first + 1;
        if (error_pct > 4.0 || lock_cycle > cycles)
            lock_cycles = 1000;
        $display("model_well_mv = %0.3f", 1000.0 * well_mean);
        $display("model_delay_ns = %0.4f", settled);
        $display("model_delay_error_pct = %0.4f", error_pct);
        $display("model_lock_cycles = %0d", lock_cycles);
        $display("model_lock_rise_cycles = %0d", lock_rise == 0 ? 1000 : lock_rise - first + 1);
        $display("model_lock_falls = %0d", lock_falls);
        $display("model_c1_mv = %0.3f", 1000.0 * c1);
        $display("model_replica_well_mv = %0.3f", 1000.0 * replica_well);
    endtask

endmodule
