// phase detector, charge pump and well limit

`timescale 1ns / 1ps

module detector_pump (
    input  logic ref_edge,
    input  logic fb,
    input  logic run,
    input  logic acquire,
    input  real  c1,
    output logic up,
    output logic dn,
    output logic long_pulse,
    output real  charge_fc,
    output logic deliver
);

    real ref_at, fb_at;
    bit  ref_seen, fb_seen;

    // share of UP that the limit passes at this C1
    function automatic real up_pass(real v);
        return 1.0 / (1.0 + $exp((v - p.limit_v) / p.limit_width_v));
    endfunction

    // share of UP left near ground, between the measured levels of C1
    function automatic real low_share(real v);
        if (v <= p.low_well[0])
            return p.low_share[0];
        for (int i = 0; i < 5; i++)
            if (v < p.low_well[i + 1])
                return p.low_share[i] + (p.low_share[i + 1] - p.low_share[i]) * (v - p.low_well[i]) / (p.low_well[i + 1] - p.low_well[i]);
        return p.low_share[5];
    endfunction

    // net charge of one cycle, positive into C1, for FB late by error_ns
    function automatic real pump_charge(real error_ns, bit acquiring, real v);
        real charge, width;
        if (error_ns > p.offset_ns)
            charge = p.up_ua * (error_ns - p.offset_ns);
        else
            charge = p.down_ua * (error_ns - p.offset_ns);
        width = (error_ns < 0.0 ? -error_ns : error_ns) + p.reset_ns;
        if (acquiring && width > p.boost_delay_ns)
            charge = charge + (error_ns > 0.0 ? 1.0 : -1.0) * p.boost_ua * (width - p.boost_delay_ns);
        // The limit gates UP within the pulse, so C1 stops at the trip point.
        if (charge > 0.0)
            charge = charge * up_pass(v) * low_share(v);
        if (charge > 1000.0 * p.c1_pf * (p.limit_v - v))
            charge = v < p.limit_v ? 1000.0 * p.c1_pf * (p.limit_v - v) : 0.0;
        return charge;
    endfunction

    initial begin
        up = 1'b0;
        dn = 1'b0;
        long_pulse = 1'b0;
        charge_fc = 0.0;
        deliver = 1'b0;
        ref_seen = 0;
        fb_seen = 0;
    end

    // Set UP on REF and DN on FB; once both are set, clear both after the reset pulse and deliver the charge.
    always @(negedge ref_edge or negedge fb) begin
        if (!run) begin
            ref_seen = 0;
            fb_seen = 0;
        end else begin
            if (!ref_edge && !ref_seen) begin
                ref_seen = 1;
                ref_at = $realtime;
                up = 1'b1;
            end
            if (!fb && !fb_seen) begin
                fb_seen = 1;
                fb_at = $realtime;
                dn = 1'b1;
            end
            if (ref_seen && fb_seen) begin
                #(p.reset_ns);
                charge_fc = pump_charge(fb_at - ref_at, acquire, c1);
                up = 1'b0;
                dn = 1'b0;
                ref_seen = 0;
                fb_seen = 0;
                deliver = ~deliver;
            end
        end
    end

    // lock timer: LONG once a pulse has lasted its trip time, which differs for UP and DN
    always @(posedge up or posedge dn) begin
        #(up && !dn ? p.long_up_ns : p.long_down_ns);
        if (up || dn)
            long_pulse = 1'b1;
    end

    always @(negedge up or negedge dn)
        if (!up && !dn)
            long_pulse = 1'b0;

endmodule
