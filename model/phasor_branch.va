// One board part as a complex impedance between two phasor nodes.
`include "disciplines.vams"

module phasor_branch(a_re, a_im, b_re, b_im);
    inout a_re, a_im, b_re, b_im;
    electrical a_re, a_im, b_re, b_im;

    (*type="instance"*) parameter real r = 0 from [0:inf);   // series resistance (ohm)
    (*type="instance"*) parameter real x = 1;                // reactance at the carrier (ohm)

    real v_re, v_im, magnitude;

    analog begin
        v_re = V(a_re, b_re);
        v_im = V(a_im, b_im);
        magnitude = r * r + x * x;

        // I = V / (r + j x)
        I(a_re, b_re) <+ (r * v_re + x * v_im) / magnitude;
        I(a_im, b_im) <+ (r * v_im - x * v_re) / magnitude;
    end
endmodule
