// GALIA receiver signal path

`include "constants.vams"
`include "disciplines.vams"

module galia_rx(in, fast, turbo, en, outp, outn, vdd, vss);
    inout in, fast, turbo, en, outp, outn, vdd, vss;
    electrical in, fast, turbo, en, outp, outn, vdd, vss;
    electrical tia, tia_rate, pa1, pa2;

    // FAST parameter set
    parameter real zt_fast = 6.7e3 from (0:inf);
    parameter real fn_fast = 450e6 from (0:inf);
    parameter real q_fast = 0.8 from (0:inf);
    parameter real vt_fast = 0.4 from (0:inf);
    parameter real ith_fast = 10e-6;
    parameter real a1_fast = 3.5 from (0:inf);
    parameter real fp1_fast = 1e9 from (0:inf);
    parameter real vp1_fast = 0.2 from (0:inf);
    parameter real a2_fast = 3.5 from (0:inf);
    parameter real fp2_fast = 1e9 from (0:inf);
    parameter real vp2_fast = 0.2 from (0:inf);
    parameter real vcm_fast = 0.8;

    // SLOW parameter set
    parameter real zt_slow = 35e3 from (0:inf);
    parameter real fn_slow = 90e6 from (0:inf);
    parameter real q_slow = 0.8 from (0:inf);
    parameter real vt_slow = 0.4 from (0:inf);
    parameter real ith_slow = 2e-6;
    parameter real a1_slow = 3.5 from (0:inf);
    parameter real fp1_slow = 300e6 from (0:inf);
    parameter real vp1_slow = 0.2 from (0:inf);
    parameter real a2_slow = 3.5 from (0:inf);
    parameter real fp2_slow = 300e6 from (0:inf);
    parameter real vp2_slow = 0.2 from (0:inf);
    parameter real vcm_slow = 0.8;

    // TURBO parameter set
    parameter real zt_turbo = 1.8e3 from (0:inf);
    parameter real fn_turbo = 1.2e9 from (0:inf);
    parameter real q_turbo = 0.8 from (0:inf);
    parameter real vt_turbo = 0.3 from (0:inf);
    parameter real ith_turbo = 20e-6;
    parameter real a1_turbo = 3.5 from (0:inf);
    parameter real fp1_turbo = 1.5e9 from (0:inf);
    parameter real vp1_turbo = 0.2 from (0:inf);
    parameter real a2_turbo = 3.5 from (0:inf);
    parameter real fp2_turbo = 1.5e9 from (0:inf);
    parameter real vp2_turbo = 0.2 from (0:inf);
    parameter real vcm_turbo = 0.8;

    // input sense resistance and logic input transition width
    parameter real rin = 100 from (0:inf);
    parameter real vlogic = 0.02 from (0:inf);

    real wref, select, turbo_select, enable, supply, current;
    real zt, wn, q, vt, ith, a1, wp1, vp1, a2, wp2, vp2, vcm;
    real tia_out, pa1_out, pa2_out, differential;

    // TURBO's value where turbo_weight is 1, else FAST's and SLOW's blended
    analog function real blend;
        input turbo_weight, fast_weight, turbo_value, fast_value, slow_value;
        real turbo_weight, fast_weight, turbo_value, fast_value, slow_value;
        blend = turbo_weight * turbo_value
            + (1 - turbo_weight) * (fast_weight * fast_value + (1 - fast_weight) * slow_value);
    endfunction

    analog begin
        // ranges and enable, smooth in their inputs because the model has no events
        wref = `M_TWO_PI * 1e9;
        supply = V(vdd, vss);
        select = 0.5 * (1 + tanh((V(fast, vss) - supply / 2) / vlogic));
        turbo_select = 0.5 * (1 + tanh((V(turbo, vss) - supply / 2) / vlogic));
        enable = 0.5 * (1 + tanh((V(en, vss) - supply / 2) / vlogic));

        // blend the parameter sets, TURBO over FAST and SLOW
        zt = blend(turbo_select, select, zt_turbo, zt_fast, zt_slow);
        wn = `M_TWO_PI * blend(turbo_select, select, fn_turbo, fn_fast, fn_slow);
        q = blend(turbo_select, select, q_turbo, q_fast, q_slow);
        vt = blend(turbo_select, select, vt_turbo, vt_fast, vt_slow);
        ith = blend(turbo_select, select, ith_turbo, ith_fast, ith_slow);
        a1 = blend(turbo_select, select, a1_turbo, a1_fast, a1_slow);
        wp1 = `M_TWO_PI * blend(turbo_select, select, fp1_turbo, fp1_fast, fp1_slow);
        vp1 = blend(turbo_select, select, vp1_turbo, vp1_fast, vp1_slow);
        a2 = blend(turbo_select, select, a2_turbo, a2_fast, a2_slow);
        wp2 = `M_TWO_PI * blend(turbo_select, select, fp2_turbo, fp2_fast, fp2_slow);
        vp2 = blend(turbo_select, select, vp2_turbo, vp2_fast, vp2_slow);
        vcm = blend(turbo_select, select, vcm_turbo, vcm_fast, vcm_slow);

        // photocurrent sensed in rin, IN held near VSS
        I(in, vss) <+ V(in, vss) / rin;
        current = V(in, vss) / rin;

        // TIA with photodiode, Z_T / (1 - (f/f_n)^2 + j f/(f_n Q))
        // Each section is scaled by the fixed wref, so that every ddt has a
        // constant coefficient. A ddt divided by a range-dependent pole makes
        // OpenVAF add an implicit equation, whose Newton iteration diverged in
        // a transient once the output had settled (timestep too small).
        I(tia) <+ (V(tia) + V(tia_rate) / q - zt * current) * wn / wref + ddt(V(tia_rate)) / wref;
        I(tia_rate) <+ V(tia_rate) * wn / wref - ddt(V(tia)) / wref;

        // TIA limiter around the threshold
        tia_out = vt * tanh((V(tia) - zt * ith) / vt);

        // PA1 and PA2, each a gain, a pole and a limiter
        I(pa1) <+ (V(pa1) - a1 * tia_out) * wp1 / wref + ddt(V(pa1)) / wref;
        pa1_out = vp1 * tanh(V(pa1) / vp1);
        I(pa2) <+ (V(pa2) - a2 * pa1_out) * wp2 / wref + ddt(V(pa2)) / wref;
        pa2_out = vp2 * tanh(V(pa2) / vp2);

        // EN low drives the output to its negative limit
        differential = enable * pa2_out - (1 - enable) * vp2;
        V(outp, vss) <+ vcm + differential / 2;
        V(outn, vss) <+ vcm - differential / 2;
    end
endmodule
