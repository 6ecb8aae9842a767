// Voltage detector on the envelope: two trips on VOUT, EN gated by DIS.
`include "disciplines.vams"

module detector(vout, dis, en, on, vss);
    inout vout, dis, en, on, vss;
    electrical vout, dis, en, on, vss;

    parameter real trip_up = 0.81;                   // VOUT at which EN rises (V)
    parameter real trip_down = 0.665;                // VOUT at which EN falls (V)
    parameter real delay = 1e-6 from (0:inf);        // state reaches one half after this (s)
    parameter real g_supply = 4e-9 from [0:inf);     // supply current per volt of VOUT (S)
    parameter real v_sharp = 2e-3 from (0:inf);      // width of the trip comparison (V)
    parameter real v_logic = 20e-3 from (0:inf);     // width of DIS read against VOUT/2

    localparam real s_sharp = 0.01;                   // width of the state read as on or off

    real state, active, trip, target, released, tau;

    analog function real level;
        input x, width;
        real x, width;
        level = 0.5 * (1 + tanh(x / width));
    endfunction

    analog begin
        tau = delay / ln(2);

        // DETECTOR STATE
        state = V(on, vss);
        active = level(state - 0.5, s_sharp);
        trip = trip_down + (trip_up - trip_down) * (1 - active);
        target = level(V(vout, vss) - trip, v_sharp);
        I(on, vss) <+ state - target + tau * ddt(state);

        // OUTPUT
        released = 1 - level(V(dis, vss) - 0.5 * V(vout, vss), v_logic);
        V(en, vss) <+ V(vout, vss) * active * released;

        // SUPPLY
        I(vout, vss) <+ g_supply * V(vout, vss);
    end
endmodule
