// dhole-biquad behavioural model, one instance per trim code

`include "constants.vams"
`include "disciplines.vams"

module dhole_biquad(vin, v1, v2);
    inout vin, v1, v2;
    electrical vin, v1, v2;
    electrical vi, ya, yb;

    // stage transconductance at the code, measured at tmeas (C)
    parameter real gm1 = 356e-6 from (0:inf);
    parameter real gm2 = 356e-6 from (0:inf);
    parameter real tc_gm1 = 0.0;
    parameter real tc_gm2 = 0.0;
    parameter real tmeas = 27.0;

    // delay of each stage's output current, as one pole
    parameter real tau1 = 0.0 from [0:inf);
    parameter real tau2 = 0.0 from [0:inf);

    // cubic term of a stage, i = gm*(x + k3*x^3) for small x
    parameter real k3 = 0.0;

    // source resistance, input gates and switches between vin and stage a
    parameter real gain_in = 1.0 from (0:inf);
    parameter real tau_in = 0.0 from [0:inf);

    // MIM and wiring from the netlist, transistor load from the small-signal run
    parameter real c1 = 4e-12 from (0:inf);
    parameter real c2 = 2e-12 from (0:inf);
    parameter real cc = 0.0 from [0:inf);
    parameter real cload1 = 0.0;
    parameter real cload2 = 0.0;

    // output conductance of each stage
    parameter real go1 = 0.0;
    parameter real go2 = 0.0;

    // test pair on v2, and the change of v2's capacitance in test mode
    // (Cpad switched off, the pair's own devices on)
    parameter real gtest = 0.0 from [0:inf);
    parameter real k3test = 0.0;
    parameter real ctest = 0.0;
    parameter integer test = 0 from [0:1];

    parameter real vcm = 0.9;

    (* desc = "natural frequency sqrt(gm1*gm2/(C1*C2))/(2*pi)", units = "Hz" *) real f0;
    (* desc = "quality factor of the node capacitances and transconductances" *) real q;

    real g1, g2, ctotal1, ctotal2, xa, xb, xt;

    // x + k*x^3 for small x; a compressing term is carried by tanh, whose cubic
    // term is the same, because the bare polynomial turns back and gives the
    // operating point false roots
    analog function real shaped;
        input x, k;
        real x, k, limit;
        begin
            if (k < 0.0) begin
                limit = sqrt(-1.0 / (3.0 * k));
                shaped = limit * tanh(x / limit);
            end else
                shaped = x + k * x * x * x;
        end
    endfunction

    analog begin
        // transconductance against temperature
        g1 = gm1 * (1.0 + tc_gm1 * ($temperature - `P_CELSIUS0 - tmeas));
        g2 = gm2 * (1.0 + tc_gm2 * ($temperature - `P_CELSIUS0 - tmeas));

        // node capacitances
        ctotal1 = c1 + cload1;
        ctotal2 = c2 + cload2 + test * ctest;
        f0 = sqrt(g1 * g2 / ((ctotal1 + cc) * (ctotal2 + cc))) / (2.0 * `M_PI);
        q = sqrt(g1 * (ctotal2 + cc) / (g2 * (ctotal1 + cc)));

        // input network, its output taken from vcm
        I(vi) <+ V(vi) - gain_in * (V(vin) - vcm);
        I(vi) <+ ddt(tau_in * V(vi));

        // stage a: vi - v2 into C1
        xa = V(vi) - (V(v2) - vcm);
        I(ya) <+ V(ya) - shaped(xa, k3);
        I(ya) <+ ddt(tau1 * V(ya));
        I(v1) <+ -g1 * V(ya);

        // stage b: v1 - v2 into C2
        xb = V(v1) - V(v2);
        I(yb) <+ V(yb) - shaped(xb, k3);
        I(yb) <+ ddt(tau2 * V(yb));
        I(v2) <+ -g2 * V(yb);

        // capacitors and output conductance
        I(v1) <+ ddt(ctotal1 * V(v1)) + go1 * (V(v1) - vcm);
        I(v2) <+ ddt(ctotal2 * V(v2)) + go2 * (V(v2) - vcm);
        I(v1, v2) <+ ddt(cc * V(v1, v2));

        // test pair, a negative conductance that compresses
        xt = V(v2) - vcm;
        I(v2) <+ -test * gtest * shaped(xt, k3test);
    end
endmodule
