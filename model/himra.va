// ----------------------------------------------------------------------
// himra.va    HIMRA behavioural model, amplifier and bypass modes
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// The linear part is a nodal admittance g + j w c between every pair of
// RFIN, XS, DN, DP and OUTC, one set for each mode, fitted across 2.0 to
// 2.5 GHz. Cin and the bypass through path are series RC branches, since
// no g + j w c holds them across the band. Currents are those drawn by
// the model from each node.
module himra_va(rfin, rfout, outc, byp, vss);
    inout rfin, rfout, outc, byp, vss;
    electrical rfin, rfout, outc, byp, vss;
    electrical xs, dn, dp, tn, tp, iln, ilp, icin, ithru;

    // ==================================================================
    // Parameters
    // ==================================================================
    // pad and Cin
    parameter real c_pad  = 100e-15;
    parameter real r_cin  = 0       from [0:inf);
    parameter real c_cin  = 10e-12  from (0:inf);

    // amplifier mode, row node then column node: r RFIN, x XS, n DN, p DP, o OUTC
    parameter real g_rr = 0, g_rx = 0, g_rn = 0, g_rp = 0, g_ro = 0;
    parameter real g_xr = 0, g_xx = 0, g_xn = 0, g_xp = 0, g_xo = 0;
    parameter real g_nr = 0, g_nx = 0, g_nn = 0, g_np = 0, g_no = 0;
    parameter real g_pr = 0, g_px = 0, g_pn = 0, g_pp = 0, g_po = 0;
    parameter real g_or = 0, g_ox = 0, g_on = 0, g_op = 0, g_oo = 0;
    parameter real c_rr = 0, c_rx = 0, c_rn = 0, c_rp = 0, c_ro = 0;
    parameter real c_xr = 0, c_xx = 0, c_xn = 0, c_xp = 0, c_xo = 0;
    parameter real c_nr = 0, c_nx = 0, c_nn = 0, c_np = 0, c_no = 0;
    parameter real c_pr = 0, c_px = 0, c_pn = 0, c_pp = 0, c_po = 0;
    parameter real c_or = 0, c_ox = 0, c_on = 0, c_op = 0, c_oo = 0;

    // bypass mode, stack off
    parameter real gb_rr = 0, gb_rx = 0, gb_rn = 0, gb_rp = 0, gb_ro = 0;
    parameter real gb_xr = 0, gb_xx = 0, gb_xn = 0, gb_xp = 0, gb_xo = 0;
    parameter real gb_nr = 0, gb_nx = 0, gb_nn = 0, gb_np = 0, gb_no = 0;
    parameter real gb_pr = 0, gb_px = 0, gb_pn = 0, gb_pp = 0, gb_po = 0;
    parameter real gb_or = 0, gb_ox = 0, gb_on = 0, gb_op = 0, gb_oo = 0;
    parameter real cb_rr = 0, cb_rx = 0, cb_rn = 0, cb_rp = 0, cb_ro = 0;
    parameter real cb_xr = 0, cb_xx = 0, cb_xn = 0, cb_xp = 0, cb_xo = 0;
    parameter real cb_nr = 0, cb_nx = 0, cb_nn = 0, cb_np = 0, cb_no = 0;
    parameter real cb_pr = 0, cb_px = 0, cb_pn = 0, cb_pp = 0, cb_po = 0;
    parameter real cb_or = 0, cb_ox = 0, cb_on = 0, cb_op = 0, cb_oo = 0;

    // bypass through path, RFIN to OUTC
    parameter real r_thru = 100     from [0:inf);
    parameter real c_thru = 1e-12   from (0:inf);

    // BYP threshold: amplifier mode under byp_low, bypass over byp_high
    parameter real byp_low  = 0.3;
    parameter real byp_high = 0.9   from (byp_low:inf);

    // stack nonlinearity from XS into each drain
    parameter real a2n    = 0;
    parameter real a3n    = 0;
    parameter real a2p    = 0;
    parameter real a3p    = 0;

    // off-core tanks
    parameter real l_tank = 7e-9    from (0:inf);
    parameter real r_tank = 9.676   from (0:inf);
    parameter real c_tank = 0       from [0:inf);   // each inductor's own

    // follower: NMOS push, PMOS pull
    parameter real g_f        = 10e-3   from (0:inf);
    parameter real c_f        = 0;                  // quadrature part of g_f
    parameter real pull_share = 0.5     from (0:1);   // part of g_f that the pull carries
    parameter real i_rest     = 300e-6  from (0:inf); // each device at rest
    parameter real alpha      = 2       from [1:50];   // 1 velocity-saturated, 2 square law, large weak inversion
    parameter real c_gs       = 0;
    parameter real g_bi       = 0;                  // OUTC, follower input
    parameter real c_bi       = 0;
    parameter real g_s        = 0;
    parameter real c_s        = 0;

    // noise current densities, A^2/Hz
    parameter real s_n    = 0       from [0:inf);
    parameter real s_p    = 0       from [0:inf);
    parameter real s_b    = 0       from [0:inf);

    real bypass, on, u, v_f, g_push, g_pull, push, pull, x;

    // smoothed max(z, 0), 1/KNEE wide
    `define KNEE 10.0
    analog function real ramp;
        input z;
        real z;
        ramp = (max(`KNEE * z, 0) + ln(1 + exp(-abs(`KNEE * z)))) / `KNEE;
    endfunction

    // Alpha-power law of a device current over its quiescent value, with
    // unit value and unit slope at x = 0; it cuts off as x runs negative
    // and tends to exp(x) as a grows.
    analog function real knee;
        input x, a;
        real x, a, rest, slope;
        begin
            rest  = ramp(1);
            slope = 1 / (1 + exp(-`KNEE));
            knee  = pow(ramp(1 + rest / slope * x / a) / rest, a);
        end
    endfunction

    // one entry of the nodal admittance, weighted between the two modes
    `define ENTRY(row, col, g, c, gb, cb) \
        I(row, vss) <+ ((1 - bypass) * g + bypass * gb) * V(col, vss) \
                     + ((1 - bypass) * c + bypass * cb) * ddt(V(col, vss));

    analog begin
        // ==============================================================
        // Mode
        // ==============================================================
        x      = min(max((V(byp, vss) - byp_low) / (byp_high - byp_low), 0), 1);
        bypass = x * x * (3 - 2 * x);
        on     = 1 - bypass;

        // ==============================================================
        // Pad, Cin and the through path
        // ==============================================================
        // Each series branch current is carried by the voltage of its own
        // node (1 V for 1 A), so a branch switched off leaves no node
        // floating.
        I(rfin, vss) <+ ddt(c_pad * V(rfin, vss));
        I(icin)      <+ V(icin) + r_cin * c_cin * ddt(V(icin)) - c_cin * ddt(V(rfin, xs));
        I(rfin, xs)  <+ V(icin);
        I(ithru)     <+ V(ithru) + r_thru * c_thru * ddt(V(ithru)) - c_thru * ddt(V(rfin, outc));
        I(rfin, outc) <+ bypass * V(ithru);

        // ==============================================================
        // Nodal admittance
        // ==============================================================
        `ENTRY(rfin, rfin, g_rr, c_rr, gb_rr, cb_rr)
        `ENTRY(rfin, xs  , g_rx, c_rx, gb_rx, cb_rx)
        `ENTRY(rfin, dn  , g_rn, c_rn, gb_rn, cb_rn)
        `ENTRY(rfin, dp  , g_rp, c_rp, gb_rp, cb_rp)
        `ENTRY(rfin, outc, g_ro, c_ro, gb_ro, cb_ro)
        `ENTRY(xs  , rfin, g_xr, c_xr, gb_xr, cb_xr)
        `ENTRY(xs  , xs  , g_xx, c_xx, gb_xx, cb_xx)
        `ENTRY(xs  , dn  , g_xn, c_xn, gb_xn, cb_xn)
        `ENTRY(xs  , dp  , g_xp, c_xp, gb_xp, cb_xp)
        `ENTRY(xs  , outc, g_xo, c_xo, gb_xo, cb_xo)
        `ENTRY(dn  , rfin, g_nr, c_nr, gb_nr, cb_nr)
        `ENTRY(dn  , xs  , g_nx, c_nx, gb_nx, cb_nx)
        `ENTRY(dn  , dn  , g_nn, c_nn, gb_nn, cb_nn)
        `ENTRY(dn  , dp  , g_np, c_np, gb_np, cb_np)
        `ENTRY(dn  , outc, g_no, c_no, gb_no, cb_no)
        `ENTRY(dp  , rfin, g_pr, c_pr, gb_pr, cb_pr)
        `ENTRY(dp  , xs  , g_px, c_px, gb_px, cb_px)
        `ENTRY(dp  , dn  , g_pn, c_pn, gb_pn, cb_pn)
        `ENTRY(dp  , dp  , g_pp, c_pp, gb_pp, cb_pp)
        `ENTRY(dp  , outc, g_po, c_po, gb_po, cb_po)
        `ENTRY(outc, rfin, g_or, c_or, gb_or, cb_or)
        `ENTRY(outc, xs  , g_ox, c_ox, gb_ox, cb_ox)
        `ENTRY(outc, dn  , g_on, c_on, gb_on, cb_on)
        `ENTRY(outc, dp  , g_op, c_op, gb_op, cb_op)
        `ENTRY(outc, outc, g_oo, c_oo, gb_oo, cb_oo)

        // ==============================================================
        // Stack
        // ==============================================================
        u = V(xs, vss);
        I(dn, vss) <+ -on * (a2n * u * u + a3n * u * u * u);
        I(dp, vss) <+ -on * (a2p * u * u + a3p * u * u * u);

        // channel noise, as seen at the drains
        I(dn, vss) <+ white_noise(on * on * s_n, "stack_n");
        I(dp, vss) <+ white_noise(on * on * s_p, "stack_p");

        // ==============================================================
        // Tanks
        // ==============================================================
        // Each inductor current is carried by the voltage of its own node
        // (1 V for 1 A), so the model needs no voltage contribution.
        I(dn, tn)  <+ V(dn, tn) / r_tank;
        I(dn, tn)  <+ white_noise(4 * `P_K * $temperature / r_tank, "tank_n");
        I(tn, vss) <+ V(iln);
        I(iln)     <+ ddt(l_tank * V(iln)) - V(tn, vss);
        I(dn, vss) <+ ddt(c_tank * V(dn));

        I(tp, vss) <+ V(tp, vss) / r_tank;
        I(tp, vss) <+ white_noise(4 * `P_K * $temperature / r_tank, "tank_p");
        I(dp, tp)  <+ V(ilp);
        I(ilp)     <+ ddt(l_tank * V(ilp)) - V(dp, tp);
        I(dp, vss) <+ ddt(c_tank * V(dp));

        // ==============================================================
        // Follower
        // ==============================================================
        // Neither device carries less than zero. At rest both carry
        // i_rest, so RFOUT draws no current.
        I(outc, vss) <+ g_bi * V(outc) + ddt(c_bi * V(outc));
        I(outc, vss) <+ white_noise(4 * `P_K * $temperature * g_bi, "bias_feed");
        v_f    = V(outc, rfout);
        g_push = (1 - pull_share) * g_f;
        g_pull = pull_share * g_f;
        push   = i_rest * knee( g_push * v_f / i_rest, alpha);
        pull   = i_rest * knee(-g_pull * v_f / i_rest, alpha);
        I(rfout, vss)  <+ pull - push;
        I(rfout, vss)  <+ -c_f * ddt(v_f);
        I(outc, rfout) <+ ddt(c_gs * v_f);
        I(rfout, vss)  <+ g_s * V(rfout) + ddt(c_s * V(rfout));
        I(rfout, vss)  <+ white_noise(s_b, "follower");
    end
endmodule
