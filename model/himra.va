// ----------------------------------------------------------------------
// himra.va    HIMRA behavioural model at 2.2 GHz
// ----------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

// Every complex admittance y = g + j w c of the stack and the follower is
// fitted at 2.2 GHz, so the model holds exactly there and only roughly
// away from it. Currents are those drawn by the model from each node.
module himra_va(rfin, rfout, outc, vss);
    inout rfin, rfout, outc, vss;
    electrical rfin, rfout, outc, vss;
    electrical dn, dp, tn, tp, iln, ilp;

    // ==================================================================
    // Parameters
    // ==================================================================
    // pad and input
    parameter real c_pad  = 100e-15;
    parameter real g_in   = 20e-3;
    parameter real c_in   = 0;
    parameter real g_rn   = 0;            // drains back into RFIN
    parameter real c_rn   = 0;
    parameter real g_rp   = 0;
    parameter real c_rp   = 0;

    // stack transconductance into each drain
    parameter real a1n    = 10e-3;
    parameter real a2n    = 0;
    parameter real a3n    = 0;
    parameter real b1n    = 0;            // quadrature part of a1n, in seconds times siemens
    parameter real a1p    = 10e-3;
    parameter real a2p    = 0;
    parameter real a3p    = 0;
    parameter real b1p    = 0;

    // drain nodes, less their tanks
    parameter real g_dn   = 0;
    parameter real c_dn   = 0;
    parameter real g_dp   = 0;
    parameter real c_dp   = 0;
    parameter real g_np   = 0;            // DP into DN through XS
    parameter real c_np   = 0;
    parameter real g_pn   = 0;            // DN into DP through XS
    parameter real c_pn   = 0;

    // off-core tanks
    parameter real l_tank = 7e-9    from (0:inf);
    parameter real r_tank = 9.676   from (0:inf);
    parameter real c_tank = 0       from [0:inf);   // each inductor's own

    // coupling capacitors and OUTC
    parameter real c_cn   = 0;
    parameter real c_cp   = 0;
    parameter real g_os   = 0;            // OUTC, stack side
    parameter real c_os   = 0;
    parameter real g_bi   = 0;            // OUTC, follower input
    parameter real c_bi   = 0;

    // follower: NMOS push, PMOS pull
    parameter real g_f        = 10e-3   from (0:inf);
    parameter real pull_share = 0.5     from (0:1);   // part of g_f that the pull carries
    parameter real i_rest     = 300e-6  from (0:inf); // each device at rest
    parameter real alpha      = 2       from [1:50];   // 1 velocity-saturated, 2 square law, large weak inversion
    parameter real c_gs       = 0;
    parameter real g_s        = 0;
    parameter real c_s        = 0;

    // noise current densities, A^2/Hz
    parameter real s_n    = 0       from [0:inf);
    parameter real s_p    = 0       from [0:inf);
    parameter real s_b    = 0       from [0:inf);

    real u, i_n, i_p, v_f, g_push, g_pull, push, pull;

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

    analog begin
        // ==============================================================
        // Input
        // ==============================================================
        I(rfin, vss) <+ g_in * V(rfin) + ddt((c_in + c_pad) * V(rfin));
        I(rfin, vss) <+ g_rn * V(dn) + c_rn * ddt(V(dn));
        I(rfin, vss) <+ g_rp * V(dp) + c_rp * ddt(V(dp));

        // ==============================================================
        // Stack
        // ==============================================================
        u   = V(rfin);
        i_n = a1n * u + a2n * u * u + a3n * u * u * u + b1n * ddt(u);
        i_p = a1p * u + a2p * u * u + a3p * u * u * u + b1p * ddt(u);
        I(dn, vss) <+ -i_n;
        I(dp, vss) <+ -i_p;

        // drain nodes
        I(dn, vss) <+ g_dn * V(dn) + ddt(c_dn * V(dn));
        I(dp, vss) <+ g_dp * V(dp) + ddt(c_dp * V(dp));
        I(dn, vss) <+ g_np * V(dp) + c_np * ddt(V(dp));
        I(dp, vss) <+ g_pn * V(dn) + c_pn * ddt(V(dn));

        // channel noise, as seen at the drains
        I(dn, vss) <+ white_noise(s_n, "stack_n");
        I(dp, vss) <+ white_noise(s_p, "stack_p");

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
        // Coupling into OUTC
        // ==============================================================
        I(dn, outc)  <+ ddt(c_cn * V(dn, outc));
        I(dp, outc)  <+ ddt(c_cp * V(dp, outc));
        I(outc, vss) <+ (g_os + g_bi) * V(outc) + ddt((c_os + c_bi) * V(outc));
        I(outc, vss) <+ white_noise(4 * `P_K * $temperature * g_bi, "bias_feed");

        // ==============================================================
        // Follower
        // ==============================================================
        // Neither device carries less than zero. At rest both carry
        // i_rest, so RFOUT draws no current.
        v_f    = V(outc, rfout);
        g_push = (1 - pull_share) * g_f;
        g_pull = pull_share * g_f;
        push   = i_rest * knee( g_push * v_f / i_rest, alpha);
        pull   = i_rest * knee(-g_pull * v_f / i_rest, alpha);
        I(rfout, vss) <+ pull - push;
        I(outc, rfout) <+ ddt(c_gs * V(outc, rfout));
        I(rfout, vss) <+ g_s * V(rfout) + ddt(c_s * V(rfout));
        I(rfout, vss) <+ white_noise(s_b, "follower");
    end
endmodule
