// ----------------------------------------------------------------------------
// logta.va   small-signal and selection model of Logta
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module logta(vdd, vss, inp, inn, outp, outn, vocm, vrefn, vrefp, ibias, lp, n_sel, p_sel);
    inout  vdd, vss;
    input  inp, inn, vocm, vrefn, vrefp, ibias, lp;
    output outp, outn, n_sel, p_sel;
    electrical vdd, vss, inp, inn, outp, outn, vocm, vrefn, vrefp, ibias, lp, n_sel, p_sel;

    // input-drain state, booster state and common-mode sense of each core
    electrical drain_n, boost_n, sense_n;
    electrical drain_p, boost_p, sense_p;

    // ========================================================================
    // Parameters
    // ========================================================================
    // Each segment's gm is that of one input device, and its output
    // resistance is per output. The input-drain node of each core is given
    // with its a segment alone (_a) and with both segments (_f).

    // ncore segments
    (*type="instance"*) parameter real gm_na   = 120e-6 from (0:inf);
    (*type="instance"*) parameter real gm_nb   = 120e-6 from [0:inf);
    (*type="instance"*) parameter real ro_na   = 15e6   from (0:inf);
    (*type="instance"*) parameter real ro_nb   = 15e6   from (0:inf);
    (*type="instance"*) parameter real fc_na   = 470e6  from (0:inf);
    (*type="instance"*) parameter real fc_nf   = 490e6  from (0:inf);
    (*type="instance"*) parameter real fu_na   = 0      from [0:inf);
    (*type="instance"*) parameter real fu_nf   = 0      from [0:inf);
    (*type="instance"*) parameter real cout_na = 0.3e-12 from [0:inf);
    (*type="instance"*) parameter real cout_nf = 0.3e-12 from [0:inf);

    // pcore segments
    (*type="instance"*) parameter real gm_pa   = 120e-6 from (0:inf);
    (*type="instance"*) parameter real gm_pb   = 120e-6 from [0:inf);
    (*type="instance"*) parameter real ro_pa   = 55e6   from (0:inf);
    (*type="instance"*) parameter real ro_pb   = 55e6   from (0:inf);
    (*type="instance"*) parameter real fc_pa   = 57e6   from (0:inf);
    (*type="instance"*) parameter real fc_pf   = 97e6   from (0:inf);
    (*type="instance"*) parameter real fu_pa   = 11e6   from [0:inf);
    (*type="instance"*) parameter real fu_pf   = 9e6    from [0:inf);
    (*type="instance"*) parameter real cout_pa = 0.36e-12 from [0:inf);
    (*type="instance"*) parameter real cout_pf = 0.36e-12 from [0:inf);

    // exponential slopes of gm, ro, cascode pole and booster with the input
    // common mode, 1/V, about the common mode of the block fit
    (*type="instance"*) parameter real kgm_n   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kro_n   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kfc_n   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kfu_n   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kgm_p   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kro_p   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kfc_p   = 0      from (-inf:inf);
    (*type="instance"*) parameter real kfu_p   = 0      from (-inf:inf);
    (*type="instance"*) parameter real icm_fit = 0.80   from (0:inf);

    // booster DC gain, the same in both cores
    (*type="instance"*) parameter real a_boost = 1e3    from (0:inf);

    // common-mode loops: transconductance per segment, target less vocm
    (*type="instance"*) parameter real gcm_na  = 42e-6  from [0:inf);
    (*type="instance"*) parameter real gcm_nb  = 42e-6  from [0:inf);
    (*type="instance"*) parameter real dcm_na  = 0      from (-inf:inf);
    (*type="instance"*) parameter real dcm_nb  = 0      from (-inf:inf);
    (*type="instance"*) parameter real fcm_na  = 18e6   from (0:inf);
    (*type="instance"*) parameter real fcm_nf  = 36e6   from (0:inf);
    (*type="instance"*) parameter real gcm_pa  = 32e-6  from [0:inf);
    (*type="instance"*) parameter real gcm_pb  = 32e-6  from [0:inf);
    (*type="instance"*) parameter real dcm_pa  = 0      from (-inf:inf);
    (*type="instance"*) parameter real dcm_pb  = 0      from (-inf:inf);
    (*type="instance"*) parameter real fcm_pa  = 15e6   from (0:inf);
    (*type="instance"*) parameter real fcm_pf  = 30e6   from (0:inf);

    // selection, input pair and bias input
    (*type="instance"*) parameter real vwin    = 2e-3   from (0:inf);
    (*type="instance"*) parameter real vlogic  = 50e-3  from (0:inf);
    (*type="instance"*) parameter real vlin    = 70e-3  from (0:inf);
    (*type="instance"*) parameter real rbias   = 60e3   from (0:inf);

    // Internal states are currents scaled by rstate, so they sit near 1 V,
    // and every time constant is written against wref so that the rows of
    // the matrix stay of one size.
    localparam real rstate = 1e4;
    localparam real wref   = 2 * `M_PI * 1e8;

    // exp(slope * step), bounded so that no extrapolation overflows
    analog function real tilt;
        input slope, step;
        real slope, step;
        tilt = exp(min(max(slope * step, -10), 10));
    endfunction

    real vid, icm;
    real s_n, s_p, lp_on, ctrl;
    real e_na, e_nb, e_pa, e_pb, share_n, share_p;
    real gm_n, gm_p, i_n, i_p;
    real wc_n, wc_p, wu_n, wu_p, wcm_n, wcm_p;
    real go_na, go_nb, go_pa, go_pb;
    real t_na, t_nb, t_pa, t_pb;
    real i_core, i_loop, v_cm, cout;

    analog begin
        // ====================================================================
        // Selection
        // ====================================================================
        // n_sel is high above Vref-, p_sel below Vref+. ctrl falls only with
        // both high and LP high, and a b segment runs with its core and ctrl.
        vid   = V(inp, inn);
        icm   = 0.5 * (V(inp, vss) + V(inn, vss));
        s_n   = 0.5 * (1 + tanh((icm - V(vrefn, vss)) / vwin));
        s_p   = 0.5 * (1 - tanh((icm - V(vrefp, vss)) / vwin));
        lp_on = 0.5 * (1 + tanh((V(lp, vss) - 0.5 * V(vdd, vss)) / vlogic));
        ctrl  = 1 - s_n * s_p * lp_on;

        e_na = s_n;
        e_nb = s_n * ctrl;
        e_pa = s_p;
        e_pb = s_p * ctrl;
        share_n = e_nb / (e_na + 1e-12);
        share_p = e_pb / (e_pa + 1e-12);

        V(n_sel, vss) <+ V(vdd, vss) * s_n;
        V(p_sel, vss) <+ V(vdd, vss) * s_p;

        // bias input, a plain load
        I(ibias, vss) <+ V(ibias, vss) / rbias;

        // ====================================================================
        // Input pairs
        // ====================================================================
        gm_n = tilt(kgm_n, icm - icm_fit) * (gm_na * e_na + gm_nb * e_nb);
        gm_p = tilt(kgm_p, icm - icm_fit) * (gm_pa * e_pa + gm_pb * e_pb);
        i_n  = gm_n * vlin * tanh(vid / vlin);
        i_p  = gm_p * vlin * tanh(vid / vlin);

        // ====================================================================
        // Input-drain nodes
        // ====================================================================
        // The cascode passes the pair current with the pole wc. A booster of
        // unity-gain frequency wu regulates the node (the PMOS core's); with
        // none the booster state is held at zero.
        wc_n = 2 * `M_PI * (fc_na + (fc_nf - fc_na) * share_n) * tilt(kfc_n, icm - icm_fit);
        wc_p = 2 * `M_PI * (fc_pa + (fc_pf - fc_pa) * share_p) * tilt(kfc_p, icm - icm_fit);
        wu_n = 2 * `M_PI * (fu_na + (fu_nf - fu_na) * share_n) * tilt(kfu_n, icm - icm_fit);
        wu_p = 2 * `M_PI * (fu_pa + (fu_pf - fu_pa) * share_p) * tilt(kfu_p, icm - icm_fit);

        I(drain_n) <+ ddt(V(drain_n)) / wref + wc_n / wref * (V(drain_n) + V(boost_n) - rstate * i_n);
        I(drain_p) <+ ddt(V(drain_p)) / wref + wc_p / wref * (V(drain_p) + V(boost_p) - rstate * i_p);
        if (fu_na > 0 || fu_nf > 0)
            I(boost_n) <+ ddt(V(boost_n)) / wref + wu_n / wref * (V(boost_n) / a_boost - V(drain_n));
        else
            I(boost_n) <+ V(boost_n);
        if (fu_pa > 0 || fu_pf > 0)
            I(boost_p) <+ ddt(V(boost_p)) / wref + wu_p / wref * (V(boost_p) / a_boost - V(drain_p));
        else
            I(boost_p) <+ V(boost_p);
        i_core = (V(drain_n) + V(boost_n) + V(drain_p) + V(boost_p)) / rstate;

        // ====================================================================
        // Common-mode loops
        // ====================================================================
        // Each loop senses the output common mode through its own pole and
        // pulls it to its own target. Both act on the one output node.
        wcm_n = 2 * `M_PI * (fcm_na + (fcm_nf - fcm_na) * share_n);
        wcm_p = 2 * `M_PI * (fcm_pa + (fcm_pf - fcm_pa) * share_p);
        v_cm  = 0.5 * (V(outp, vss) + V(outn, vss));
        I(sense_n) <+ ddt(V(sense_n, vss)) / wref + wcm_n / wref * (V(sense_n, vss) - v_cm);
        I(sense_p) <+ ddt(V(sense_p, vss)) / wref + wcm_p / wref * (V(sense_p, vss) - v_cm);

        t_na = V(vocm, vss) + dcm_na;
        t_nb = V(vocm, vss) + dcm_nb;
        t_pa = V(vocm, vss) + dcm_pa;
        t_pb = V(vocm, vss) + dcm_pb;

        // ====================================================================
        // Outputs
        // ====================================================================
        // Each segment's output conductance returns to its loop's target, so
        // a core alone holds the output common mode exactly there.
        cout = cout_na + (cout_nf - cout_na) * share_n + cout_pa + (cout_pf - cout_pa) * share_p;
        go_na = tilt(-kro_n, icm - icm_fit) * e_na / ro_na;
        go_nb = tilt(-kro_n, icm - icm_fit) * e_nb / ro_nb;
        go_pa = tilt(-kro_p, icm - icm_fit) * e_pa / ro_pa;
        go_pb = tilt(-kro_p, icm - icm_fit) * e_pb / ro_pb;

        i_loop = e_na * gcm_na * (V(sense_n, vss) - t_na) + e_nb * gcm_nb * (V(sense_n, vss) - t_nb)
               + e_pa * gcm_pa * (V(sense_p, vss) - t_pa) + e_pb * gcm_pb * (V(sense_p, vss) - t_pb);

        I(outp, vss) <+ -0.5 * i_core + i_loop + cout * ddt(V(outp, vss))
            + go_na * (V(outp, vss) - t_na) + go_nb * (V(outp, vss) - t_nb)
            + go_pa * (V(outp, vss) - t_pa) + go_pb * (V(outp, vss) - t_pb);
        I(outn, vss) <+ 0.5 * i_core + i_loop + cout * ddt(V(outn, vss))
            + go_na * (V(outn, vss) - t_na) + go_nb * (V(outn, vss) - t_nb)
            + go_pa * (V(outn, vss) - t_pa) + go_pb * (V(outn, vss) - t_pb);
    end
endmodule
