// KARDIS behavioural model

`include "constants.vams"
`include "disciplines.vams"

module kardis(in, out);
    inout in, out;
    electrical in, out;
    electrical gate, xm, xc, y;

    // ports
    parameter real rin = 50.0 from (0:inf);
    parameter real rout = 50.0 from (0:inf);

    // input gain from the port to GATE
    parameter real gin = 1.0;

    // main branch: M1 and its cascode, in-band current at X
    parameter real a1m = 0.0;
    parameter real a2m = 0.0;
    parameter real a3m = 0.0;
    parameter real fpm = 1.0e12 from (0:inf);

    // CDS branch: stage 1 composed with the pair, in-band current at X
    parameter real a1c = 0.0;
    parameter real a2c = 0.0;
    parameter real a3c = 0.0;
    parameter real fpc = 1.0e12 from (0:inf);

    // transimpedance from X to the output, and its pole
    parameter real rt = 0.0;
    parameter real fpo = 1.0e12 from (0:inf);

    // input-referred noise figure against a 50 ohm source
    parameter real nf = 0.0 from [0:inf);

    real vn2, im, ic;

    analog begin
        // matched input port
        I(in) <+ V(in) / rin;

        // input-referred noise, vn^2 = k T0 Rs (F - 1) at the port, T0 = 290 K
        vn2 = `P_K * 290.0 * rin * (pow(10.0, nf / 10.0) - 1.0);

        // GATE: v_g = gin (v_in + v_n)
        I(gate) <+ V(gate) - gin * V(in);
        I(gate) <+ white_noise(gin * gin * vn2, "input");

        // main pole: tau_m dx_m/dt + x_m = v_g
        I(xm) <+ V(xm) - V(gate);
        I(xm) <+ ddt(V(xm)) / (2.0 * `M_PI * fpm);

        // CDS pole, the stage-1 lag ahead of the pair: tau_c dx_c/dt + x_c = v_g
        I(xc) <+ V(xc) - V(gate);
        I(xc) <+ ddt(V(xc)) / (2.0 * `M_PI * fpc);

        // branch currents at X: i = a1 x + a2 x^2 + a3 x^3
        im = a1m * V(xm) + a2m * V(xm) * V(xm) + a3m * V(xm) * V(xm) * V(xm);
        ic = a1c * V(xc) + a2c * V(xc) * V(xc) + a3c * V(xc) * V(xc) * V(xc);

        // output pole: tau_o dy/dt + y = rt (i_m + i_c)
        I(y) <+ V(y) - rt * (im + ic);
        I(y) <+ ddt(V(y)) / (2.0 * `M_PI * fpo);

        // matched output port, v_out = y into rout
        I(out) <+ (V(out) - 2.0 * V(y)) / rout;
    end
endmodule
