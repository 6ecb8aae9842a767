`include "constants.vams"
`include "disciplines.vams"

module rectifier(rfp_re, rfp_im, rfn_re, rfn_im, out, vss);
    inout rfp_re, rfp_im, rfn_re, rfn_im, out, vss;
    electrical rfp_re, rfp_im, rfn_re, rfn_im, out, vss;

    parameter real k_drive = 0.9 from (0:inf);      // share of the pin amplitude across the switches
    parameter real v_on = 0.05;                     // conduction threshold
    parameter real g_on = 2e-3 from [0:inf);        // switch conductance per volt of gate drive
    parameter real v_gate = 0.45;                   // gate threshold of the switches
    parameter real v_soft = 0.05 from (0:inf);      // subthreshold slope of the switches
    parameter real g_shunt = 0 from [0:inf);
    parameter real c_in = 20e-15 from [0:inf);
    parameter real g_leak = 1e-9 from [0:inf);      // reverse leakage of the output

    localparam real omega = 2 * `M_PI * 915e6;
    localparam real v_floor = 1e-6;                 // keeps the amplitude and its derivative finite at zero drive

    real vd_re, vd_im, amplitude, vout, swing, drive, g_switch;
    real bias, ratio, theta, i_out, i_first, g_in;

    analog begin
        vd_re = V(rfp_re) - V(rfn_re);
        vd_im = V(rfp_im) - V(rfn_im);
        amplitude = sqrt(vd_re * vd_re + vd_im * vd_im + v_floor * v_floor);
        vout = V(out, vss);

        // SWITCH CONDUCTANCE
        swing = k_drive * amplitude;
        drive = 0.5 * (swing + vout);
        g_switch = g_on * v_soft * ln(1 + exp((drive - v_gate) / v_soft));

        // CONDUCTION ANGLE
        bias = vout + v_on;
        ratio = bias / swing;
        if (ratio >= 1)
            theta = 0;
        else if (ratio <= -1)
            theta = `M_PI;
        else
            theta = acos(ratio);

        // OUTPUT AND FUNDAMENTAL
        i_out = g_switch * (swing * sin(theta) - bias * theta) / `M_PI;
        i_first = g_switch * swing * (theta - sin(theta) * cos(theta)) / `M_PI;
        g_in = k_drive * i_first / amplitude + g_shunt;

        I(out, vss) <+ -i_out + g_leak * vout;
        I(rfp_re, rfn_re) <+ g_in * vd_re - omega * c_in * vd_im;
        I(rfp_im, rfn_im) <+ g_in * vd_im + omega * c_in * vd_re;
    end
endmodule
