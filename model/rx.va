// cml receiver: 100 ohm termination, tanh limiter with an output offset, one pole, output common mode
`include "constants.vams"
`include "disciplines.vams"

module bedpam_rx(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss, tap, state;

    parameter real r_term = 50 from (0:inf);
    parameter real c_tap = 1.8e-12 from (0:inf);
    parameter real gain = 3 from (0:inf);
    parameter real limit = 0.4 from (0:inf);
    parameter real offset = 0;
    parameter real pole = 3e9 from (0:inf);
    parameter real drop = 0.5;
    parameter real r_out = 10 from (0:inf);

    // the state node is normalised to 1 mS so that its capacitance is tau * 1 mS
    real target, tau;

    analog begin
        I(inp, tap) <+ V(inp, tap) / r_term;
        I(inn, tap) <+ V(inn, tap) / r_term;
        I(tap, vss) <+ c_tap * ddt(V(tap, vss));

        target = limit * tanh(gain * V(inp, inn) / limit) + offset;
        tau = 1 / (2 * `M_PI * pole);
        I(state, vss) <+ 1e-3 * (V(state, vss) - target) + 1e-3 * tau * ddt(V(state, vss));

        I(outp, vss) <+ (V(outp, vss) - (V(vdd, vss) - drop + V(state, vss) / 2)) / r_out;
        I(outn, vss) <+ (V(outn, vss) - (V(vdd, vss) - drop - V(state, vss) / 2)) / r_out;
    end
endmodule
