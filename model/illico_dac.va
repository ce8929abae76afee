// ----------------------------------------------------------------------------
// illico_dac.va : behavioural model of the DAC macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module illico_dac(avdd, avss, dvdd, vrefh, vrefl, ibias,
                  d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout);

    inout avdd, avss, dvdd, vrefh, vrefl, ibias;
    inout d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout;
    electrical avdd, avss, dvdd, vrefh, vrefl, ibias;
    electrical d0, d1, d2, d3, d4, d5, d6, d7, en, boost, vout;
    electrical vdac, x, zc, bias;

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

    // Bias
    parameter real r_pin         = 140e3        from (0:inf);
    parameter real c_pin         = 50e-15       from (0:inf);
    parameter real i_pin_nom     = 5.25e-6      from (0:inf);
    parameter real boost_ratio   = 3.5          from [1:inf);
    parameter real tau_ramp      = 160e-9       from (0:inf);
    parameter real tau_release   = 45e-9        from (0:inf);
    parameter real i_quiet_nom   = 23e-6        from [0:inf);
    parameter real quiet_exp     = 1.0;

    // First stage
    parameter real i_tail_nom    = 11e-6        from (0:inf);
    parameter real tail_exp      = 1.0;
    parameter real gm1_nom       = 57e-6        from (0:inf);
    parameter real gm1_exp       = 0.4;
    parameter real gain1         = 180          from (0:inf);
    parameter real v_x_rest      = 0.66;
    parameter real c_x           = 1.1e-12      from [0:inf);
    parameter real vos           = 0.0;

    // Second stage
    parameter real i_source_nom  = 70e-6        from (0:inf);
    parameter real source_exp    = 1.0;
    parameter real i_spec        = 27e-6        from (0:inf);
    parameter real v_threshold   = 0.59;
    parameter real slope_factor  = 1.25         from (0:inf);
    parameter real g_out_nom     = 7e-6         from [0:inf);
    parameter real g_out_exp     = 1.0;
    parameter real v_out_rest    = 0.95;

    // Compensation
    parameter real cc            = 5e-12        from (0:inf);
    parameter real rz_ratio      = 6.7          from (0:inf);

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

    // Bias scale held off zero, for powers below one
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

    // ==========================================================================
    // Equations
    // ==========================================================================

    real supply, on, boosted, code_sum, vdac_ideal;
    real pin_current, s, target, tau;
    real tail, gm1, source, quiet, drive, pull_up, pull_down;
    real ut, q, sink, q_source, gm2_replica;

    analog begin
        supply  = V(dvdd, avss);
        on      = logic(V(en, avss), supply, v_logic);
        boosted = logic(V(boost, avss), supply, v_logic);

        // Ladder
        code_sum = weight0 * logic(V(d0, avss), supply, v_logic)
                 + weight1 * logic(V(d1, avss), supply, v_logic)
                 + weight2 * logic(V(d2, avss), supply, v_logic)
                 + weight3 * logic(V(d3, avss), supply, v_logic)
                 + weight4 * logic(V(d4, avss), supply, v_logic)
                 + weight5 * logic(V(d5, avss), supply, v_logic)
                 + weight6 * logic(V(d6, avss), supply, v_logic)
                 + weight7 * logic(V(d7, avss), supply, v_logic);
        vdac_ideal = V(vrefl, avss) + V(vrefh, vrefl) * code_sum;
        I(vdac, avss) <+ (V(vdac, avss) - vdac_ideal) / r_ladder;

        // Bias pin, the reference diode behind its enable switch
        pin_current = on * V(ibias, avss) / r_pin;
        I(ibias, avss) <+ pin_current + g_pin_off * V(ibias, avss);
        I(ibias, avss) <+ c_pin * ddt(V(ibias, avss));

        // Bias scale s = i_b / i_b(nominal)
        // The lag ramps up with tau_ramp and falls with tau_release. The
        // choice between them is smoothed over 1% of the nominal bias.
        target = pin_current / i_pin_nom * (1.0 + (boost_ratio - 1.0) * boosted);
        s      = V(bias, avss);
        tau    = tau_release + (tau_ramp - tau_release) * 0.5 * (1.0 + tanh((target - s) / 0.01));
        I(bias, avss) <+ c_state * (s - target) / tau;
        I(bias, avss) <+ c_state * ddt(V(bias, avss));

        // Currents that follow the bias
        tail   = scaled(i_tail_nom, s, tail_exp);
        gm1    = scaled(gm1_nom, s, gm1_exp);
        source = scaled(i_source_nom, s, source_exp);
        quiet  = scaled(i_quiet_nom, s, quiet_exp);
        I(avdd, avss) <+ quiet;

        // First stage
        // The pair steers the tail current by tanh, so the output saturates
        // at the tail current (slew). gm1 / tail is written without the
        // division, which would fail at zero bias.
        drive     = tanh(gm1_nom / i_tail_nom * pow(floored(s), gm1_exp - tail_exp)
                         * (V(vdac, avss) + vos - V(vout, avss)));
        pull_down = 0.5 * tail * (1.0 + drive) * tanh(V(x, avss) / v_sat);
        pull_up   = 0.5 * tail * (1.0 - drive) * tanh(V(avdd, x) / v_sat);
        I(x, avss) <+ pull_down - pull_up;
        I(x, avss) <+ gm1 / gain1 * (V(x, avss) - v_x_rest);
        I(x, avss) <+ c_x * ddt(V(x, avss));

        // Second stage, the NMOS on X against the PMOS source
        ut   = $vt;
        q    = softplus((V(x, avss) - v_threshold) / (2.0 * slope_factor * ut));
        sink = i_spec * q * q * tanh(V(vout, avss) / v_sat);
        I(vout, avss) <+ sink;
        I(avdd, vout) <+ source * tanh(V(avdd, vout) / v_sat);
        I(vout, avss) <+ scaled(g_out_nom, s, g_out_exp) * (V(vout, avss) - v_out_rest);

        // Compensation
        // The nulling MOS conducts gm2 / rz_ratio, with gm2 taken at the
        // source current, which the replica copies without the load.
        q_source    = sqrt(i_source_nom * pow(floored(s), source_exp) / i_spec);
        gm2_replica = i_spec * q_source * (1.0 - exp(-q_source)) / (slope_factor * ut);
        I(x, zc)    <+ gm2_replica / rz_ratio * V(x, zc);
        I(zc, vout) <+ cc * ddt(V(zc, vout));

        // Power-down clamps, and a floor on every internal node
        I(x, avss)    <+ (g_clamp * (1.0 - on) + g_floor) * V(x, avss);
        I(zc, avss)   <+ (g_clamp * (1.0 - on) + g_floor) * V(zc, avss);
        I(vdac, avss) <+ g_floor * V(vdac, avss);
    end

endmodule
