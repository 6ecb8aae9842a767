// Path switch on the envelope: gate-driven on-conductance while closed, leakage while open.
`include "disciplines.vams"

module path_switch(vrect2, vhp, close, vout, vss);
    inout vrect2, vhp, close, vout, vss;
    electrical vrect2, vhp, close, vout, vss;

    parameter real g_slope = 1.8e-3 from [0:inf);  // on-conductance per volt of gate drive (S/V)
    parameter real v_gate = 0.4;                   // VOUT at which the on-conductance vanishes (V)
    parameter real v_soft = 20e-3 from (0:inf);    // rounding of the gate drive near v_gate (V)
    parameter real g_off = 1e-9 from [0:inf);      // open switch (S)

    localparam real s_sharp = 0.01;                 // width of the state read as closed or open

    real drive, g_on, closed, g_path;

    analog begin
        drive = v_soft * ln(1 + limexp((V(vout, vss) - v_gate) / v_soft));
        g_on = g_slope * drive;
        // The gate moves only once the comparator's delay has run, as the driver's edge does
        closed = 0.5 * (1 + tanh((V(close, vss) - 0.5) / s_sharp));
        g_path = closed * g_on + g_off;
        I(vrect2, vhp) <+ g_path * V(vrect2, vhp);
    end
endmodule
