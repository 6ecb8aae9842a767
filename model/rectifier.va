`include "constants.vams"
`include "disciplines.vams"

module rectifier(rfp_re, rfp_im, rfn_re, rfn_im, out, vss);
    inout rfp_re, rfp_im, rfn_re, rfn_im, out, vss;
    electrical rfp_re, rfp_im, rfn_re, rfn_im, out, vss;

    // SWITCH SHAPE
    parameter real k_drive = 1.5 from (0:inf);           // swing across the switches per volt of pin amplitude
    parameter real v_window = 0.88 from [0:inf);         // swing below which the conduction window closes
    parameter real v_gate = 0.55;                        // gate threshold of the switch pair
    parameter real v_soft = 0.066 from (0:inf);          // subthreshold slope of the overdrive
    parameter real k_vout = -0.39;                       // share of VOUT in the gate drive
    parameter real v_drop = -0.49;                       // offset of the switch voltage
    parameter real v_reverse = 0.99;                     // VOUT where reverse conduction sets in
    parameter real v_reverse_soft = 0.10 from (0:inf);

    // SCALES
    parameter real g_out = 4.8e-4;                       // output conductance per volt of overdrive
    parameter real g_reverse = 2.6e-4;
    parameter real g_in = 3.5e-4;                        // input conductance per volt of overdrive
    parameter real g_shunt = 1.7e-8;
    parameter real g_reverse_in = 3.7e-4;

    // INPUT CAPACITANCE
    parameter real c_in = 4.5e-15;
    parameter real tau_in = 3.1e-11;                     // capacitance per siemens of switch conductance
    parameter real tau_vout = -7.6e-12;                  // change of tau_in per volt of VOUT

    localparam real omega = 2 * `M_PI * 915e6;
    localparam real amplitude_floor = 1e-6;              // keeps the amplitude's derivative finite at zero drive
    localparam real window_soft = 0.01;                  // rounds the opening of the window
    localparam real g_floor = 1e-12;

    real vd_re, vd_im, amplitude, vout, swing;
    real opening, theta, drive, overdrive, bias, reverse;
    real i_switch, i_first, g_switch, g_total, c_total;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        vd_re = V(rfp_re) - V(rfn_re);
        vd_im = V(rfp_im) - V(rfn_im);
        amplitude = sqrt(vd_re * vd_re + vd_im * vd_im + amplitude_floor * amplitude_floor);
        vout = V(out, vss);
        swing = k_drive * amplitude;

        // CONDUCTION ANGLE
        // 1 - cos(theta), rounded where the swing reaches v_window; below it the window
        // closes exponentially, and the half-angle never exceeds pi/2
        opening = window_soft * softplus((1 - v_window / swing) / window_soft);
        if (opening < 1e-30)
            theta = 0;
        else
            theta = 2 * asin(min(1.0, sqrt(opening / 2)));

        // GATE OVERDRIVE
        drive = 0.5 * (swing + k_vout * vout);
        overdrive = v_soft * softplus((drive - v_gate) / v_soft);

        // SWITCH CURRENT
        // Average and in-phase fundamental of overdrive * (swing * cos(phi) - bias)
        // over the window, either sign
        bias = vout + v_drop;
        i_switch = overdrive * (swing * sin(theta) - bias * theta) / `M_PI;
        i_first = overdrive * (swing * (theta + sin(theta) * cos(theta)) - 2 * bias * sin(theta)) / `M_PI;
        g_switch = g_in * k_drive * i_first / amplitude;

        // REVERSE CONDUCTION
        // Only while the swing opens the window, so it vanishes with the drive
        reverse = v_reverse_soft * softplus((vout - v_reverse) / v_reverse_soft) * sin(theta);

        // PIN ADMITTANCE
        g_total = g_switch + g_shunt - g_reverse_in * reverse / amplitude;
        c_total = c_in + (tau_in + tau_vout * vout) * g_switch;

        I(out, vss) <+ -(g_out * i_switch - g_reverse * reverse) + g_floor * vout;
        I(rfp_re, rfn_re) <+ g_total * vd_re - omega * c_total * vd_im;
        I(rfp_im, rfn_im) <+ g_total * vd_im + omega * c_total * vd_re;
    end
endmodule
