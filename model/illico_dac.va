// ----------------------------------------------------------------------------
// illico_dac.va : behavioural model of the DAC macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// First-order lag of an internal node towards its input
`define lag(node, input, tau) \
    I(node, avss) <+ c_state * (V(node, avss) - (input)) / (tau); \
    I(node, avss) <+ c_state * ddt(V(node, avss));

// Mirror gate node, the first lag of the bias
`define mirror(node, input, rising_tau, falling_tau) \
    I(node, avss) <+ c_state * ddt(V(node, avss)); \
    I(node, avss) <+ -c_state * mirror_rate(input, V(node, avss), rising_tau, falling_tau, swing);

module illico_dac(avdd, avss, dvdd, vrefh, vrefl, ibias,
                  d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout);

    inout avdd, avss, dvdd, vrefh, vrefl, ibias;
    inout d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout;
    electrical avdd, avss, dvdd, vrefh, vrefl, ibias;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout;
    electrical vdac, tail, mirror, x, zc, zg;
    electrical bias_gate, bias2, bias3, bias4, boost_gate, boost2, boost3, boost4;

    // ==========================================================================
    // Parameters
    // ==========================================================================

    // Ladder
    parameter real weight0       = 1.0 / 256    from (0:1);
    parameter real weight1       = 2.0 / 256    from (0:1);
    parameter real weight2       = 4.0 / 256    from (0:1);
    parameter real weight3       = 8.0 / 256    from (0:1);
    parameter real weight4       = 16.0 / 256   from (0:1);
    parameter real weight5       = 32.0 / 256   from (0:1);
    parameter real weight6       = 64.0 / 256   from (0:1);
    parameter real weight7       = 128.0 / 256  from (0:1);
    parameter real r_ladder      = 25e3         from (0:inf);

    // Bias pin
    // c_pin stands for the enable switch's drain and the pin's wire. When
    // EN rises its charge reaches the bias lags as part of the pin current.
    parameter real r_pin         = 140e3        from (0:inf);
    parameter real c_pin         = 10e-15       from (0:inf);
    parameter real i_pin_nom     = 5.25e-6      from (0:inf);

    // Lags of the bias and the boost: the mirror node, then each of three
    parameter real swing             = 20       from (0:inf);
    parameter real tau_on_first      = 6e-9     from (0:inf);
    parameter real tau_on            = 13e-9    from (0:inf);
    parameter real tau_rise_first    = 4e-9     from (0:inf);
    parameter real tau_rise          = 5e-9     from (0:inf);
    parameter real tau_release_first = 5e-6     from (0:inf);
    parameter real release_knee      = 0.1      from (0:inf);

    // Boosted over unboosted, at the same pin current
    parameter real tail_boost    = 1.5          from [1:inf);
    parameter real source_boost  = 3.5          from [1:inf);
    parameter real quiet_boost   = 2.5          from [1:inf);

    // AVDD current apart from the tail and the output stage
    parameter real i_quiet_nom   = 12e-6        from [0:inf);

    // First stage
    parameter real i_tail_nom    = 11e-6        from (0:inf);
    parameter real gm1_nom       = 57e-6        from (0:inf);
    parameter real gm1_exp       = 0.5;
    parameter real gain1         = 180          from (0:inf);
    parameter real c_tail        = 0.16e-12     from [0:inf);
    parameter real v_tail_rest   = 0.84;
    parameter real v_tail_slope  = 0.1          from (0:inf);
    parameter real v_tail_body   = 0.0;
    parameter real v_tail_off    = 0.95         from [0:inf);
    parameter real v_x_rest      = 0.66;
    parameter real c_x           = 1.1e-12      from [0:inf);
    parameter real c_x_off       = 0.28e-12     from [0:inf);
    parameter real c_x_out       = 0.04e-12     from [0:inf);
    parameter real c_x_tail      = 0.04e-12     from [0:inf);
    parameter real vos           = 0.0;

    // Current mirror under the pair (M3 and M4)
    parameter real c_mirror            = 0.2e-12    from [0:inf);
    parameter real c_mirror_tail       = 0.04e-12   from [0:inf);
    parameter real i_spec_mirror       = 1.3e-6     from (0:inf);
    parameter real v_threshold_mirror  = 0.57;
    parameter real slope_factor_mirror = 1.6        from (0:inf);

    // Second stage
    parameter real i_source_nom  = 70e-6        from (0:inf);
    parameter real i_spec        = 27e-6        from (0:inf);
    parameter real v_threshold   = 0.59;
    parameter real slope_factor  = 1.25         from (0:inf);
    parameter real v_sat_sink    = 0.1          from (0:inf);
    parameter real g_out_nom     = 7e-6         from [0:inf);
    parameter real g_out_exp     = 1.0;
    parameter real v_out_rest    = 0.95;

    // Compensation, and the replica's gate that drives the nulling MOS
    parameter real cc            = 5e-12        from (0:inf);
    parameter real beta_z        = 1.2e-3       from (0:inf);
    parameter real v_threshold_z = 0.8;
    parameter real v_zg_rest            = 1.58;
    parameter real zg_rate              = 1e8   from (0:inf);
    parameter real v_threshold_replica  = 1.31;
    parameter real slope_factor_replica = 3.0   from (0:inf);

    // Start charge, plates from zc to the drives of bits 5 to 7 and the base
    parameter real c_pre5        = 0.18e-12     from [0:inf);
    parameter real c_pre6        = 0.36e-12     from [0:inf);
    parameter real c_pre7        = 0.72e-12     from [0:inf);
    parameter real c_preb        = 0.21e-12     from [0:inf);

    // Numerics
    parameter real v_logic       = 0.05         from (0:inf);
    parameter real v_sat         = 0.1          from (0:inf);
    parameter real g_clamp       = 1e-3         from (0:inf);
    parameter real g_floor       = 1e-9         from (0:inf);
    parameter real g_pin_off     = 1e-12        from (0:inf);
    parameter real c_state       = 1e-12        from (0:inf);

    // ==========================================================================
    // Helpers
    // ==========================================================================

    // Smooth logic level of a DVDD input
    analog function real logic;
        input v, supply, width;
        real v, supply, width;
        logic = 0.5 * (1.0 + tanh((v - 0.5 * supply) / width));
    endfunction

    // Scale held off zero, for powers below one
    analog function real floored;
        input s;
        real s;
        floored = sqrt(s * s + 1e-4);
    endfunction

    // q0 * s^e, exactly zero at s = 0 and smooth there
    analog function real scaled;
        input q0, s, e;
        real q0, s, e;
        scaled = q0 * s * pow(floored(s), e - 1.0);
    endfunction

    analog function real softplus;
        input u;
        real u;
        softplus = max(u, 0.0) + ln(1.0 + exp(-abs(u)));
    endfunction

    // Current of a mirror gate node g, 0 at g = 0 and 1 at g = 1
    analog function real mirror_current;
        input g, swing;
        real g, swing;
        mirror_current = (exp(min(swing * g, 80.0)) - 1.0) / (exp(swing) - 1.0);
    endfunction

    // Weight of the rising branch of a mirror gate node
    // The direction is taken relative to the current, because a fixed
    // width would hold a node that is just leaving off on the falling branch.
    analog function real rising_share;
        input target, current, residual;
        real target, current, residual;
        rising_share = 0.5 * (1.0 + tanh((target - current) / (0.01 * (target + current) + residual)));
    endfunction

    // dg/dt of a mirror gate node g rising towards the current target
    // g is the gate of a diode-connected mirror, charged by the target less
    // its own current, which grows as exp(swing g). It slews from off until
    // its current meets the target, so the current shows a delay and then
    // a fast rise.
    analog function real charging_rate;
        input target, current, residual, rising_tau, swing;
        real target, current, residual, rising_tau, swing;
        charging_rate = (target - current) / (swing * (1.0 + residual) * rising_tau);
    endfunction

    // dg/dt of a mirror gate node lagging towards the target's gate
    // The current falls about as a plain lag.
    analog function real settling_rate;
        input target, g, residual, falling_tau, swing;
        real target, g, residual, falling_tau, swing;
        real held;
        begin
            held = 0.5 * (target + sqrt(target * target + residual * residual));
            settling_rate = (ln(1.0 + held / residual) / swing - g) / (swing * falling_tau);
        end
    endfunction

    // dg/dt of a mirror gate node towards the current target
    analog function real mirror_rate;
        input target, g, rising_tau, falling_tau, swing;
        real target, g, rising_tau, falling_tau, swing;
        real current, residual, rising;
        begin
            current  = mirror_current(g, swing);
            residual = 1.0 / (exp(swing) - 1.0);
            rising   = rising_share(target, current, residual);
            mirror_rate = rising * charging_rate(target, current, residual, rising_tau, swing)
                        + (1.0 - rising) * settling_rate(target, g, residual, falling_tau, swing);
        end
    endfunction

    // dg/dt of the boost's gate node
    // Released with EN high, a fixed sink slews the finger gates, so the
    // root of the current falls by 1 / release_time per second until the
    // current nears the knee, below which it decays as a lag of
    // release_time sqrt(knee) / 2. The law is taken to the gate through
    // dI/dg = swing I, with I / (I + residual) written as a tanh of the
    // gate's distance to the target's gate, which keeps the rate bounded
    // where the current is near zero. In power-down the rail is clamped
    // and the node falls as the bias's.
    analog function real boost_rate;
        input target, g, rising_tau, release_time, knee, on, swing;
        real target, g, rising_tau, release_time, knee, on, swing;
        real current, residual, rising, excess, held, released;
        begin
            current  = mirror_current(g, swing);
            residual = 1.0 / (exp(swing) - 1.0);
            rising   = rising_share(target, current, residual);
            excess   = current - target;
            held     = 0.5 * (target + sqrt(target * target + residual * residual));
            released = -2.0 * tanh(swing * g - ln(1.0 + held / residual))
                       / (release_time * swing * sqrt(sqrt(excess * excess + knee * knee)));
            boost_rate = rising * charging_rate(target, current, residual, rising_tau, swing)
                       + (1.0 - rising) * (on * released
                                           + (1.0 - on) * settling_rate(target, g, residual, rising_tau, swing));
        end
    endfunction

    // ==========================================================================
    // Equations
    // ==========================================================================

    real supply, on, boosted, bit5, bit6, bit7, code_sum, vdac_ideal, plates;
    real pin_current, pin_scale, boost_target, boost_first, s, b;
    real tail_scale, source_scale;
    real tail_current, gm1, source, quiet, drive, pull_up, pull_down;
    real v_pair, v_low, pair, q_mirror, mirrored;
    real ut, width, q, sink, v_offset_tail, replica, width_replica, v_mean;

    analog begin
        ut      = $vt;
        supply  = V(dvdd, avss);
        on      = logic(V(en, avss), supply, v_logic);
        boosted = logic(V(boost, avss), supply, v_logic);

        // Ladder
        bit5     = logic(V(d5, avss), supply, v_logic);
        bit6     = logic(V(d6, avss), supply, v_logic);
        bit7     = logic(V(d7, avss), supply, v_logic);
        code_sum = weight0 * logic(V(d0, avss), supply, v_logic)
                 + weight1 * logic(V(d1, avss), supply, v_logic)
                 + weight2 * logic(V(d2, avss), supply, v_logic)
                 + weight3 * logic(V(d3, avss), supply, v_logic)
                 + weight4 * logic(V(d4, avss), supply, v_logic)
                 + weight5 * bit5 + weight6 * bit6 + weight7 * bit7;
        vdac_ideal = V(vrefl, avss) + V(vrefh, vrefl) * code_sum;
        I(vdac, avss) <+ (V(vdac, avss) - vdac_ideal) / r_ladder;

        // Bias pin, the reference diode behind its enable switch
        pin_current = on * V(ibias, avss) / r_pin;
        pin_scale   = pin_current / i_pin_nom;
        I(ibias, avss) <+ pin_current + g_pin_off * V(ibias, avss);
        I(ibias, avss) <+ c_pin * ddt(V(ibias, avss));

        // Main bias s, four lags behind the pin current
        `mirror(bias_gate, pin_scale, tau_on_first, tau_on_first)
        `lag(bias2, mirror_current(V(bias_gate, avss), swing), tau_on)
        `lag(bias3, V(bias2, avss), tau_on)
        `lag(bias4, V(bias3, avss), tau_on)
        s = V(bias4, avss);

        // Boost b, the boost rail's current over its boosted value at the
        // nominal pin. In power-down it falls with the rise lags, as the
        // rail is clamped.
        boost_target = boosted * pin_scale;
        I(boost_gate, avss) <+ c_state * ddt(V(boost_gate, avss));
        I(boost_gate, avss) <+ -c_state * boost_rate(boost_target, V(boost_gate, avss), tau_rise_first,
                                                     tau_release_first, release_knee, on, swing);
        boost_first = mirror_current(V(boost_gate, avss), swing);
        `lag(boost2, boost_first, tau_rise)
        `lag(boost3, V(boost2, avss), tau_rise)
        `lag(boost4, V(boost3, avss), tau_rise)
        b = V(boost4, avss);

        // Branch currents over their unboosted values
        // The tail, the output stage with its replica and the rest each
        // have their own boost fingers on the boost rail.
        tail_scale   = s + (tail_boost - 1.0) * b;
        source_scale = s + (source_boost - 1.0) * b;
        tail_current = i_tail_nom * tail_scale;
        gm1    = scaled(gm1_nom, tail_scale, gm1_exp);
        source = i_source_nom * source_scale;
        quiet  = i_quiet_nom * (s + (quiet_boost - 1.0) * b);
        I(avdd, avss) <+ quiet;

        // First stage
        // The pair steers the tail current by tanh, so the output saturates
        // at the tail current (slew). gm1 / tail is written without the
        // division, which would fail at zero bias.
        drive     = tanh(gm1_nom / i_tail_nom * pow(floored(tail_scale), gm1_exp - 1.0)
                         * (V(vdac, avss) + vos - V(vout, avss)));

        // Tail node
        // The pair conducts only once the tail node stands above the lower
        // gate, and the tail current charges the node first.
        v_pair = 0.5 * i_tail_nom / gm1_nom;
        v_low  = -v_pair * ln(exp(-(V(vdac, avss) + vos) / v_pair) + exp(-V(vout, avss) / v_pair));
        // The pair's well sits on AVDD, so the body effect lifts the tail
        // further as the output falls. In power-down the pair's leakage
        // against the tail source's holds the node near v_tail_off.
        v_offset_tail = v_tail_rest + v_tail_body * (V(vout, avss) - v_out_rest);
        pair   = i_tail_nom * exp(min((V(tail, avss) - v_low - v_offset_tail) / v_tail_slope, 40.0));
        I(avdd, tail) <+ tail_current * tanh(V(avdd, tail) / v_sat);
        I(tail, avss) <+ pair + c_tail * ddt(V(tail, avss));
        I(tail, avss) <+ g_clamp * (1.0 - on) * (V(tail, avss) - v_tail_off) + g_floor * V(tail, avss);

        // Mirror
        // M2's share of the pair charges the mirror's gate, which must
        // reach the threshold of M3 and M4 before M4 pulls X down. Until
        // then X rides up with the output through Cc.
        q_mirror = softplus((V(mirror, avss) - v_threshold_mirror) / (2.0 * slope_factor_mirror * ut));
        mirrored = i_spec_mirror * q_mirror * q_mirror;
        I(mirror, avss) <+ mirrored - 0.5 * pair * (1.0 + drive);
        I(mirror, avss) <+ c_mirror * ddt(V(mirror, avss));
        I(mirror, tail) <+ c_mirror_tail * ddt(V(mirror, tail));

        pull_down = mirrored * tanh(V(x, avss) / v_sat);
        pull_up   = 0.5 * pair * (1.0 - drive) * tanh(V(avdd, x) / v_sat);
        I(x, avss) <+ pull_down - pull_up;
        I(x, avss) <+ gm1 / gain1 * (V(x, avss) - v_x_rest);

        // Node X
        // M5's gate capacitance comes in as M5 turns on: c_x_off below its
        // threshold, c_x at rest. The couplings to the output (M5's drain)
        // and to the tail (M1's well and the wiring) are held apart, because
        // both nodes move faster than X while the output rises.
        width = 2.0 * slope_factor * ut;
        I(x, avss) <+ ddt(c_x_off * V(x, avss)
                          + (c_x - c_x_off) * (1.0 + exp(-(v_x_rest - v_threshold) / width))
                            * width * softplus((V(x, avss) - v_threshold) / width));
        I(x, vout) <+ c_x_out * ddt(V(x, vout));
        I(x, tail) <+ c_x_tail * ddt(V(x, tail));

        // Second stage, the NMOS on X against the PMOS source
        q    = softplus((V(x, avss) - v_threshold) / width);
        sink = i_spec * q * q * tanh(V(vout, avss) / v_sat_sink);
        I(vout, avss) <+ sink;
        I(avdd, vout) <+ source * tanh(V(avdd, vout) / v_sat);
        // The output conductance is both devices' channel-length modulation,
        // kept linear from code 0 to full scale, as the code-0 point of the
        // fit leaves it.
        I(vout, avss) <+ scaled(g_out_nom, source_scale, g_out_exp) * (V(vout, avss) - v_out_rest);

        // Replica's gate
        // The replica's current charges zg at zg_rate, less what its two
        // stacked diodes take, whose EKV law is normalized to its value at
        // v_zg_rest.
        width_replica = 2.0 * slope_factor_replica * ut;
        replica = softplus((V(zg, avss) - v_threshold_replica) / width_replica)
                / softplus((v_zg_rest - v_threshold_replica) / width_replica);
        I(zg, avss) <+ c_state * ddt(V(zg, avss));
        I(zg, avss) <+ -c_state * zg_rate * (source_scale - replica * replica);

        // Nulling MOS in triode, from the gate's overdrive over the mean of
        // its two ends. It conducts only once zg stands v_threshold_z above
        // X and zc, so a low X at EN opens it early and a high X late.
        v_mean = 0.5 * (V(x, avss) + V(zc, avss));
        I(x, zc)    <+ beta_z * width * softplus((V(zg, avss) - v_mean - v_threshold_z) / width) * V(x, zc);
        I(zc, vout) <+ cc * ddt(V(zc, vout));

        // Start charge
        // Each plate's drive sits at AVDD when its bit is high or EN is,
        // else at AVSS, so at EN the low bits' plates and the base lift zc.
        plates = c_pre5 * (bit5 + on - bit5 * on) + c_pre6 * (bit6 + on - bit6 * on)
               + c_pre7 * (bit7 + on - bit7 * on) + c_preb * on;
        I(avdd, zc) <+ ddt(plates * V(avdd, avss) - (c_pre5 + c_pre6 + c_pre7 + c_preb) * V(zc, avss));

        // Power-down clamps, and a floor on every internal node
        // The mirror's clamp has no device behind it. Without it the pair
        // law's residual current would charge the gate to about 0.4 V in
        // power-down, where the transistors' diode holds it near 0.06 V.
        I(x, avss)      <+ (g_clamp * (1.0 - on) + g_floor) * V(x, avss);
        I(zc, avss)     <+ (g_clamp * (1.0 - on) + g_floor) * V(zc, avss);
        I(zg, avss)     <+ (g_clamp * (1.0 - on) + g_floor) * V(zg, avss);
        I(mirror, avss) <+ (g_clamp * (1.0 - on) + g_floor) * V(mirror, avss);
        I(vdac, avss)   <+ g_floor * V(vdac, avss);
    end

endmodule
