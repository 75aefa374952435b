// Cutsail envelope model, 2.45 GHz

`include "constants.vams"
`include "disciplines.vams"

module cutsail(in_p, in_n, out_p, out_n, lg, pd);
    inout in_p, in_n, out_p, out_n;
    input lg, pd;
    electrical in_p, in_n, out_p, out_n, lg, pd;

    // carrier, ports and control levels
    parameter real f0 = 2.45e9 from (0:inf);
    parameter real rin = 100 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);
    parameter real vsharp = 0.02 from (0:inf);

    // Voltage gain into a matched load and its phase lead, per mode, with u in V^2:
    //   ln G = a0 + a1 u + a2 u^2 - a3 ln(1 + c u^3)
    //   phi  = b0 + b1 u + b2 u^2 + b3 ln(1 + c u^3)
    // The u and u^2 terms carry the expansion, the logarithm the compression.
    parameter real hg_a0 = 1.45;
    parameter real hg_a1 = 0;
    parameter real hg_a2 = 0;
    parameter real hg_a3 = 0;
    parameter real hg_b0 = 0;
    parameter real hg_b1 = 0;
    parameter real hg_b2 = 0;
    parameter real hg_b3 = 0;
    parameter real hg_c = 0 from [0:inf);
    parameter real lg_a0 = 1.1;
    parameter real lg_a1 = 0;
    parameter real lg_a2 = 0;
    parameter real lg_a3 = 0;
    parameter real lg_b0 = 0;
    parameter real lg_b1 = 0;
    parameter real lg_b2 = 0;
    parameter real lg_b3 = 0;
    parameter real lg_c = 0 from [0:inf);

    real w0, v, q, u, low, on, a0, a1, a2, a3, b0, b1, b2, b3, c, knee, gain, phi, y;

    analog begin
        w0 = 2 * `M_PI * f0;

        // envelope, squared, from the input and its quadrature
        v = V(in_p, in_n);
        q = ddt(v) / w0;
        u = v * v + q * q;

        // lg above half the supply picks low gain, pd above it turns the output off
        low = 0.5 * (1 + tanh((V(lg) - 0.5 * vdd) / vsharp));
        on = 0.5 * (1 - tanh((V(pd) - 0.5 * vdd) / vsharp));
        a0 = hg_a0 + low * (lg_a0 - hg_a0);
        a1 = hg_a1 + low * (lg_a1 - hg_a1);
        a2 = hg_a2 + low * (lg_a2 - hg_a2);
        a3 = hg_a3 + low * (lg_a3 - hg_a3);
        b0 = hg_b0 + low * (lg_b0 - hg_b0);
        b1 = hg_b1 + low * (lg_b1 - hg_b1);
        b2 = hg_b2 + low * (lg_b2 - hg_b2);
        b3 = hg_b3 + low * (lg_b3 - hg_b3);
        c = hg_c + low * (lg_c - hg_c);

        // gain G(u) and AM-PM phi(u)
        knee = ln(1 + c * u * u * u);
        gain = on * exp(a0 + u * (a1 + u * a2) - a3 * knee);
        phi = b0 + u * (b1 + u * b2) + b3 * knee;
        y = gain * (v * cos(phi) + q * sin(phi));

        // matched ports: rin across the input, 2 y behind rout at the output
        I(in_p, in_n) <+ v / rin;
        I(out_p, out_n) <+ (V(out_p, out_n) - 2 * y) / rout;
    end
endmodule
