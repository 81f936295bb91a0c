// KARDIS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kardis(in, out);
    inout in, out;
    electrical in, out;
    electrical gate, sm, dm, sc, dc, sy, dy;

    // ports
    parameter real rin = 50.0 from (0:inf);
    parameter real rout = 50.0 from (0:inf);

    // A pole pair left at its default, a q near zero, passes the band flat.

    // input gain from the port to GATE
    parameter real gin = 1.0;

    // main branch: M1 and its cascode, current at X, behind a pole pair at fpm of quality qm
    parameter real a1m = 0.0;
    parameter real a2m = 0.0;
    parameter real a3m = 0.0;
    parameter real fpm = 1.0e9 from (0:inf);
    parameter real qm = 1.0e-4 from (0:inf);

    // CDS branch: stage 1 composed with the pair, current at X, behind a pole pair at fpc of quality qc
    parameter real a1c = 0.0;
    parameter real a2c = 0.0;
    parameter real a3c = 0.0;
    parameter real fpc = 1.0e9 from (0:inf);
    parameter real qc = 1.0e-4 from (0:inf);

    // transimpedance from X to the output, and its pole pair at fpo of quality qo
    parameter real rt = 0.0;
    parameter real fpo = 1.0e9 from (0:inf);
    parameter real qo = 1.0e-4 from (0:inf);

    // input-referred noise figure against a 50 ohm source
    parameter real nf = 0.0 from [0:inf);

    real vn2, xm, xc, im, ic, y;

    analog begin
        // matched input port
        I(in) <+ V(in) / rin;

        // input-referred noise, vn^2 = k T0 Rs (F - 1) at the port, T0 = 290 K
        vn2 = `P_K * 290.0 * rin * (pow(10.0, nf / 10.0) - 1.0);

        // GATE: v_g = gin (v_in + v_n)
        I(gate) <+ V(gate) - gin * V(in);
        I(gate) <+ white_noise(gin * gin * vn2, "input");

        // Each pole is a pole pair in the form of a tank, of frequency fp and quality q:
        //   H(s) = (s tau / q) / (1 + s tau / q + (s tau)^2), tau = 1 / (2 pi fp),
        // one at fp and none at DC. Its state x and d = tau dx/dt follow
        //   x + d / q + tau dd/dt = input, and its output is d / q.

        // main branch: M1 behind the input match, GATE's shape across the band
        I(dm) <+ V(dm) - ddt(V(sm)) / (2.0 * `M_PI * fpm);
        I(sm) <+ V(sm) + V(dm) / qm + ddt(V(dm)) / (2.0 * `M_PI * fpm) - V(gate);
        xm = V(dm) / qm;

        // CDS branch: the pair's gates, behind the input match and then stage 1's tank
        I(dc) <+ V(dc) - ddt(V(sc)) / (2.0 * `M_PI * fpc);
        I(sc) <+ V(sc) + V(dc) / qc + ddt(V(dc)) / (2.0 * `M_PI * fpc) - xm;
        xc = V(dc) / qc;

        // branch currents at X: i = a1 x + a2 x^2 + a3 x^3
        im = a1m * xm + a2m * xm * xm + a3m * xm * xm * xm;
        ic = a1c * xc + a2c * xc * xc + a3c * xc * xc * xc;

        // output pole pair, the drain's tank: y follows rt (i_m + i_c)
        I(dy) <+ V(dy) - ddt(V(sy)) / (2.0 * `M_PI * fpo);
        I(sy) <+ V(sy) + V(dy) / qo + ddt(V(dy)) / (2.0 * `M_PI * fpo) - rt * (im + ic);
        y = V(dy) / qo;

        // matched output port, v_out = y into rout
        I(out) <+ (V(out) - 2.0 * y) / rout;
    end
endmodule
