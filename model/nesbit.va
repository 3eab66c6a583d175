`include "disciplines.vams"
`include "constants.vams"

module nesbit(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical aop, aon;                 // input stage output
    electrical v1p, v1n, l2p, l2n, v3p, v3n, l4p, l4n;
    electrical xn;                       // the input stage's noise, across 1 Ohm

    // ---- input stage (input_block bench) ----
    parameter real a0 = 10.0 from (0:inf);        // gain from the EMF at 2 kHz, V/V
    parameter real fpole = 1e6 from (0:inf);      // its pole, Hz
    parameter real vlin = 1.0 from (0:inf);       // its output limit, V differential
    parameter real vos = 0.0;                     // input-referred offset, V
    parameter real nw = 0.0 from [0:inf);         // white noise, V^2/Hz, input-referred
    parameter real kf = 0.0 from [0:inf);         // 1/f noise, V^2/Hz at 1 Hz
    // ---- unit cell (gm_cell bench) ----
    parameter real gu = 20e-6 from (0:inf);       // differential transconductance, S
    parameter real go = 1e-8 from [0:inf);        // differential output conductance, S
    parameter real vl = 1.0 from (0:inf);         // linear range: f(v) = gu*vl*tanh(v/vl)
    parameter real en_cell = 0.0 from [0:inf);    // input-referred noise, V/rtHz
    // ---- banks (nl_ladder's c0 of each bank; capbank bench's kc at each code) ----
    parameter integer code = 3 from [0:7];
    parameter real c1 = 100e-12 from [0:inf);     // V1 p-n bank
    parameter real c2 = 10e-12 from [0:inf);      // V1-V3 bridge, a side
    parameter real cl2 = 100e-12 from [0:inf);    // VL2 p-n bank
    parameter real c3 = 100e-12 from [0:inf);     // V3 p-n bank
    parameter real c4 = 10e-12 from [0:inf);      // V3-V5 bridge, a side
    parameter real cl4 = 100e-12 from [0:inf);    // VL4 p-n bank
    parameter real c5 = 100e-12 from [0:inf);     // V5 p-n bank
    parameter real kc0 = 1.0 from (0:inf);        // bank capacitance / c0 at code 0
    parameter real kc1 = 1.4 from (0:inf);
    parameter real kc2 = 1.8 from (0:inf);
    parameter real kc3 = 2.2 from (0:inf);
    parameter real kc4 = 2.6 from (0:inf);
    parameter real kc5 = 3.0 from (0:inf);
    parameter real kc6 = 3.4 from (0:inf);
    parameter real kc7 = 3.8 from (0:inf);
    // ---- each node's capacitance to ground, a side, F ----
    parameter real cs1 = 0.0 from [0:inf);
    parameter real cs2 = 0.0 from [0:inf);
    parameter real cs3 = 0.0 from [0:inf);
    parameter real cs4 = 0.0 from [0:inf);
    parameter real cs5 = 0.0 from [0:inf);

    real kc, vx, va, vt, cpole, f_a, f_1, f_l2, f_3, f_l4, f_5, ncell;

    // the unit cell's large-signal transfer
    analog function real unit_cell;
        input v, g, lin;
        real v, g, lin;
        unit_cell = g * lin * tanh(v / lin);
    endfunction

    analog begin
        kc = (code == 0) ? kc0 : (code == 1) ? kc1 : (code == 2) ? kc2 : (code == 3) ? kc3 :
             (code == 4) ? kc4 : (code == 5) ? kc5 : (code == 6) ? kc6 : kc7;

        // ---- input stage ----
        I(xn) <+ V(xn);
        I(xn) <+ white_noise(nw, "input_white");
        I(xn) <+ flicker_noise(kf, 1.0, "input_flicker");
        vx = V(inp, inn) + vos + V(xn);
        vt = vlin * tanh(a0 * vx / vlin);
        // each side: 1 mS to half the target, and the capacitance that puts the pole at fpole
        cpole = 1e-3 / (2 * `M_PI * fpole);
        I(aop) <+ 1e-3 * (V(aop) - vt / 2) + cpole * ddt(V(aop));
        I(aon) <+ 1e-3 * (V(aon) + vt / 2) + cpole * ddt(V(aon));

        // ---- the cells' currents, each injected into a node's p side and drawn from its n side ----
        f_a = unit_cell(V(aop, aon), gu, vl);
        f_1 = unit_cell(V(v1p, v1n), gu, vl);
        f_l2 = unit_cell(V(l2p, l2n), gu, vl);
        f_3 = unit_cell(V(v3p, v3n), gu, vl);
        f_l4 = unit_cell(V(l4p, l4n), gu, vl);
        f_5 = unit_cell(V(outp, outn), gu, vl);
        I(v1n, v1p) <+ 2 * f_a - f_1 - f_l2;
        I(l2n, l2p) <+ f_1 - f_3;
        I(v3n, v3p) <+ f_l2 - f_l4;
        I(l4n, l4p) <+ f_3 - f_5;
        I(outn, outp) <+ f_l4 - f_5;

        // ---- output conductance: n cells a node, 1/(2 n go) from each side to ground ----
        I(v1p) <+ 8 * go * V(v1p);   I(v1n) <+ 8 * go * V(v1n);
        I(l2p) <+ 4 * go * V(l2p);   I(l2n) <+ 4 * go * V(l2n);
        I(v3p) <+ 4 * go * V(v3p);   I(v3n) <+ 4 * go * V(v3n);
        I(l4p) <+ 4 * go * V(l4p);   I(l4n) <+ 4 * go * V(l4n);
        I(outp) <+ 4 * go * V(outp); I(outn) <+ 4 * go * V(outn);

        // ---- banks at the trim code ----
        I(v1p, v1n) <+ kc * c1 * ddt(V(v1p, v1n));
        I(v1p, v3p) <+ kc * c2 * ddt(V(v1p, v3p));
        I(v1n, v3n) <+ kc * c2 * ddt(V(v1n, v3n));
        I(l2p, l2n) <+ kc * cl2 * ddt(V(l2p, l2n));
        I(v3p, v3n) <+ kc * c3 * ddt(V(v3p, v3n));
        I(v3p, outp) <+ kc * c4 * ddt(V(v3p, outp));
        I(v3n, outn) <+ kc * c4 * ddt(V(v3n, outn));
        I(l4p, l4n) <+ kc * cl4 * ddt(V(l4p, l4n));
        I(outp, outn) <+ kc * c5 * ddt(V(outp, outn));

        // ---- each node's capacitance to ground, a side ----
        I(v1p) <+ cs1 * ddt(V(v1p));   I(v1n) <+ cs1 * ddt(V(v1n));
        I(l2p) <+ cs2 * ddt(V(l2p));   I(l2n) <+ cs2 * ddt(V(l2n));
        I(v3p) <+ cs3 * ddt(V(v3p));   I(v3n) <+ cs3 * ddt(V(v3n));
        I(l4p) <+ cs4 * ddt(V(l4p));   I(l4n) <+ cs4 * ddt(V(l4n));
        I(outp) <+ cs5 * ddt(V(outp)); I(outn) <+ cs5 * ddt(V(outn));

        // ---- the cells' noise: n cells a node, each Gu*en_cell ----
        ncell = gu * gu * en_cell * en_cell;
        I(v1n, v1p) <+ white_noise(4 * ncell, "cells_v1");
        I(l2n, l2p) <+ white_noise(2 * ncell, "cells_l2");
        I(v3n, v3p) <+ white_noise(2 * ncell, "cells_v3");
        I(l4n, l4p) <+ white_noise(2 * ncell, "cells_l4");
        I(outn, outp) <+ white_noise(2 * ncell, "cells_v5");
    end
endmodule
