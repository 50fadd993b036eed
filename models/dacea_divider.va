// Behavioural view of the DACEA read-out, with C_S and the actuator left to the bench.
`include "disciplines.vams"

// exp that continues as a straight line past an argument of 40, so that a follower driven far from its
// target never overflows the solver
`define SOFT_EXP(x) ((x) < 40.0 ? exp(x) : exp(40.0) * (1.0 + (x) - 40.0))

module dacea_divider(VBUF, VIN, VSS, R, D, H, VA, VB, VOUTP, VOUTN);
inout VBUF, VIN, VSS, VA, VB;
input R, D, H;
output VOUTP, VOUTN;
electrical VBUF, VIN, VSS, R, D, H, VA, VB, VOUTP, VOUTN;
electrical GA, GB;                                          // hold nodes

// LOGIC
parameter real v_edge = 1.0 from (0:inf);                   // V, input window of every switching edge

// SWITCHES
parameter real r_recharge = 1.6k from (0:inf);              // M1, VIN to VA
parameter real r_reset_a = 125 from (0:inf);                // M2, VA to VSS
parameter real r_reset_b = 210 from (0:inf);                // M3, VB to VSS
parameter real r_hold_a = 28k from (0:inf);                 // M4, VA to GA
parameter real r_hold_b = 28k from (0:inf);                 // M5, VB to GB

// CHARGES AND LEAKAGE
parameter real c_hold = 107f from (0:inf);                  // GA and GB each to VSS
parameter real c_va = 34f from [0:inf);                     // VA to VSS
parameter real c_p = 18f from [0:inf);                      // VB to VSS
parameter real q_hold_a = 0 from (-inf:inf);                // C, into GA as H rises
parameter real q_hold_b = 0 from (-inf:inf);                // C, into GB as H rises
parameter real q_reset_b = 0 from (-inf:inf);               // C, into VB as R falls
parameter real i_droop = 0 from (-inf:inf);                 // A, from VBUF into GA and GB
parameter real g_drift = 1e-13 from (0:inf);                // S, VB to VSS while M3 is open

// FOLLOWERS
parameter real gain = 0.98 from (0:inf);
parameter real offset_a = 1.1 from (-inf:inf);              // V, VOUTP less gain times GA
parameter real offset_b = 1.1 from (-inf:inf);              // V, VOUTN less gain times GB
parameter real i_follower = 4.5u from (0:inf);              // A, each current source
parameter real v_slope = 0.067 from (0:inf);                // V, inverse of the follower's gm/I
parameter real c_out = 1.2p from (0:inf);                   // VOUTP and VOUTN each to VSS
parameter real v_dsat = 0.15 from (0:inf);                  // V, the current source's headroom
parameter real i_bias = 18u from [0:inf);                   // A, bias branch from VBUF

real half, reset, disconnect, hold;

// A control input read against VBUF / 2: exactly 0 or 1 outside the window, so that an open switch
// leaks nothing, and a quintic step inside it, smooth enough for Newton's method. A tanh of any
// usable width left a reset switch at 2e-7 S while open, which drained VB by 0.1 V over a track.
// An open switch is left without a floor conductance: 1e-15 S to 1e-13 S across every switch
// stopped KLU with "timestep too small" at the second R edge, and 0 S or 1e-12 S did not.
analog function real level;
    input v, threshold, window;
    real v, threshold, window, x;
    begin
        x = (v - threshold) / window + 0.5;
        if (x <= 0.0)
            level = 0.0;
        else if (x >= 1.0)
            level = 1.0;
        else
            level = x * x * x * (10.0 + x * (6.0 * x - 15.0));
    end
endfunction

analog begin
    half = 0.5 * V(VBUF, VSS);
    reset = level(V(R, VSS), half, v_edge);
    disconnect = level(V(D, VSS), half, v_edge);
    hold = level(V(H, VSS), half, v_edge);

    // SWITCHES
    I(VIN, VA) <+ ((1.0 - disconnect) / r_recharge) * V(VIN, VA);
    I(VA, VSS) <+ (reset / r_reset_a) * V(VA, VSS);
    I(VB, VSS) <+ (reset / r_reset_b + g_drift) * V(VB, VSS);
    I(VA, GA) <+ ((1.0 - hold) / r_hold_a) * V(VA, GA);
    I(VB, GB) <+ ((1.0 - hold) / r_hold_b) * V(VB, GB);

    // NODE CHARGES
    I(VA, VSS) <+ ddt(c_va * V(VA, VSS));
    I(VB, VSS) <+ ddt(c_p * V(VB, VSS) + q_reset_b * reset);
    I(GA, VSS) <+ ddt(c_hold * V(GA, VSS) - q_hold_a * hold);
    I(GB, VSS) <+ ddt(c_hold * V(GB, VSS) - q_hold_b * hold);

    // DROOP
    // The leakage comes from the well at VBUF and stops as a hold node nears it. A fixed current would
    // put VB at i_droop / g_drift in the operating point, 230 V at ff and -40 C.
    I(VBUF, GA) <+ i_droop * level(V(VBUF, GA), 0.5 * v_edge, v_edge);
    I(VBUF, GB) <+ i_droop * level(V(VBUF, GB), 0.5 * v_edge, v_edge);

    // FOLLOWERS
    // The operating point sets each output on its target through the follower's gm alone, because
    // Newton's method found no way up the exponential from 0 V at ff and -40 C. The transient
    // starts within microvolts of its own equilibrium.
    if (analysis("static")) begin
        I(VOUTP, VSS) <+ (V(VOUTP, VSS) - gain * V(GA, VSS) - offset_a) * i_follower / v_slope;
        I(VOUTN, VSS) <+ (V(VOUTN, VSS) - gain * V(GB, VSS) - offset_b) * i_follower / v_slope;
        I(VBUF, VSS) <+ 2.0 * i_follower;
    end else begin
        // Each current source falls off as its output nears VBUF, which sets the top of the output swing.
        I(VBUF, VOUTP) <+ i_follower * tanh(V(VBUF, VOUTP) / v_dsat);
        I(VBUF, VOUTN) <+ i_follower * tanh(V(VBUF, VOUTN) / v_dsat);
        I(VOUTP, VSS) <+ i_follower * `SOFT_EXP((V(VOUTP, VSS) - gain * V(GA, VSS) - offset_a) / v_slope);
        I(VOUTN, VSS) <+ i_follower * `SOFT_EXP((V(VOUTN, VSS) - gain * V(GB, VSS) - offset_b) / v_slope);
    end
    I(VOUTP, VSS) <+ ddt(c_out * V(VOUTP, VSS));
    I(VOUTN, VSS) <+ ddt(c_out * V(VOUTN, VSS));

    // BIAS BRANCH
    I(VBUF, VSS) <+ i_bias * level(V(VBUF, VSS), 0.5 * v_edge, v_edge);
end
endmodule
