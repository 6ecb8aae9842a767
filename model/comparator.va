// Path comparator on the envelope: trimmed turn-off threshold, hysteresis and delay.
`include "disciplines.vams"

module comparator(vrect2, vout, en, trimp0, trimp1, trimp2, trimn0, trimn1, trimn2, close, vss);
    inout vrect2, vout, en, trimp0, trimp1, trimp2, trimn0, trimn1, trimn2, close, vss;
    electrical vrect2, vout, en, trimp0, trimp1, trimp2, trimn0, trimn1, trimn2, close, vss;

    parameter real th0 = 10e-3;                      // turn-off threshold at code 0 (V)
    parameter real step = 7e-3;                      // threshold change per code (V)
    parameter real hysteresis = 20e-3 from [0:inf);  // turn-on above turn-off (V)
    parameter real delay = 250e-9 from (0:inf);      // state reaches one half after this (s)
    parameter real i_supply = 170e-9 from [0:inf);   // enabled core from VOUT, IREF excluded (A)
    parameter real v_sharp = 1e-3 from (0:inf);      // width of the threshold comparison (V)
    parameter real v_logic = 20e-3 from (0:inf);     // width of a logic input read against VOUT/2

    localparam real s_sharp = 0.01;                   // width of the state read as closed or open

    real half, code, th_off, enabled, state, closed, overdrive, target, tau;

    analog function real level;
        input x, width;
        real x, width;
        level = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        half = 0.5 * V(vout, vss);
        tau = delay / ln(2);

        // SIGNED TRIM CODE
        code = level(V(trimp0, vss) - half, v_logic)
             + 2 * level(V(trimp1, vss) - half, v_logic)
             + 4 * level(V(trimp2, vss) - half, v_logic)
             - level(V(trimn0, vss) - half, v_logic)
             - 2 * level(V(trimn1, vss) - half, v_logic)
             - 4 * level(V(trimn2, vss) - half, v_logic);
        th_off = th0 + step * code;

        // SWITCH STATE
        // An open switch needs the turn-on threshold and a closed one only the turn-off
        // threshold. The threshold moves only as the state passes one half, so the
        // hysteresis does not pull the trip ahead of its threshold.
        enabled = level(V(en, vss) - half, v_logic);
        state = V(close, vss);
        closed = level(state - 0.5, s_sharp);
        overdrive = V(vrect2, vout) - th_off - hysteresis * (1 - closed);
        target = enabled * level(overdrive, v_sharp);
        I(close, vss) <+ state - target + tau * ddt(state);

        // SUPPLY
        I(vout, vss) <+ i_supply * enabled;
    end
endmodule
