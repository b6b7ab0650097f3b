// replica and its interface

`timescale 1ns / 1ps

module replica_model (
    input  logic       ckl,
    input  real        well,
    input  real        vddl,
    input  real        temp,
    input  logic [3:0] code,
    output logic       ref_edge,
    output logic       fb,
    output real        delay_ns
);

    real error_ns;

    // Extend ln(d) past the fitted wells along the end's slope, so the delay stays monotonic in the well.
    function automatic real log_delay_at(int t, int v, real w);
        real a0, a1, a2, end_well;
        a0 = p.delay_coef[t][v][0];
        a1 = p.delay_coef[t][v][1];
        a2 = p.delay_coef[t][v][2];
        if (w < p.well_low[t][v])
            end_well = p.well_low[t][v];
        else if (w > p.well_high[t][v])
            end_well = p.well_high[t][v];
        else
            return a0 + a1 * w + a2 * w * w;
        return a0 + a1 * end_well + a2 * end_well * end_well + (a1 + 2.0 * a2 * end_well) * (w - end_well);
    endfunction

    // quadratic in temperature through the three grid points
    function automatic real across_temp(real y0, real y1, real y2, real t);
        real t0, t1, t2;
        t0 = p.grid_temp[0];
        t1 = p.grid_temp[1];
        t2 = p.grid_temp[2];
        return y0 * (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2))
             + y1 * (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2))
             + y2 * (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1));
    endfunction

    // linear in VDDL between the two ends
    function automatic real across_vddl(real y0, real y1, real v);
        return y0 + (y1 - y0) * (v - p.grid_vddl[0]) / (p.grid_vddl[1] - p.grid_vddl[0]);
    endfunction

    function automatic real replica_delay(real w, real v, real t, int c);
        real at_end [0:1];
        for (int j = 0; j < 2; j++)
            at_end[j] = across_temp(log_delay_at(0, j, w), log_delay_at(1, j, w), log_delay_at(2, j, w), t);
        return $exp(across_vddl(at_end[0], at_end[1], v) + (c - p.grid_code) * (p.code_slope0 + p.code_slope1 * w));
    endfunction

    function automatic real interface_offset(real v, real t);
        real at_end [0:1];
        for (int j = 0; j < 2; j++)
            at_end[j] = across_temp(p.error_offset[0][j], p.error_offset[1][j], p.error_offset[2][j], t);
        return across_vddl(at_end[0], at_end[1], v);
    endfunction

    initial begin
        ref_edge = 1'b0;
        fb = 1'b1;
        delay_ns = 0.0;
    end

    // REF follows CKL through its path
    always @(posedge ckl) begin
        #(p.ref_path_ns) ref_edge = 1'b1;
        #(100.0) ref_edge = 1'b0;
    end

    // Launch, and complete at the delay that the well sets; a completion later than the kill is the kill.
    always @(posedge ckl) begin
        delay_ns = replica_delay(well, vddl, temp, code);
        error_ns = delay_ns + interface_offset(vddl, temp);
        if (error_ns > p.kill_ns)
            error_ns = p.kill_ns;
        #(100.0 + p.ref_path_ns + error_ns) fb = 1'b0;
        #(190.0 - 100.0 - p.ref_path_ns - error_ns) fb = 1'b1;
    end

endmodule
