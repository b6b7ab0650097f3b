// globodybias model parameters

`timescale 1ns / 1ps

module model_parameters;

    // replica delay at the grid's code: ln(d / 1 ns) = a0 + a1 w + a2 w^2, at each grid temperature and VDDL end
    real grid_temp [0:2];
    real grid_vddl [0:1];
    real delay_coef [0:2][0:1][0:2];
    real well_low [0:2][0:1];
    real well_high [0:2][0:1];

    // FB's fall less REF's fall, less the replica delay, in ns
    real error_offset [0:2][0:1];

    // delay against code: d ln(d) / d code = code_slope0 + code_slope1 w, from the grid's code
    real grid_code;
    real code_slope0;
    real code_slope1;

    // interface
    real ref_path_ns;
    real kill_ns;

    // detector and pump, as charge per cycle
    real up_ua;
    real down_ua;
    real offset_ns;
    real reset_ns;
    real boost_ua;
    real boost_delay_ns;
    real long_up_ns;
    real long_down_ns;

    // share of the pump's UP charge, base and boost, left with C1 near ground, at six levels of C1
    real low_well [0:5];
    real low_share [0:5];

    // well limit: UP passes 1 / (1 + exp((c1 - limit_v) / limit_width_v))
    real limit_v;
    real limit_width_v;

    // loop filter
    real c1_pf;
    real c2_pf;
    real r_kohm;

    // wells
    real follower_offset_v;
    real follower_tau_ns;
    real domain_tau_ns;
    real driver_tau_ns;
    real driver_slew_v_per_ns;
    real driver_offset_v;
    real well_tau_ns;

    initial begin
`include "model_params.svh"
    end

endmodule
