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
    // bp_current) are held as current times 100 kohm, so 10 ua reads 1 v. lp_drive and bp_drive
    // are the output stages' replica level in volts, lp_rate and bp_rate their loops' second
    // states, and supply_lag, ripple and ripple_rate the supply term's three states.
    electrical bias, sensed, input_current, core_input, band, low, lp_current, bp_current;
    electrical lp_drive, bp_drive, lp_rate, bp_rate, supply_lag, ripple, ripple_rate;
    electrical lp_shunt, bp_shunt, lp_class, bp_class;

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

    // excess phase of the input stage with the core, and of the output stage.
    // the defaults leave f0 and q at those of tau1 and tau2
    parameter real t_core = 0 from [0:inf);
    parameter real tau_out_zero = 0 from [0:inf);

    // output stage loop, replica level over target: 1/(1 + loop_a1 s + loop_a2 s^2)
    parameter real loop_a1 = 50e-9 from (0:inf);
    parameter real loop_a2 = 1e-15 from (0:inf);

    // outputs
    parameter real vos = 0;
    parameter real vos_bp = 0;
    parameter real r_off = 1e9 from (0:inf);
    parameter real v_off = 0;

    // pin driver: a follower whose current a shunt loop holds. the pin's
    // impedance is (r_dc + r_follow s tau_shunt)/(1 + s tau_shunt) beside c_pin
    parameter real r_dc = 20 from (0:inf);
    parameter real r_follow = 3e3 from (0:inf);
    parameter real tau_shunt = 200e-9 from (0:inf);
    parameter real c_pin = 0.3e-12 from [0:inf);
    // the driver's class-ab current i_class: the follower's current can fall
    // by at most i_class, and the drive's current grows as i_class sinh(drive/i_class).
    // it is set apart at the pin's two levels v_class_low and v_class_high,
    // and taken between them on a log scale by the replica level
    parameter real i_class_low = 3e-6 from (0:inf);
    parameter real i_class_high = 3e-6 from (0:inf);
    parameter real v_class_low = 1.3;
    parameter real v_class_high = 2.3;

    // class-ab limits: the pull-up delivers i_pull (1 + pull_slope u) (1 - exp(-u/pull_knee))
    // with u = vdd - pull_headroom - v,
    // the shunt sinks k_sink d^2/(1 + d/v_sink_sat) with d = v - v_sink
    parameter real i_pull = 10e-3 from (0:inf);
    parameter real pull_headroom = 0;
    parameter real pull_knee = 1 from (0:inf);
    parameter real pull_slope = 0 from [0:inf);
    parameter real k_sink = 10e-3 from (0:inf);
    parameter real v_sink = 0.85;
    parameter real v_sink_sat = 0.5 from (0:inf);

    // replica loop's slew and the adc's kick on it
    parameter real slew_rate = 3e6 from (0:inf);
    parameter real kick_share = 0.05 from [0:1);

    // supply term, lp per volt of vdd away from vdd_ref:
    // (1 + tau_zero s)/(1 + tau_pole s) (b0 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2)
    parameter real vdd_ref = 3.3;
    parameter real supply_tau_zero = 0;
    parameter real supply_tau_pole = 1e-9 from (0:inf);
    parameter real supply_b0 = 0;
    parameter real supply_b1 = 0;
    parameter real supply_b2 = 0;
    parameter real supply_a1 = 1e-9 from (0:inf);
    parameter real supply_a2 = 1e-18 from (0:inf);
    // the output stage's own, a current g_supply + s c_supply per volt into each pin
    parameter real g_supply = 0;
    parameter real c_supply = 0;

    // noise, near the transistors' 0.8 mv rms on lp from 1 khz to 2 mhz
    parameter real vn_white = 4.4e-13 from [0:inf);
    parameter real vn_flicker = 1.6e-8 from [0:inf);
    parameter real vn_out = 1e-14 from [0:inf);

    // power-down, supply and reference. the bias lines wake with tau_wake,
    // the core core_delay after the en edge within about core_rise
    parameter real tau_wake = 0.4e-6 from (0:inf);
    parameter real core_delay = 1.9e-6 from (0:inf);
    parameter real core_rise = 0.1e-6 from (0:inf);
    parameter real en_width = 0.1 from (0:inf);
    parameter real i_active = 273.6e-6 from [0:inf);
    parameter real i_off = 2.63e-9 from [0:inf);
    parameter real r_ref = 200e3 from (0:inf);

    real half, enable, awake, core_threshold, core_width, code, speed, vd, drive, lp_target, bp_target, ripple_input, supply_scale, supply_drive;
    real pull_top, drive_top, wall, loop_scale, lp_input, bp_input;
    real lp_class_current, bp_class_current, lp_scale, bp_scale, lp_error, bp_error, lp_given, bp_given;
    real lp_pull, bp_pull, lp_sink, bp_sink, lp_top, bp_top, lp_bottom, bp_bottom, lp_delivered, bp_delivered;

    // soft max(x, 0) of width w, written so that exp cannot overflow
    analog function real ramp;
        input x, w;
        real x, w;
        ramp = max(x, 0) + w * ln(1 + exp(-abs(x) / w));
    endfunction

    // error that the drive integrates, at most span. the small linear part keeps
    // newton moving where the tanh is flat, and adds under 5 % to the slew rate
    // for an error of a volt
    analog function real slewed;
        input error, span;
        real error, span;
        slewed = span * tanh(error / span) + 1e-3 * error;
    endfunction

    // x held between low and high
    analog function real clip;
        input x, low, high, w;
        real x, low, high, w;
        clip = x - ramp(x - high, w) + ramp(low - x, w);
    endfunction

    // the pin's current, with a small slope beyond the limits for the same reason
    analog function real limited;
        input x, low, high, w;
        real x, low, high, w;
        limited = clip(x, low, high, w) + 1e-6 * x;
    endfunction

    // current that the pull-up with its top at top delivers at v
    analog function real pull_limit;
        input v, top, current, knee, slope, w;
        real v, top, current, knee, slope, w;
        pull_limit = current * (1 + slope * ramp(top - v, w)) * (1 - exp(-ramp(top - v, w) / knee));
    endfunction

    // current that the shunt sinks at v, square law with velocity saturation
    analog function real sink_limit;
        input v, threshold, k, saturation, w;
        real v, threshold, k, saturation, w;
        real overdrive;
        begin
            overdrive = ramp(v - threshold, w);
            sink_limit = k * overdrive * overdrive / (1 + overdrive / saturation);
        end
    endfunction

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

        // the core turns on where the bias has risen for core_delay, over
        // about core_rise. the level is scaled to reach exactly 1 with the
        // bias, so that it leaves no loss in the loop once awake
        core_threshold = 1 - exp(-core_delay / tau_wake);
        core_width = (1 - core_threshold) * core_rise / tau_wake;
        awake = level(V(bias), core_threshold, core_width) / level(1, core_threshold, core_width);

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
        I(input_current) <+ V(input_current) - drive;

        // excess delay of the input stage with the core, as a first-order
        // all-pass: a pole in its place would also take magnitude, which
        // their response does not. it scales with the core's time constants
        I(core_input) <+ 0.5 * t_core * ddt(V(core_input)) + speed * (V(core_input) - V(input_current))
                       + 0.5 * t_core * ddt(V(input_current));

        // khn loop, relaxing to zero while powered down
        // the code divides both time constants by speed. speed multiplies the
        // right-hand sides instead, because a factor on ddt that depends on
        // the pins makes openvaf add an implicit equation holding dv/dt.
        I(band) <+ tau1 * ddt(V(band))
                 - speed * (awake * (k_core * V(core_input) - V(band) - V(low)) - (1 - awake) * V(band));
        I(low) <+ tau2 * ddt(V(low))
                - speed * (awake * V(band) - (1 - awake) * V(low));

        // output stages
        // the output stage's zero here, its loop's poles below
        I(lp_current) <+ V(lp_current) - V(low) - tau_out_zero * ddt(V(low));
        I(bp_current) <+ V(bp_current) - k_bp * (V(band) + tau_out_zero * ddt(V(band)));

        // supply term: a lead-lag, then the biquadratic
        I(supply_lag) <+ supply_tau_pole * ddt(V(supply_lag)) + V(supply_lag) - (V(vdd, vss) - vdd_ref);
        ripple_input = V(supply_lag) + supply_tau_zero / supply_tau_pole * (V(vdd, vss) - vdd_ref - V(supply_lag));

        supply_scale = sqrt(supply_a2);
        I(ripple) <+ supply_scale * ddt(V(ripple)) - V(ripple_rate);
        I(ripple_rate) <+ supply_a2 / supply_scale * ddt(V(ripple_rate)) + supply_a1 / supply_scale * V(ripple_rate)
                        + V(ripple) - ripple_input;
        supply_drive = supply_b0 * V(ripple) + supply_b1 / supply_scale * V(ripple_rate)
                     + supply_b2 / supply_a2 * (ripple_input - V(ripple) - supply_a1 / supply_scale * V(ripple_rate));

        lp_target = V(vcm, vss) + vos + r_out * V(lp_current) / 100e3 + supply_drive;
        bp_target = V(vcm, vss) + vos_bp + r_out * V(bp_current) / 100e3;

        // output stages: a loop that brings the replica level to the target,
        // slewing at slew_rate, and a pin driver outside it. the pin's fall
        // under the adc's kick reaches the loop only through the follower's
        // gate, as kick_share of the pin's step against the replica.
        // powered down, the replica level follows the pin and the pin is left
        // open, and the loop wakes with the bias.
        // the loop's rails are ten times as stiff as the loop
        wall = 10;
        drive_top = V(vdd, vss);
        loop_scale = sqrt(loop_a2);
        lp_input = V(bias) * lp_target + (1 - V(bias)) * V(lp, vss);
        bp_input = V(bias) * bp_target + (1 - V(bias)) * V(bp, vss);

        I(lp_drive) <+ loop_scale * ddt(V(lp_drive)) - kick_share * loop_scale * ddt(V(lp, vss) - V(lp_drive))
            - V(bias) * slewed(V(lp_rate), slew_rate * loop_scale) - (1 - V(bias)) * (V(lp, vss) - V(lp_drive))
            + (ramp(V(lp_drive) - drive_top, 1e-3) - ramp(-V(lp_drive), 1e-3)) * wall;
        I(lp_rate) <+ loop_a2 / loop_scale * ddt(V(lp_rate)) + loop_a1 / loop_scale * V(lp_rate)
            + V(lp_drive) - lp_input;
        I(bp_drive) <+ loop_scale * ddt(V(bp_drive)) - kick_share * loop_scale * ddt(V(bp, vss) - V(bp_drive))
            - V(bias) * slewed(V(bp_rate), slew_rate * loop_scale) - (1 - V(bias)) * (V(bp, vss) - V(bp_drive))
            + (ramp(V(bp_drive) - drive_top, 1e-3) - ramp(-V(bp_drive), 1e-3)) * wall;
        I(bp_rate) <+ loop_a2 / loop_scale * ddt(V(bp_rate)) + loop_a1 / loop_scale * V(bp_rate)
            + V(bp_drive) - bp_input;

        // pin drivers. the drive is the pin's drop below the replica level
        // less r_dc times the shunt's current, and the pin gets
        // i_class sinh(drive/i_class), whose rails are where this reaches the
        // class-ab limits. the shunt integrates the follower's share over
        // tau_shunt, a share that can fall by at most i_class and rises
        // exponentially, as a follower in weak inversion does. drive and shunt
        // are held as current times r_follow, so that they read in volts.
        // the drive over i_class is a node of its own, because newton judges
        // convergence by node voltages: the pin alone, within its 2 mV
        // tolerance, can be far from the current that the drive asks for
        pull_top = V(vdd, vss) - pull_headroom;

        lp_class_current = exp(ln(i_class_low) + (ln(i_class_high) - ln(i_class_low))
            * clip((V(lp_drive) - v_class_low) / (v_class_high - v_class_low), 0, 1, 0.02));
        lp_scale = r_follow * lp_class_current;
        lp_pull = pull_limit(V(lp, vss), pull_top, i_pull, pull_knee, pull_slope, 0.02);
        lp_sink = sink_limit(V(lp, vss), v_sink, k_sink, v_sink_sat, 0.02);
        lp_top = lp_scale * asinh(lp_pull / lp_class_current);
        lp_bottom = -lp_scale * asinh(lp_sink / lp_class_current);
        lp_error = V(lp_drive) - r_dc / r_follow * V(lp_shunt) - V(lp, vss);
        lp_given = lp_scale * (1 - exp(-clip(lp_error / lp_scale, -20, 20, 0.05)));
        I(lp_shunt) <+ tau_shunt * ddt(V(lp_shunt)) - V(bias) * lp_given + (1 - V(bias)) * V(lp_shunt)
            + (ramp(V(lp_shunt) - lp_top, 0.05 * lp_scale) - ramp(lp_bottom - V(lp_shunt), 0.05 * lp_scale)) * wall;
        I(lp_class) <+ V(lp_class) - clip(lp_error + V(lp_shunt), lp_bottom, lp_top, 0.05 * lp_scale)
            / lp_scale;
        lp_delivered = lp_class_current * sinh(clip(V(lp_class), lp_bottom / lp_scale - 1, lp_top / lp_scale + 1, 0.05));
        I(lp, vss) <+ -V(bias) * limited(lp_delivered, -lp_sink, lp_pull, 0.01 * lp_class_current)
                      + (V(lp, vss) - v_off) / r_off + c_pin * ddt(V(lp, vss))
                      - V(bias) * (g_supply * (V(vdd, vss) - vdd_ref) + c_supply * ddt(V(vdd, vss)));

        bp_class_current = exp(ln(i_class_low) + (ln(i_class_high) - ln(i_class_low))
            * clip((V(bp_drive) - v_class_low) / (v_class_high - v_class_low), 0, 1, 0.02));
        bp_scale = r_follow * bp_class_current;
        bp_pull = pull_limit(V(bp, vss), pull_top, i_pull, pull_knee, pull_slope, 0.02);
        bp_sink = sink_limit(V(bp, vss), v_sink, k_sink, v_sink_sat, 0.02);
        bp_top = bp_scale * asinh(bp_pull / bp_class_current);
        bp_bottom = -bp_scale * asinh(bp_sink / bp_class_current);
        bp_error = V(bp_drive) - r_dc / r_follow * V(bp_shunt) - V(bp, vss);
        bp_given = bp_scale * (1 - exp(-clip(bp_error / bp_scale, -20, 20, 0.05)));
        I(bp_shunt) <+ tau_shunt * ddt(V(bp_shunt)) - V(bias) * bp_given + (1 - V(bias)) * V(bp_shunt)
            + (ramp(V(bp_shunt) - bp_top, 0.05 * bp_scale) - ramp(bp_bottom - V(bp_shunt), 0.05 * bp_scale)) * wall;
        I(bp_class) <+ V(bp_class) - clip(bp_error + V(bp_shunt), bp_bottom, bp_top, 0.05 * bp_scale)
            / bp_scale;
        bp_delivered = bp_class_current * sinh(clip(V(bp_class), bp_bottom / bp_scale - 1, bp_top / bp_scale + 1, 0.05));
        I(bp, vss) <+ -V(bias) * limited(bp_delivered, -bp_sink, bp_pull, 0.01 * bp_class_current)
                      + (V(bp, vss) - v_off) / r_off + c_pin * ddt(V(bp, vss))
                      - V(bias) * (g_supply * (V(vdd, vss) - vdd_ref) + c_supply * ddt(V(vdd, vss)));

        // the output floor enters with the target, ahead of the loop
        I(lp_rate) <+ white_noise(vn_out, "output_white");

        // supply and reference
        I(vdd, vss) <+ i_off + V(bias) * (i_active - i_off);
        I(vdd, iref) <+ V(vdd, iref) / r_ref;
    end
endmodule
