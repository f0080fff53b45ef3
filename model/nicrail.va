// ---------------------------------------------------------------------------
// nicrail.va    behavioural model of the nicrail blocks
// ---------------------------------------------------------------------------
// Continuous-time only. Event functions such as cross, timer, transition,
// idtmod and absdelay compile in OpenVAF but do not act in an OSDI
// simulator, so every switch here is a smooth function of the node voltages.
// Defaults are the typical corner at 27 C. The comment on each parameter
// names its unit and the block bench that sets it.

`include "disciplines.vams"
`include "constants.vams"

// ===========================================================================
// Steering junctions
// ===========================================================================
module nicrail_steer_model (PAD, VDD, VSS);
    inout PAD, VDD, VSS;
    electrical PAD, VDD, VSS;
    electrical pad_p, pad_n;

    // pad to VDD
    parameter real p_is    = 8.5e-17  from (0:inf) ;  // A, steer_vf
    parameter real p_n     = 1.0      from (0:inf) ;  // 1, steer_vf
    parameter real p_ik    = 0.245    from (0:inf) ;  // A, total knee, steer_vf
    parameter real p_rs    = 1.95     from [0:inf) ;  // ohm, steer_vf
    parameter real p_cj    = 1.06e-12 from [0:inf) ;  // F, steer_vf

    // VSS to pad
    parameter real n_is    = 6.95e-16 from (0:inf) ;  // A, steer_vf
    parameter real n_n     = 1.013    from (0:inf) ;  // 1, steer_vf
    parameter real n_ik    = 0.8      from (0:inf) ;  // A, total knee, steer_vf
    parameter real n_rs    = 0.776    from [0:inf) ;  // ohm, steer_vf
    parameter real n_cj    = 5.83e-12 from [0:inf) ;  // F, steer_vf

    // Junction current up to the knee current ik, continued with its tangent
    // above the knee as the kit junction model does. The exponential is only
    // taken below the knee, so the tangent also serves as the overflow guard
    // that limexp would give.
    analog function real knee_diode;
        input v, is, n, ik, vt;
        real  v, is, n, ik, vt;
        real  vknee;
        begin
            vknee = n * vt * ln(ik / is + 1.0);
            if (v < vknee)
                knee_diode = is * (exp(v / (n * vt)) - 1.0);
            else
                knee_diode = ik + (ik + is) / (n * vt) * (v - vknee);
        end
    endfunction

    analog begin
        // series resistances
        if (p_rs > 0.0)
            I(PAD, pad_p) <+ V(PAD, pad_p) / p_rs;
        else
            V(PAD, pad_p) <+ 0.0;
        if (n_rs > 0.0)
            I(pad_n, PAD) <+ V(pad_n, PAD) / n_rs;
        else
            V(pad_n, PAD) <+ 0.0;

        // junctions
        I(pad_p, VDD) <+ knee_diode(V(pad_p, VDD), p_is, p_n, p_ik, $vt);
        I(VSS, pad_n) <+ knee_diode(V(VSS, pad_n), n_is, n_n, n_ik, $vt);

        // junction capacitances
        I(pad_p, VDD) <+ ddt(p_cj * V(pad_p, VDD));
        I(VSS, pad_n) <+ ddt(n_cj * V(VSS, pad_n));
    end
endmodule

// ===========================================================================
// Rail clamp
// ===========================================================================
// Square law with a softplus overdrive, so the current turns on in weak
// inversion with a slope factor nsub. Drain and source swap roles when
// V(D,S) is negative.
module nicrail_clamp_model (D, G, S);
    inout D, G, S;
    electrical D, G, S;

    parameter real k       = 3.55     from (0:inf) ;  // A/V2, clamp_iv
    parameter real vth     = 0.60                  ;  // V, clamp_iv
    parameter real lambda  = 0.08     from [0:inf) ;  // 1/V, clamp_iv
    parameter real nsub    = 1.4      from (0:inf) ;  // 1, weak inversion slope, set by hand
    parameter real cgs     = 26e-12   from [0:inf) ;  // F, clamp_iv at a 1.2 V gate
    parameter real cgd     = 3.1e-12  from [0:inf) ;  // F, clamp_iv at a 0 V gate

    real vgs, vds, direction, turn_on, vov, vdse, id;

    analog begin
        // source and drain by polarity
        if (V(D, S) >= 0.0) begin
            vgs       = V(G, S);
            vds       = V(D, S);
            direction = 1.0;
        end else begin
            vgs       = V(G, D);
            vds       = V(S, D);
            direction = -1.0;
        end

        // smooth overdrive
        // The softplus is split at zero so that neither branch can overflow.
        turn_on = (vgs - vth) / (2.0 * nsub * $vt);
        if (turn_on > 0.0)
            vov = 2.0 * nsub * $vt * (turn_on + ln(1.0 + exp(-turn_on)));
        else
            vov = 2.0 * nsub * $vt * ln(1.0 + exp(turn_on));

        // triode and saturation
        vdse = min(vds, vov);
        id   = k * vdse * (vov - 0.5 * vdse) * (1.0 + lambda * vds);

        I(D, S) <+ direction * id;

        // gate capacitances
        I(G, S) <+ ddt(cgs * V(G, S));
        I(G, D) <+ ddt(cgd * V(G, D));
    end
endmodule

