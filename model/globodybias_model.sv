// globodybias loop

`timescale 1ns / 1ps

module globodybias_model (
    input  logic       bclk,
    input  logic       en,
    input  logic [3:0] code,
    input  real        vddl,
    input  real        temp,
    output logic       lock,
    output logic       run,
    output logic       acquire,
    output real        delay_ns,
    output real        c1,
    output real        replica_well,
    output real        domain_well
);

    logic ref_edge, fb, hold, up, dn, long_pulse, deliver;
    logic [3:0] code_n;
    real  charge_fc, c2, drive, driver_out;
    wire  vdd = 1'b1;
    wire  vss = 1'b0;

    replica_model replica (
        .ckl(bclk), .well(replica_well), .vddl(vddl), .temp(temp), .code(code),
        .ref_edge(ref_edge), .fb(fb), .delay_ns(delay_ns)
    );

    control control (
        .clk(ref_edge), .fb(fb), .en(en), .trim(code), .long_pulse(long_pulse),
        .run(run), .hold(hold), .acquire(acquire), .trim_n(code_n), .lock(lock),
        .vdd(vdd), .vss(vss)
    );

    detector_pump detector (
        .ref_edge(ref_edge), .fb(fb), .run(run), .acquire(acquire), .c1(c1),
        .up(up), .dn(dn), .long_pulse(long_pulse), .charge_fc(charge_fc), .deliver(deliver)
    );

    loop_filter filter (.charge_fc(charge_fc), .deliver(deliver), .hold(hold), .c1(c1), .c2(c2));

    wells wells (
        .c2(c2), .hold(hold), .replica_well(replica_well), .drive(drive),
        .driver_out(driver_out), .domain_well(domain_well)
    );

endmodule
