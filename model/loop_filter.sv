// loop filter: C1, R and C2, with the hold switches

`timescale 1ns / 1ps

module loop_filter (
    input  real  charge_fc,
    input  logic deliver,
    input  logic hold,
    output real  c1,
    output real  c2
);

    real last_at;

    // Let the two capacitors share their charge through R since the last update, exactly.
    task automatic settle;
        real dt, tau, mean, difference, total;
        dt = $realtime - last_at;
        last_at = $realtime;
        total = p.c1_pf + p.c2_pf;
        tau = p.r_kohm * p.c1_pf * p.c2_pf / total;
        mean = (p.c1_pf * c1 + p.c2_pf * c2) / total;
        difference = (c1 - c2) * $exp(-dt / tau);
        c1 = mean + difference * p.c2_pf / total;
        c2 = mean - difference * p.c1_pf / total;
    endtask

    initial begin
        c1 = 0.0;
        c2 = 0.0;
        last_at = 0.0;
    end

    // The pump's charge lands on C1, which its output stage cannot pull below ground.
    always @(deliver) begin
        settle();
        c1 = c1 + 1e-3 * charge_fc / p.c1_pf;
        if (c1 < 0.0)
            c1 = 0.0;
        if (hold) begin
            c1 = 0.0;
            c2 = 0.0;
        end
    end

    always #(10.0) begin
        settle();
        if (hold) begin
            c1 = 0.0;
            c2 = 0.0;
        end
    end

endmodule