// ===========================================================================
// Edge trigger
// ===========================================================================
// The detector node follows the rail with the time constant tau. The
// driver sources kdrv (rail - vtdrv)^2 into GATE while the rail minus the
// detector exceeds ftrip of the rail, the square law of the pull-up with
// its gate at VSS. Its current falls to zero as GATE reaches VDD over
// vdrv, as the triode drop of the pull-up does. A low rail early in a zap
// gives a weak pull-up, which sets the first rail peak.
module nicrail_trigger_model (VDD, VSS, GATE);
    inout VDD, VSS, GATE;
    electrical VDD, VSS, GATE;
    electrical detect;

    parameter real tau     = 105e-9   from (0:inf) ;  // s, trigger_ontime
    parameter real ftrip   = 0.4      from (0:1)   ;  // 1, trigger_ontime
    parameter real wtrip   = 0.1      from (0:inf) ;  // V, set by hand
    parameter real kdrv    = 5e-3     from [0:inf) ;  // A/V2, trigger_ontime zap-like rise
    parameter real vtdrv   = 0.8                   ;  // V, trigger_ontime zap-like rise
    parameter real vdrv    = 0.25     from (0:inf) ;  // V, set by hand

    real rail, lag, drive, overdrive;

    analog begin
        rail = V(VDD, VSS);

        // detector, scaled to one siemens
        I(detect, VSS) <+ V(detect, VSS) - rail;
        I(detect, VSS) <+ ddt(tau * V(detect, VSS));

        // pull-up driver
        lag       = rail - V(detect, VSS);
        drive     = 0.5 * (1.0 + tanh((lag - ftrip * rail) / wtrip));
        overdrive = max(rail - vtdrv, 0.0);
        I(VDD, GATE) <+ kdrv * overdrive * overdrive * drive * tanh(V(VDD, GATE) / vdrv);
    end
endmodule

// ===========================================================================
// Hold loop
// ===========================================================================
// The proportional output is on at all times. Each side is an expansive
// device, i0 exp(+-x) with x = (rail - vhold)/ve, in series with its
// limit L, which gives L / (1 + L/i0 exp(-+x)). The output grows
// exponentially with the error at first, then settles at isrc above the
// hold level and at isnk below it. The source side is drawn from VDD and
// the sink side returns to VSS. The release flag rises at vflag, falls at
// vfall and follows its target with the time constant tflag. It gates the
// release sink irel alone.
module nicrail_hold_model (VDD, VSS, GATE);
    inout VDD, VSS, GATE;
    electrical VDD, VSS, GATE;
    electrical flag;

    parameter real vhold   = 4.19     from (0:inf) ;  // V, hold_line
    parameter real i0      = 12e-6    from (0:inf) ;  // A, hold_line
    parameter real ve      = 64e-3    from (0:inf) ;  // V, hold_line
    parameter real isrc    = 17e-6    from (0:inf) ;  // A, hold_line
    parameter real isnk    = 45e-6    from (0:inf) ;  // A, hold_line
    parameter real irel    = 220e-6   from [0:inf) ;  // A, hold_line
    parameter real cmiller = 16e-12   from [0:inf) ;  // F, hold_line
    parameter real vflag   = 4.26     from (0:inf) ;  // V, hold_line
    parameter real vfall   = 3.95     from (0:inf) ;  // V, hold_line
    parameter real tflag   = 10e-9    from (0:inf) ;  // s, hold_line

    // Output compliance. Each sink falls to half within vsat of VSS and the
    // source within vsat of VDD, where the output devices leave saturation.
    localparam real vsat = 0.1;

    // Width of the flag's switch, narrow because two inverters square up
    // the flag in the block.
    localparam real wflag = 10e-3;

    real rail, x, isource, isink, threshold, target, up, room_low, room_high;

    analog begin
        rail = V(VDD, VSS);

        // expansive sides, each in series with its limit
        // The asinh term moves the zero of the output to vhold when the
        // two limits differ.
        x       = (rail - vhold) / ve + asinh(i0 * (isnk - isrc) / (2.0 * isrc * isnk));
        isource = 0.5 * isrc * (1.0 + tanh(0.5 * (x - ln(isrc / i0))));
        isink   = 0.5 * isnk * (1.0 + tanh(0.5 * (-x - ln(isnk / i0))));

        // release flag with hysteresis, scaled to one siemens
        up        = min(max(V(flag, VSS), 0.0), 1.0);
        threshold = vflag - (vflag - vfall) * up;
        target    = 0.5 * (1.0 + tanh((rail - threshold) / wflag));
        I(flag, VSS) <+ V(flag, VSS) - target;
        I(flag, VSS) <+ ddt(tflag * V(flag, VSS));

        // output, and the release sink while the flag is down
        room_low  = 0.5 * (1.0 + tanh(2.0 * (V(GATE, VSS) - vsat) / vsat));
        room_high = 0.5 * (1.0 + tanh(2.0 * (V(VDD, GATE) - vsat) / vsat));
        I(VDD, GATE) <+ room_high * isource;
        I(GATE, VSS) <+ room_low * isink;
        I(GATE, VSS) <+ room_low * (1.0 - up) * irel;

        // Miller capacitance
        I(VDD, GATE) <+ ddt(cmiller * V(VDD, GATE));
    end
endmodule
