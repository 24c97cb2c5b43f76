// ---------------------------------------------------------------------------------------------------
// retreg.va: behavioural model of retreg_core
// ---------------------------------------------------------------------------------------------------
// Continuous in time only. OpenVAF compiles cross, timer, transition, idtmod and absdelay but
// computes them wrongly, so logic inputs are smoothed with tanh and every state is a capacitor node.
`include "disciplines.vams"
`include "constants.vams"

module retreg_core(VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF,
                   ARM, BOR);
    inout VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF, ARM, BOR;
    electrical VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF,
               ARM, BOR;
    electrical vsource, vref, ramp, vg, latch, rate, enable, brown, deglitch, flag, coupling;

    // Every parameter defaults to a value outside its range, so that a card that leaves one out
    // stops the simulation ("out of bounds") instead of running on a default.

    // ---- reference
    parameter real vref0   = -1       from (0:1);
    parameter real k_line  = 1        from [-0.5:0.5];
    parameter real r_ref   = -1       from (0:inf);
    parameter real c_hold  = -1       from (0:inf);
    parameter real c_dd    = -1       from [0:inf);
    parameter real c_ref   = -1       from (0:inf);
    parameter real c_dh    = -1       from [0:inf);
    parameter real r_filt  = -1       from (0:inf);

    // ---- hold buffer
    parameter real v_buf   = 1        from [-0.1:0.1];
    parameter real i_buf   = -1       from (0:inf);
    parameter real g_buf   = -1       from (0:inf);

    // ---- ramp
    parameter real i_ramp  = -1       from (0:inf);
    parameter real c_ramp  = -1       from (0:inf);
    parameter real g_rst   = -1       from (0:inf);

    // ---- comparator and handoff latch
    parameter real v_cmp   = 1        from [-0.1:0.1];
    parameter real v_s     = -1       from (0:inf);
    parameter real t_latch = -1       from (0:inf);
    parameter real q_ho    = 1        from [-1e-12:1e-12];
    parameter real q_en    = 1        from [-1e-12:1e-12];
    parameter real q_dis   = 1        from [-1e-12:1e-12];

    // ---- amplifier
    parameter real gm      = -1       from (0:inf);
    parameter real r_out   = -1       from (0:inf);
    parameter real i_max   = -1       from (0:inf);
    parameter real v_os    = 1        from [-0.1:0.1];
    parameter real c_c     = -1       from (0:inf);
    parameter real g_pd    = -1       from [0:inf);

    // ---- follower
    parameter real k_pass  = -1       from (0:inf);
    parameter real v_t     = 9        from [-1:1.5];
    parameter real n       = -1       from (0:inf);
    parameter real lambda  = -1       from [0:inf);
    parameter real sigma   = -1       from [0:inf);

    // ---- bleeder and divider
    parameter real r_bld   = -1       from (0:inf);
    parameter real r_div   = -1       from (0:inf);
    parameter real beta    = -1       from (0:1);
    parameter real c_fb    = -1       from [0:inf);

    // ---- brown-out detector
    parameter real k_bo    = -1       from (0:1);
    parameter real v_bor   = 1        from [-0.1:0.1];
    parameter real t_bor   = -1       from (0:inf);
    parameter real t_dg    = -1       from (0:inf);
    parameter real q_bor_en    = 1    from [-1e-12:1e-12];
    parameter real q_bor_low   = 1    from [-1e-12:1e-12];
    parameter real q_bor_cross = 1    from [-1e-12:1e-12];
    parameter real c_bor   = -1       from (0:inf);
    parameter real r_bor   = -1       from (0:inf);

    // ---- supply
    parameter real i_q     = -1       from [0:inf);
    parameter real i_ss    = -1       from [0:inf);
    parameter real i_bor   = -1       from [0:inf);
    parameter real i_pd    = -1       from [0:inf);

    // ---- logic smoothing
    parameter real v_logic = -1       from (0:inf);

    real vdd, half, en_bias, en_amp, en_ss, rst, clr, hdr, en_bld, arm;
    real set, keep, vset, drive, x, soft, i_pass, precharge, buffer;
    real bo, decision, below, brown_on, elapsed, hold, i_coupled;

    // Every internal node keeps a path to VSS at DC, so that no state floats in an operating point.
    analog begin
        vdd  = V(VDD, VSS);
        half = 0.5 * vdd;

        // logic inputs, 0 to 1
        en_bias = 0.5 * (1 + tanh((V(EN_BIAS, VSS) - half) / v_logic));
        en_amp  = 0.5 * (1 + tanh((V(EN_AMP, VSS) - half) / v_logic));
        en_ss   = 0.5 * (1 + tanh((V(EN_SS, VSS) - half) / v_logic));
        rst     = 0.5 * (1 + tanh((V(RAMP_RST, VSS) - half) / v_logic));
        clr     = 0.5 * (1 + tanh((V(CLR, VSS) - half) / v_logic));
        hdr     = 0.5 * (1 + tanh((V(HDR_B, VSS) - half) / v_logic));
        en_bld  = 0.5 * (1 + tanh((V(EN_BLD, VSS) - half) / v_logic));
        arm     = 0.5 * (1 + tanh((V(ARM, VSS) - half) / v_logic));

        // precharge (BIAS and RAMP) and buffer drive (RAMP until HANDOFF)
        precharge = en_ss * (1 - V(latch, VSS));
        buffer    = precharge * (1 - rst);

        // reference (vsource) on its own capacitance, the filter into the hold capacitor (vref),
        // open while the buffer drives the hold, and the supply's coupling into each
        I(vsource, VSS) <+ (V(vsource, VSS) - vref0 - k_line * (vdd - 1.8)) / r_ref;
        I(vsource, VSS) <+ c_ref * ddt(V(vsource, VSS));
        I(VDD, vsource) <+ c_dd * ddt(V(VDD, vsource));
        I(vsource, vref) <+ (1 - buffer) * V(vsource, vref) / r_filt;
        I(vref, VSS) <+ c_hold * ddt(V(vref, VSS));
        I(VDD, vref) <+ c_dh * ddt(V(VDD, vref));

        // hold buffer: a pair with tail i_buf, copying VREF plus its offset onto the hold
        I(vref, VSS) <+ -buffer * i_buf * tanh(g_buf * (V(vsource, vref) + v_buf) / i_buf);

        // ramp; its current source leaves saturation near VDD
        I(ramp, VSS) <+ c_ramp * ddt(V(ramp, VSS));
        I(ramp, VSS) <+ -en_ss * (1 - rst) * i_ramp * tanh((vdd - V(ramp, VSS)) / 0.1);
        I(ramp, VSS) <+ rst * g_rst * V(ramp, VSS) + 1e-15 * V(ramp, VSS);

        // handoff latch, a state from 0 to 1; CLR dominates, and the keep term holds either state
        set  = en_ss * 0.5 * (1 + tanh((V(ramp, VSS) - V(vref, VSS) - v_cmp) / v_s));
        keep = 0.5 * (1 + tanh((V(latch, VSS) - 0.5) / 0.1)) - V(latch, VSS);
        I(latch, VSS) <+ 1e-12 * ddt(V(latch, VSS));
        I(latch, VSS) <+ -(1e-12 / t_latch) * (set * (1 - clr) * (1 - V(latch, VSS))
                                                - clr * V(latch, VSS) + 0.3 * keep);
        I(HANDOFF, VSS) <+ (V(HANDOFF, VSS) - V(latch, VSS) * vdd) / 1e3;

        // Only the setting latch moves charge onto VREF: the handoff shares the amplifier input's
        // charge with the hold, and the clear at power-down does not take it back. The rate is
        // weighted by (1 - clr), not rectified, because a rectified time derivative counts the
        // integrator's ringing twice.
        I(rate, VSS) <+ V(rate, VSS);
        I(rate, VSS) <+ -t_latch * ddt(V(latch, VSS));
        I(vref, VSS) <+ -q_ho / t_latch * V(rate, VSS) * (1 - clr);

        // The soft-start's enable kicks VREF through the comparator: q_en as it turns on before a
        // handoff, q_dis (signed) as it turns off in ON with the latch set.
        I(enable, VSS) <+ V(enable, VSS);
        I(enable, VSS) <+ -t_latch * ddt(en_ss * en_bias);
        I(vref, VSS) <+ -(q_en * (1 - V(latch, VSS)) - q_dis * V(latch, VSS)) / t_latch
                        * V(enable, VSS);

        // amplifier into Cc at VG, with the pull-down while HDR_B is high
        vset  = (1 - V(latch, VSS)) * V(ramp, VSS) + V(latch, VSS) * V(vref, VSS);
        drive = en_amp * i_max * tanh(gm * (vset - V(INN, VSS) - v_os) / i_max);
        I(vg, VSS) <+ c_c * ddt(V(vg, VSS));
        I(vg, VSS) <+ -drive + V(vg, VSS) / r_out + hdr * g_pd * V(vg, VSS);

        // Native follower behind the header. The kit's native device at L = 0.9 um lowers its
        // threshold by sigma per volt of drain (DIBL), which a lambda alone cannot follow from
        // microamperes to the full load.
        x = (V(vg, VOUT) - v_t + sigma * V(VDD, VOUT)) / (2 * n * $vt);
        if (x > 40)
            soft = x;
        else
            soft = ln(1 + exp(x));
        i_pass = (1 - hdr) * k_pass * soft * soft * (1 + lambda * V(VDD, VOUT));
        I(VDD, VOUT) <+ i_pass;

        // bleeder and divider; c_fb gives the tap the delay of the resistors' own capacitance
        I(VOUT, VSS) <+ en_bld * V(VOUT, VSS) / r_bld;
        I(VOUT, FB)  <+ V(VOUT, FB) / ((1 - beta) * r_div);
        I(FB, VSS)   <+ V(FB, VSS) / (beta * r_div);
        I(FB, VSS)   <+ c_fb * ddt(V(FB, VSS));

        // Brown-out comparator, BO against the held reference. BO and FB share one divider, so BO is
        // taken as FB scaled to its tap and carries FB's delay. Its output (brown, 0 to 1) follows
        // the decision with the time constant t_bor, the first stage's own delay.
        bo       = V(FB, VSS) * k_bo / beta;
        decision = 0.5 * (1 + tanh((V(vref, VSS) + v_bor - bo) / v_s));
        below    = en_amp * decision;
        I(brown, VSS) <+ 1e-12 * ddt(V(brown, VSS));
        I(brown, VSS) <+ -(1e-12 / t_bor) * (below - V(brown, VSS));

        // Deglitch, 0 to 2: climbs toward 2 while brown is high and reaches 1 after exactly t_dg;
        // empties within t_latch while brown is low
        brown_on = 0.5 * (1 + tanh((V(brown, VSS) - 0.5) / 0.01));
        I(deglitch, VSS) <+ 1e-12 * ddt(V(deglitch, VSS));
        I(deglitch, VSS) <+ -1e-12 * (brown_on * (2 - V(deglitch, VSS)) * ln(2) / t_dg
                                      - (1 - brown_on) * V(deglitch, VSS) / t_latch);

        // flag latch, set by the deglitch while ARM is high; ARM low clears it (dominant)
        elapsed = 0.5 * (1 + tanh((V(deglitch, VSS) - 1) / 0.02));
        hold    = 0.5 * (1 + tanh((V(flag, VSS) - 0.5) / 0.1)) - V(flag, VSS);
        I(flag, VSS) <+ 1e-12 * ddt(V(flag, VSS));
        I(flag, VSS) <+ -(1e-12 / t_latch) * (elapsed * arm * (1 - V(flag, VSS))
                                              - (1 - arm) * V(flag, VSS) + 0.3 * hold);
        I(BOR, VSS) <+ (V(BOR, VSS) - V(flag, VSS) * vdd) / 1e3;

        // The comparator's input pair loads the hold. The charge that it holds there follows its
        // enable and its decision (1 while VOUT is low), so a whole PD cycle returns it. VDD reaches
        // the hold through the tail and the pair's common source, r_bor in series with c_bor, while
        // the detector is on; coupling holds the voltage across c_bor. The pair is symmetric, so
        // the BO tap takes the same current, which moves FB as (1 - k_bo)/(1 - beta) of it put
        // into FB would.
        I(vref, VSS) <+ -ddt(q_bor_en * en_amp + q_bor_low * decision
                             + q_bor_cross * en_amp * decision);
        I(coupling, VSS) <+ 1e-9 * (ddt(V(coupling, VSS))
                                    - (V(VDD, vref) - V(coupling, VSS)) / (r_bor * c_bor));
        i_coupled = en_amp * (V(VDD, vref) - V(coupling, VSS)) / r_bor;
        I(VDD, vref) <+ i_coupled;
        I(VDD, FB)   <+ i_coupled * (1 - k_bo) / (1 - beta);

        // supply current besides the follower's
        I(VDD, VSS) <+ en_bias * i_q + en_ss * i_ss + precharge * i_buf + en_amp * i_bor + i_pd;
    end
endmodule
