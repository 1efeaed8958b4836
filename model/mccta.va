`include "constants.vams"
`include "disciplines.vams"

module mccta_va(y, x, z1, z2, z3, ref1, ref2);
    inout y, x, z1, z2, z3, ref1, ref2;
    electrical y, x, z1, z2, z3, ref1, ref2;
    // internal states, 1 V/A
    electrical xs, ix, iz, g1, g2;

    // follower parameters
    parameter real beta = 1.0 from (0:inf);
    parameter real tp_b = 0 from [0:inf);
    parameter real tz_b = 0 from [0:inf);
    parameter real rx = 30 from (0:inf);
    parameter real lx = 0 from [0:inf);
    parameter real gx = 0 from [0:inf);
    parameter real cx = 0 from [0:inf);
    // copy parameters
    parameter real alpha1 = 1.0 from (0:inf);
    parameter real alpha2 = 1.0 from (0:inf);
    parameter real alpha3 = 1.0 from (0:inf);
    parameter real tp_a = 0 from [0:inf);
    parameter real tz_a = 0 from [0:inf);
    // transconductor parameters
    parameter real gm1 = 500e-6 from (0:inf);
    parameter real gm2 = 500e-6 from (0:inf);
    parameter real gamma1 = 1.0 from (0:inf);
    parameter real gamma2 = 1.0 from (0:inf);
    parameter real cc1 = 0;
    parameter real tp_g1 = 0 from [0:inf);
    parameter real tz_g1 = 0 from [0:inf);
    parameter real tp_g2 = 0 from [0:inf);
    parameter real tz_g2 = 0 from [0:inf);
    // port parasitics
    parameter real gy = 0 from [0:inf);
    parameter real cy = 0 from [0:inf);
    parameter real gz1 = 0 from [0:inf);
    parameter real cz1 = 0 from [0:inf);
    parameter real gz2 = 0 from [0:inf);
    parameter real cz2 = 0 from [0:inf);
    parameter real gz3 = 0 from [0:inf);
    parameter real cz3 = 0 from [0:inf);

    // small-signal only, every voltage about ref2 (vcm)
    analog begin
        // follower: (1 + s tp_b) v_xs = beta (1 + s tz_b) v_y
        I(xs, ref2) <+ V(xs, ref2) + tp_b * ddt(V(xs, ref2)) - beta * (V(y, ref2) + tz_b * ddt(V(y, ref2)));
        // x's source impedance: (rx + s lx) i_x = v_xs - v_x
        I(ix, ref2) <+ rx * V(ix, ref2) + lx * ddt(V(ix, ref2)) - V(xs, x);
        I(x, ref2) <+ -V(ix, ref2) + gx * V(x, ref2) + cx * ddt(V(x, ref2));
        // copies: (1 + s tp_a) i_z = (1 + s tz_a) i_x
        I(iz, ref2) <+ V(iz, ref2) + tp_a * ddt(V(iz, ref2)) - (V(ix, ref2) + tz_a * ddt(V(ix, ref2)));
        I(z1, ref2) <+ -alpha1 * V(iz, ref2) + gz1 * V(z1, ref2) + cz1 * ddt(V(z1, ref2));
        I(z2, ref2) <+ -alpha2 * V(iz, ref2) + gz2 * V(z2, ref2) + cz2 * ddt(V(z2, ref2));
        I(z3, ref2) <+ -alpha3 * V(iz, ref2) + gz3 * V(z3, ref2) + cz3 * ddt(V(z3, ref2));
        // transconductor inputs after poles
        I(g1, ref2) <+ V(g1, ref2) + tp_g1 * ddt(V(g1, ref2)) - (V(z1, ref1) + tz_g1 * ddt(V(z1, ref1)));
        I(g2, ref2) <+ V(g2, ref2) + tp_g2 * ddt(V(g2, ref2)) - (V(z2, ref2) + tz_g2 * ddt(V(z2, ref2)));
        // gm1 couples z1 into ref1
        I(ref1, ref2) <+ -cc1 * ddt(V(z1, ref2));
        I(y, ref2) <+ gamma1 * gm1 * V(g1, ref2) + gamma2 * gm2 * V(g2, ref2) + gy * V(y, ref2) + cy * ddt(V(y, ref2));
    end
endmodule
