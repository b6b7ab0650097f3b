// replica-well follower, domain filter, well driver and the domain's well

`timescale 1ns / 1ps

module wells (
    input  real  c2,
    input  logic hold,
    output real  replica_well,
    output real  drive,
    output real  driver_out,
    output real  domain_well
);

    localparam real STEP_NS = 10.0;

    function automatic real lag(real y, real x, real tau);
        return y + (x - y) * (1.0 - $exp(-STEP_NS / tau));
    endfunction

    function automatic real slewed(real y, real target);
        real most;
        most = p.driver_slew_v_per_ns * STEP_NS;
        if (target > y + most)
            return y + most;
        if (target < y - most)
            return y - most;
        return target;
    endfunction

    initial begin
        replica_well = 0.0;
        drive = 0.0;
        driver_out = 0.0;
        domain_well = 0.0;
    end

    // Step the chain; HOLD pulls the follower, the filter and the driver to ground.
    always #(STEP_NS) begin
        if (hold) begin
            replica_well = 0.0;
            drive = 0.0;
            driver_out = 0.0;
        end else begin
            replica_well = lag(replica_well, c2 + p.follower_offset_v, p.follower_tau_ns);
            if (replica_well < 0.0)
                replica_well = 0.0;
            drive = lag(drive, replica_well, p.domain_tau_ns);
            driver_out = slewed(driver_out, lag(driver_out, drive + p.driver_offset_v, p.driver_tau_ns));
            if (driver_out < 0.0)
                driver_out = 0.0;
        end
        domain_well = lag(domain_well, driver_out, p.well_tau_ns);
    end

endmodule
