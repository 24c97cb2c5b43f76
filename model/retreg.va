// ---------------------------------------------------------------------------------------------------
// retreg.va: behavioural model of retreg_core
// ---------------------------------------------------------------------------------------------------
// Continuous in time only. OpenVAF compiles cross, timer, transition, idtmod and absdelay but
// computes them wrongly, so logic inputs are smoothed with tanh and every state is a capacitor node.
`include "disciplines.vams"
`include "constants.vams"

module retreg_core(VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF);
    inout VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF;
    electrical VDD, VSS, VOUT, FB, INN, EN_BIAS, EN_AMP, EN_SS, RAMP_RST, CLR, HDR_B, EN_BLD, HANDOFF;
    electrical vsource, vref, ramp, vg, latch, rate, enable;

    // Every parameter defaults to a value outside its range, so that a card that leaves one out
    // stops the simulation ("out of bounds") instead of running on a default.

    // ---- reference
    parameter real vref0   = -1       from (0:1);
    parameter real k_line  = 1        from [-0.5:0.5];
    parameter real r_ref   = -1       from (0:inf);
    parameter real c_hold  = -1       from (0:inf);
    parameter real c_dd    = -1       from [0:inf);
    parameter real r_filt  = -1       from (0:inf);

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

    // ---- supply
    parameter real i_q     = -1       from [0:inf);
    parameter real i_ss    = -1       from [0:inf);
    parameter real i_pd    = -1       from [0:inf);

    // ---- logic smoothing
    parameter real v_logic = -1       from (0:inf);

    real vdd, half, en_bias, en_amp, en_ss, rst, clr, hdr, en_bld;
    real set, keep, vset, drive, x, soft, i_pass;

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

        // reference (vsource), its supply coupling, and the filter into the hold capacitor (vref)
        I(vsource, VSS) <+ (V(vsource, VSS) - vref0 - k_line * (vdd - 1.8)) / r_ref;
        I(VDD, vsource) <+ c_dd * ddt(V(VDD, vsource));
        I(vsource, vref) <+ V(vsource, vref) / r_filt;
        I(vref, VSS) <+ c_hold * ddt(V(vref, VSS));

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

        // supply current besides the follower's
        I(VDD, VSS) <+ en_bias * i_q + en_ss * i_ss + i_pd;
    end
endmodule
