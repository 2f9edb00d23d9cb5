// mantx_driver: behavioural model of the CMUT transmit driver

`include "disciplines.vams"

module mantx_driver(hs_on, ls_on, keep, out, vddh, vl, vss);
    inout hs_on, ls_on, keep, out, vddh, vl, vss;
    electrical hs_on, ls_on, keep, out, vddh, vl, vss;

    // lag states, 0 (device off) to 1 (device on), in volts
    electrical hs_xlat, hs_shift, hs_gate, ls_xlat, ls_shift, ls_gate;

    // control threshold (half the core) and gate swing (the floating domain)
    parameter real vctrl = 0.9 from (0:inf);
    parameter real vswing = 3.3 from (0:inf);

    // control 50% to the start of the gate's edge, on and off; gate edge time constants
    parameter real hs_dead_on = 1n from (0:inf);
    parameter real hs_dead_off = 1n from (0:inf);
    parameter real hs_tau_on = 0.2n from (0:inf);
    parameter real hs_tau_off = 0.2n from (0:inf);
    parameter real ls_dead_on = 1n from (0:inf);
    parameter real ls_dead_off = 1n from (0:inf);
    parameter real ls_tau_on = 0.2n from (0:inf);
    parameter real ls_tau_off = 0.2n from (0:inf);

    // output devices at full gate drive: saturation current at zero VDS and its slope
    parameter real mp_isat = 20m from (0:inf);
    parameter real mp_lambda = 0.05 from [0:inf);
    parameter real mp_ron = 50 from (0:inf);
    parameter real mp_vth = 1.0 from [0:inf);
    parameter real mn_isat = 20m from (0:inf);
    parameter real mn_lambda = 0.05 from [0:inf);
    parameter real mn_ron = 50 from (0:inf);
    parameter real mn_vth = 1.0 from [0:inf);

    // drain junctions and overlap at the output
    parameter real cout = 0.5p from [0:inf);
    parameter real rkeep = 1.5M from (0:inf);

    // Each lag is tau dx/dt = u - x, written as a current balance on its state node. Keep the state
    // nodes at picofarad scale: a unit capacitor would put 1e9 A through a 1 ns lag.
    localparam real cstate = 1p;
    localparam real wctrl = 0.05;       // control threshold width, V
    localparam real wstage = 0.02;      // stage threshold width, share of the state
    localparam real wdir = 0.01;        // edge direction width, share of the state
    localparam real vknee = 0.1;        // gate overdrive rounding at threshold, V

    real hs_in, ls_in, u, tau, drive, mp_i, mn_i;

    analog function real step;
        input x, w;
        real x, w;
        step = 0.5 * (1 + tanh(x / w));
    endfunction

    // first-order lag: the on constant while the state rises, the off constant while it falls
    analog function real lag_tau;
        input target, state, tau_on, tau_off;
        real target, state, tau_on, tau_off;
        lag_tau = tau_off + (tau_on - tau_off) * step(target - state, wdir);
    endfunction

    // drive from a gate state, 1 at full swing: in proportion to the overdrive (velocity-saturated),
    // rounded over the knee at threshold, where it falls off exponentially
    analog function real overdrive;
        input state, swing, vth, knee;
        real state, swing, vth, knee, d;
        begin
            d = state * swing - vth;
            if (d > 0)
                overdrive = (d + knee * ln(1 + exp(-d / knee))) / (swing - vth);
            else
                overdrive = knee * ln(1 + exp(d / knee)) / (swing - vth);
        end
    endfunction

    analog begin
        // controls at the core threshold
        hs_in = step(V(hs_on, vss) - vctrl, wctrl);
        ls_in = step(V(ls_on, vss) - vctrl, wctrl);

        // high side: translator and shifter share the dead time, the pre-driver sets the gate edge
        u = hs_in;
        tau = lag_tau(u, V(hs_xlat), hs_dead_on, hs_dead_off) / (2 * ln(2));
        I(hs_xlat) <+ cstate * (V(hs_xlat) - u) / tau + ddt(cstate * V(hs_xlat));
        u = step(V(hs_xlat) - 0.5, wstage);
        tau = lag_tau(u, V(hs_shift), hs_dead_on, hs_dead_off) / (2 * ln(2));
        I(hs_shift) <+ cstate * (V(hs_shift) - u) / tau + ddt(cstate * V(hs_shift));
        u = step(V(hs_shift) - 0.5, wstage);
        tau = lag_tau(u, V(hs_gate), hs_tau_on, hs_tau_off);
        I(hs_gate) <+ cstate * (V(hs_gate) - u) / tau + ddt(cstate * V(hs_gate));

        // low side
        u = ls_in;
        tau = lag_tau(u, V(ls_xlat), ls_dead_on, ls_dead_off) / (2 * ln(2));
        I(ls_xlat) <+ cstate * (V(ls_xlat) - u) / tau + ddt(cstate * V(ls_xlat));
        u = step(V(ls_xlat) - 0.5, wstage);
        tau = lag_tau(u, V(ls_shift), ls_dead_on, ls_dead_off) / (2 * ln(2));
        I(ls_shift) <+ cstate * (V(ls_shift) - u) / tau + ddt(cstate * V(ls_shift));
        u = step(V(ls_shift) - 0.5, wstage);
        tau = lag_tau(u, V(ls_gate), ls_tau_on, ls_tau_off);
        I(ls_gate) <+ cstate * (V(ls_gate) - u) / tau + ddt(cstate * V(ls_gate));

        // output devices: V/Ron at low VDS, limited smoothly to the saturation current
        drive = overdrive(V(hs_gate), vswing, mp_vth, vknee);
        mp_i = drive * mp_isat * (1 + mp_lambda * abs(V(vddh, out))) * tanh(V(vddh, out) / (mp_ron * mp_isat));
        drive = overdrive(V(ls_gate), vswing, mn_vth, vknee);
        mn_i = drive * mn_isat * (1 + mn_lambda * abs(V(out, vl))) * tanh(V(out, vl) / (mn_ron * mn_isat));
        I(vddh, out) <+ mp_i;
        I(out, vl) <+ mn_i;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // receive hold: the keeper, a resistance from VDDH while keep is high
        I(vddh, out) <+ step(V(keep, vss) - vctrl, wctrl) * V(vddh, out) / rkeep;
    end
endmodule
