// one lane, converter and segment driver: smooth limiter, a delay line of limiting rc sections,
// and separate pull-up and pull-down conductances that charge the segment load outside the module
`include "constants.vams"
`include "disciplines.vams"

module bedpam_lane(inp, inn, out, pd, vdd, vdrv, vss);
    inout inp, inn, out, pd, vdd, vdrv, vss;
    electrical inp, inn, out, pd, vdd, vdrv, vss;
    electrical line1, line2, line3, line4, line5, line6;

    parameter real offset = 0;
    parameter real vlin = 5e-3 from (0:inf);
    parameter real tau = 60e-12 from (0:inf);
    parameter real stage_gain = 3 from (0:inf);
    parameter real shift = 0 from (-1:1);
    parameter real width = 0.2 from (0:inf);
    parameter real i_up = 10e-3 from (0:inf);
    parameter real i_down = 10e-3 from (0:inf);
    parameter real v_knee = 0.3 from (0:inf);
    parameter real g_off = 1e-9 from (0:inf);

    real enable, up;

    analog begin
        // each section is normalised to 1 mS and limits its input, as an inverter stage does,
        // so that a chain long enough for the lane's delay keeps one-symbol pulses whole
        I(line1, vss) <+ 1e-3 * (V(line1, vss) - tanh((V(inp, inn) - offset) / vlin))
            + 1e-3 * tau * ddt(V(line1, vss));
        I(line2, vss) <+ 1e-3 * (V(line2, vss) - tanh(stage_gain * V(line1, vss)))
            + 1e-3 * tau * ddt(V(line2, vss));
        I(line3, vss) <+ 1e-3 * (V(line3, vss) - tanh(stage_gain * V(line2, vss)))
            + 1e-3 * tau * ddt(V(line3, vss));
        I(line4, vss) <+ 1e-3 * (V(line4, vss) - tanh(stage_gain * V(line3, vss)))
            + 1e-3 * tau * ddt(V(line4, vss));
        I(line5, vss) <+ 1e-3 * (V(line5, vss) - tanh(stage_gain * V(line4, vss)))
            + 1e-3 * tau * ddt(V(line5, vss));
        I(line6, vss) <+ 1e-3 * (V(line6, vss) - tanh(stage_gain * V(line5, vss)))
            + 1e-3 * tau * ddt(V(line6, vss));

        // power-down holds the segment low
        enable = 0.5 * (1 - tanh((V(pd, vss) - 0.5 * V(vdd, vss)) / 0.05));
        up = enable * 0.5 * (1 + tanh((V(line6, vss) - shift) / width));

        I(vdrv, out) <+ up * i_up * tanh(V(vdrv, out) / v_knee);
        I(out, vss) <+ (1 - up) * i_down * tanh(V(out, vss) / v_knee);
        I(out, vss) <+ g_off * V(out, vss);
    end
endmodule
