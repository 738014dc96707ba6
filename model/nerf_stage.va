// One nested reactive feedback stage, after section III of the NeRF paper.

`include "constants.vams"
`include "disciplines.vams"

module nerf_stage(rf_in, rf_out, col, bias, vss);
    inout rf_in, rf_out, col, bias, vss;
    electrical rf_in, rf_out, col, bias, vss;
    electrical b, bi, x, lf_tap, sub, envelope;

    // NETWORK
    parameter real ci = 200f from (0:inf);      // input capacitor
    parameter real cmu = 50f from (0:inf);      // feedback capacitor with the base-collector capacitance
    parameter real co = 300f from (0:inf);      // output capacitor
    parameter real lf = 0.27n from (0:inf);     // series inductor between the ports
    parameter real q = 15 from (0:inf);         // its Q at f0
    parameter real f0 = 40G from (0:inf);
    parameter real cin = 0 from [0:inf);        // port wiring
    parameter real cout = 0 from [0:inf);

    // DEVICE
    parameter real cpi = 100f from (0:inf);     // base-emitter capacitance
    parameter real gpi = 0 from [0:inf);        // base-emitter loss
    parameter real rb = 5 from (0:inf);         // base stoppers and base resistance
    parameter real gb = 0 from [0:inf);         // ballasts to the bias node, grounded at RF
    parameter real tau = 0 from [0:inf);        // transconductance delay
    parameter real ccs = 100f from (0:inf);     // collector-substrate capacitance
    parameter real rcs = 20 from (0:inf);       // substrate resistance
    parameter real gm1 = 0.2 from (0:inf);      // A/V
    parameter real gm2 = 0;                     // A/V^2
    parameter real gm3 = 0;                     // A/V^3
    parameter real dc1 = 0 from [0:inf);        // A/V, DC rise on the amplitude of v
    parameter real dc2 = 0 from [0:inf);        // A/V^2
    parameter real tenv = 100p from (0:inf);    // envelope time constant, four periods at f0
    parameter real vfloor = 1m from (0:inf);    // keeps the amplitude's slope finite at rest
    parameter real i0 = 10m from [0:inf);       // quiescent collector current
    parameter real rbias = 1k from (0:inf);     // DC load of the bias feed

    real rloss, v, vpeak, amplitude;

    analog begin
        rloss = `M_TWO_PI * f0 * lf / q;

        // NETWORK
        I(rf_in, b) <+ ci * ddt(V(rf_in, b));
        I(b, col) <+ cmu * ddt(V(b, col));
        I(col, rf_out) <+ co * ddt(V(col, rf_out));
        V(rf_in, lf_tap) <+ lf * ddt(I(rf_in, lf_tap));
        I(lf_tap, rf_out) <+ V(lf_tap, rf_out) / rloss;
        I(rf_in, vss) <+ cin * ddt(V(rf_in, vss));
        I(rf_out, vss) <+ cout * ddt(V(rf_out, vss));

        // DEVICE
        I(b, bi) <+ V(b, bi) / rb;
        I(b, vss) <+ gb * V(b, vss);
        I(bi, vss) <+ cpi * ddt(V(bi, vss)) + gpi * V(bi, vss);
        I(col, sub) <+ ccs * ddt(V(col, sub));
        I(sub, vss) <+ V(sub, vss) / rcs;

        // x follows bi with the delay tau, through a unit conductance that loads nothing.
        I(x, vss) <+ V(x, vss) - V(bi, vss) + tau * ddt(V(x, vss));

        // COLLECTOR CURRENT
        // v is the base-emitter voltage behind the Ci-Cpi divider, so seen from the stage input
        // each coefficient is scaled by (Ci/(Ci+Cpi))^k, as in (11). Past the cubic's peak v is
        // held, so the fundamental saturates instead of turning back.
        v = V(x, vss);

        // DC RISE
        // The envelope node holds the mean of v^2 before the clamp, so the supply current keeps
        // rising with drive after the fundamental has saturated.
        I(envelope, vss) <+ V(envelope, vss) - v * v + tenv * ddt(V(envelope, vss));
        amplitude = sqrt(2 * max(V(envelope, vss), 0) + vfloor * vfloor) - vfloor;
        I(col, vss) <+ dc1 * amplitude + dc2 * amplitude * amplitude;

        if (gm3 < 0) begin
            vpeak = sqrt(gm1 / (-3 * gm3));
            v = min(max(v, -vpeak), vpeak);
        end
        I(col, vss) <+ i0 + gm1 * v + gm2 * v * v + gm3 * v * v * v;

        // BIAS FEED
        I(bias, vss) <+ V(bias, vss) / rbias;
    end
endmodule
