// cocshaper behavioural model: three lossy integrators, output stage and baseline holder

`include "constants.vams"
`include "disciplines.vams"

module cocshaper_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;

    // internal states: uA in the stages and the mirror, V at the holder; o is a stage's
    // output, d and e its first and second derivatives times scale and scale^2, which
    // keeps them near the size of o (rshunt and the tolerances see every node)
    electrical o1, d1, e1, o2, d2, e2, o3, d3, e3, m, h;

    // Every default lies outside its parameter's own range, so a card that leaves a
    // parameter out stops the run ('Parameter ... is out of bounds!') instead of
    // running on a made-up value.

    // input stage: conductance into the regulated cascode at its resting level
    parameter real g_in = 0 from (0:inf);
    parameter real v_in = 0 from (0:inf);

    // each stage: i_out/i_in = gain / (1 + a1 s + a2 s^2 + a3 s^3), the lossy integrator
    // with its copy and forward poles (a1 is tau = C/G plus the copies' delays), and a gain
    // loss of compression (a share) at its own 500 fC peak output current peak (uA)
    parameter real gain1 = 0 from (0:inf);
    parameter real a1_1 = 0 from (0:inf);
    parameter real a2_1 = -1 from [0:inf);
    parameter real a3_1 = -1 from [0:inf);
    parameter real compression1 = 1 from (-1:1);
    parameter real peak1 = 0 from (0:inf);

    parameter real gain2 = 0 from (0:inf);
    parameter real a1_2 = 0 from (0:inf);
    parameter real a2_2 = -1 from [0:inf);
    parameter real a3_2 = -1 from [0:inf);
    parameter real compression2 = 1 from (-1:1);
    parameter real peak2 = 0 from (0:inf);

    parameter real gain3 = 0 from (0:inf);
    parameter real a1_3 = 0 from (0:inf);
    parameter real a2_3 = -1 from [0:inf);
    parameter real a3_3 = -1 from [0:inf);
    parameter real compression3 = 1 from (-1:1);
    parameter real peak3 = 0 from (0:inf);

    // output stage: current gain with the mirror's pole, into RL and its own capacitance
    parameter real gain_out = 0 from (0:inf);
    parameter real tau_mirror = -1 from [0:inf);
    parameter real compression_out = 1 from (-1:1);
    parameter real peak_out = 0 from (0:inf);
    parameter real r_out = 0 from (0:inf);
    parameter real c_out = -1 from [0:inf);

    // baseline holder: integrates out against the baseline, crossing at f_holder
    parameter real v_baseline = 0 from (0:inf);
    parameter real f_holder = 0 from (0:inf);

    localparam real scale = 100e-9;

    real i_det, y1, y2, y3, i_load, k_holder;

    analog begin
        // detector current drawn from in, in uA
        i_det = 1e6 * g_in * (v_in - V(in, vss));
        I(in, vss) <+ g_in * (V(in, vss) - v_in);

        // stages, each output y with its compression
        I(d1) <+ V(d1) - scale * ddt(V(o1));
        I(e1) <+ V(e1) - scale * ddt(V(d1));
        I(o1) <+ a3_1 / scale**2 * ddt(V(e1)) + a2_1 / scale**2 * V(e1) + a1_1 / scale * V(d1)
                + V(o1) - gain1 * i_det;
        y1 = V(o1) * (1 - compression1 * V(o1) / peak1);

        I(d2) <+ V(d2) - scale * ddt(V(o2));
        I(e2) <+ V(e2) - scale * ddt(V(d2));
        I(o2) <+ a3_2 / scale**2 * ddt(V(e2)) + a2_2 / scale**2 * V(e2) + a1_2 / scale * V(d2)
                + V(o2) - gain2 * y1;
        y2 = V(o2) * (1 - compression2 * V(o2) / peak2);

        I(d3) <+ V(d3) - scale * ddt(V(o3));
        I(e3) <+ V(e3) - scale * ddt(V(d3));
        I(o3) <+ a3_3 / scale**2 * ddt(V(e3)) + a2_3 / scale**2 * V(e3) + a1_3 / scale * V(d3)
                + V(o3) - gain3 * y2;
        y3 = V(o3) * (1 - compression3 * V(o3) / peak3);

        // output mirror, fed with the third stage's current less the holder's correction h
        i_load = y3 - V(h);
        I(m) <+ tau_mirror * ddt(V(m)) + V(m)
                - gain_out * i_load * (1 - compression_out * gain_out * i_load / peak_out);
        I(out, vss) <+ -1e-6 * V(m) + (V(out, vss) - v_baseline) / r_out
                       + c_out * ddt(V(out, vss));

        // holder: h integrates the output's distance from the baseline, and its loop
        // gain k_holder gain_out r_out crosses unity at f_holder
        k_holder = 2 * `M_PI * f_holder / (gain_out * 1e-6 * r_out);
        I(h) <+ ddt(V(h)) - k_holder * (V(out, vss) - v_baseline);
    end
endmodule
