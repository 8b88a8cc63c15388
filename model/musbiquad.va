`include "constants.vams"
`include "disciplines.vams"

module musbiquad(vdd, vss, in, vcm, iref, en, code4, code3, code2, code1, code0, lp, bp);
    inout vdd, vss;
    input in, vcm, iref, en, code4, code3, code2, code1, code0;
    output lp, bp;
    electrical vdd, vss, in, vcm, iref, en, code4, code3, code2, code1, code0, lp, bp;

    // each internal node holds one state, written as a current into 1 ohm so
    // that its potential is the state. bias runs from 0 to 1 and sensed is the
    // input in volts. the signal currents (input_current, core_input, band, low, lp_current,
    // bp_current) are held as current times 100 kohm, so 10 ua reads 1 v.
    electrical bias, sensed, input_current, core_input, band, low, lp_current, bp_current;

    // loop at code_ref, f0 = 1 mhz and q = 0.707
    parameter real tau1 = 112.54e-9 from (0:inf);
    parameter real tau2 = 225.08e-9 from (0:inf);

    // tuning
    parameter real code_ref = 16 from [0:31];
    parameter real n0 = 2 from (0:inf);
    parameter real alpha = 0.5 from [0:inf);
    parameter real code_width = 0.1 from (0:inf);

    // gains, unity passband for gm_in*k_core*r_out = 1
    parameter real k_core = 1;
    parameter real k_bp = 1;
    parameter real gm_in = 10e-6;
    parameter real a2 = 0;
    parameter real a3 = -0.05;
    parameter real r_out = 100e3;

    // excess phase of the input stage, the core and the output stage
    // the defaults leave f0 and q at those of tau1 and tau2
    parameter real tau_in = 2e-9 from [0:inf);
    parameter real t_core = 0 from [0:inf);
    parameter real tau_out = 5e-9 from [0:inf);
    parameter real tau_out_zero = 0 from [0:inf);

    // outputs
    parameter real vos = 0;
    parameter real vos_bp = 0;
    parameter real voff = 2.62;
    parameter real r_o = 50 from (0:inf);

    // noise, near the transistors' 0.8 mv rms on lp from 1 khz to 2 mhz
    parameter real vn_white = 4.4e-13 from [0:inf);
    parameter real vn_flicker = 1.6e-8 from [0:inf);
    parameter real vn_out = 1e-14 from [0:inf);

    // power-down, supply and reference
    parameter real tau_wake = 0.56e-6 from (0:inf);
    parameter real en_width = 0.1 from (0:inf);
    parameter real i_active = 273.6e-6 from [0:inf);
    parameter real i_off = 2.63e-9 from [0:inf);
    parameter real r_ref = 200e3 from (0:inf);

    real half, enable, code, speed, vd, drive, lp_target, bp_target;

    analog function real level;
        input voltage, threshold, width;
        real voltage, threshold, width;
        level = 0.5 * (1 + tanh((voltage - threshold) / width));
    endfunction

    analog begin
        half = V(vdd, vss) / 2;

        // wake-up
        enable = level(V(en, vss), half, en_width);
        I(bias) <+ tau_wake * ddt(V(bias)) + V(bias) - enable;

        // tuning code
        code = 16 * level(V(code4, vss), half, code_width)
             + 8 * level(V(code3, vss), half, code_width)
             + 4 * level(V(code2, vss), half, code_width)
             + 2 * level(V(code1, vss), half, code_width)
             + level(V(code0, vss), half, code_width);
        speed = pow((code + n0) / (code_ref + n0), alpha);

        // input noise, added to vd ahead of the input stage
        vd = V(in, vcm);
        I(sensed) <+ V(sensed) - vd;
        I(sensed) <+ white_noise(vn_white, "input_white");
        I(sensed) <+ flicker_noise(vn_flicker, 1, "input_flicker");

        // input stage
        drive = 100e3 * gm_in * (V(sensed) + a2 * pow(V(sensed), 2) + a3 * pow(V(sensed), 3));
        I(input_current) <+ tau_in * ddt(V(input_current)) + V(input_current) - drive;

        // the core's excess delay, as a first-order all-pass: a pole in its
        // place would also take magnitude, which the core's response does not
        I(core_input) <+ 0.5 * t_core * ddt(V(core_input)) + V(core_input)
                       - V(input_current) + 0.5 * t_core * ddt(V(input_current));

        // khn loop, relaxing to zero while powered down
        // the code divides both time constants by speed. speed multiplies the
        // right-hand sides instead, because a factor on ddt that depends on
        // the pins makes openvaf add an implicit equation holding dv/dt.
        I(band) <+ tau1 * ddt(V(band))
                 - speed * (V(bias) * (k_core * V(core_input) - V(band) - V(low)) - (1 - V(bias)) * V(band));
        I(low) <+ tau2 * ddt(V(low))
                - speed * (V(bias) * V(band) - (1 - V(bias)) * V(low));

        // output stages
        // a pole and a zero each: the input current also reaches the output
        // through r_out directly, so the response flattens above the loop's band
        I(lp_current) <+ tau_out * ddt(V(lp_current)) + V(lp_current) - V(low) - tau_out_zero * ddt(V(low));
        I(bp_current) <+ tau_out * ddt(V(bp_current)) + V(bp_current)
                       - k_bp * (V(band) + tau_out_zero * ddt(V(band)));

        lp_target = V(bias) * (V(vcm, vss) + vos + r_out * V(lp_current) / 100e3) + (1 - V(bias)) * voff;
        bp_target = V(bias) * (V(vcm, vss) + vos_bp + r_out * V(bp_current) / 100e3) + (1 - V(bias)) * voff;
        I(lp, vss) <+ (V(lp, vss) - lp_target) / r_o;
        I(bp, vss) <+ (V(bp, vss) - bp_target) / r_o;
        I(lp, vss) <+ white_noise(vn_out / (r_o * r_o), "output_white");

        // supply and reference
        I(vdd, vss) <+ i_off + V(bias) * (i_active - i_off);
        I(vdd, iref) <+ V(vdd, iref) / r_ref;
    end
endmodule
