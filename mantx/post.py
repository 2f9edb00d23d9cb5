"""Figures of the benches, from what their decks wrote."""

import argparse
import math
import os
import re
import sys

import numpy as np

from . import noise as noise_mod
from . import stress as stress_mod
from . import supply, waves
from .netlist import read_netlist
from .raw import MeasureError, find_plot, read_raw, transient

BENCHES = ("function", "pulse", "pulse5", "static", "powerup", "powerdown", "reset_first", "flip", "noise",
           "out_stage", "xlat", "vlsw", "rxburst", "reset_held", "held_pulse")
RAILS = (("vddh", "vvddh", "vddh_s", None), ("vl", "vvl", "vl_s", None), ("vfh", "vvfh", "vddh_s", "vfh_s"),
         ("vfl", "vvfl", "vfl_s", "vl_s"), ("core", "vvdd", "vdd_s", None))
POWER_RAILS = ("vddh", "vfh", "vfl", "core")    # VL is not counted (specification, "Power")
VGS_LIMIT, VDS_LIMIT = 3.6, 10.0
LOW_SWING_V = 2.0   # a shifter under this swing cannot flip: Vth3 + Vth6 is 1.6 to 1.9 V over the corners

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A number with an optional SPICE suffix: 100n, 1.5u, 2e-6, 1.8meg."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\s*", text.lower())
    if not m:
        raise MeasureError("not a number: %r" % text)
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


def window(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise MeasureError("a window is T0:T1, not %r" % text)
    t0, t1 = number(parts[0]), number(parts[1])
    if t1 <= t0:
        raise MeasureError("window %r ends before it starts" % text)
    return t0, t1


def pair(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(p.strip().isdigit() for p in parts):
        raise MeasureError("expected NP:NN (two whole numbers), not %r" % text)
    return int(parts[0]), int(parts[1])


def env(name):
    v = os.environ.get(name)
    if v is None or not v.strip():
        raise MeasureError("environment variable %s is not set" % name)
    return v


def env_float(name):
    v = env(name)
    try:
        x = float(v)
    except ValueError:
        raise MeasureError("environment variable %s=%r is not a number" % (name, v))
    if not math.isfinite(x):
        raise MeasureError("environment variable %s=%r is not finite" % (name, v))
    return x


def env_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("environment variable SIGNOFF_DIR is not set")
    if not os.path.isdir(d):
        raise MeasureError("SIGNOFF_DIR %s is not a folder" % d)
    return d


class Out:
    """Collects the printed lines so that a bench can still say ok = 0 when it stops on an error."""

    def __init__(self):
        self.lines = []

    def fig(self, name, value, fmt="%.4f"):
        if not np.isfinite(value):
            raise MeasureError("figure %s came out as %r" % (name, value))
        self.say(("%s = " + fmt) % (name, value))

    def note(self, text):
        self.say("# " + text)

    def say(self, line):
        print(line, flush=True)
        self.lines.append(line)


def _raw_path(args, bench):
    name = args.raw[0] if args.raw else bench + ".raw"
    return os.path.join(args.sdir, name)


def _netlist(args, out):
    nl = read_netlist(args.sdir, args.root, os.environ.get("PDK_ROOT"))
    out.note("netlist: " + nl.summary())
    return nl


def _stress(args, nl, plot, out):
    res = stress_mod.measure(nl, plot, args.min_devices)
    for line in stress_mod.report(res):
        out.say(line)
    return res


def _conduction(plot, args, expect):
    t = plot.real("time")
    return waves.conduction(t, plot.real("vddh"), plot.real(args.gp), plot.real(args.gn), plot.real("vl"),
                            expect[0], expect[1])


def _schedule(args):
    cmds, periods = [], []
    for p in args.pulse or []:
        parts = p.split(":")
        if len(parts) != 3:
            raise MeasureError("--pulse is T0:PERIOD:COUNT, not %r" % p)
        t0, per, count = number(parts[0]), number(parts[1]), int(number(parts[2]))
        if per <= 0 or count < 1:
            raise MeasureError("--pulse %r: period and count must be positive" % p)
        periods.append(per)
        for k in range(count):
            cmds.append((t0 + k * per, "l"))
            cmds.append((t0 + k * per + per / 2, "h"))
    for c in args.cmd or []:
        cmds.extend(_commands(c))
    if not cmds:
        raise MeasureError("function needs a commanded schedule (--pulse or --cmd)")
    if args.within is not None:
        within = number(args.within)
    elif periods:
        within = min(periods) / 2
    else:
        raise MeasureError("--within is needed when the schedule is given by --cmd alone")
    return sorted(cmds), within


def bench_function(args, out):
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    if args.gate_transitions is None or len(args.gate_transitions) != 1:
        raise MeasureError("function needs one --gate-transitions NP:NN")
    if args.min_devices is None:
        raise MeasureError("function needs --min-devices N")
    if args.launch is None or args.control_gap is None:
        raise MeasureError("function needs --launch T and --control-gap T")
    cmds, within = _schedule(args)
    launch, gap = number(args.launch), number(args.control_gap)
    plot = transient(_raw_path(args, "function"))
    t, vout = plot.real("time"), plot.real("out")
    hs_on, ls_on = plot.real("hs_on"), plot.real("ls_on")
    ok = True

    # match each command with the control edge that the sequencer made, and time the output from it
    found, extra = waves.launches(t, hs_on, ls_on, vdd, cmds, launch)
    for x in found:
        name = "hs_on" if x.level == "h" else "ls_on"
        start = x.t_ctrl
        if start is None:
            ok = False
            start = x.t_cmd
            out.note("%s did not rise within %.4g ns of the command at %.4f ns" % (name, launch * 1e9, x.t_cmd * 1e9))
        if waves.reach_time(t, vout, start, x.level, vl, vddh, within) is None:
            ok = False
            out.note("output did not reach %s within %.4g ns of %s rising at %.4f ns"
                     % ("VDDH" if x.level == "h" else "VL", within * 1e9, name, start * 1e9))
    for te, name in extra:
        ok = False
        out.note("%s rose at %.4f ns with no command: an extra pulse" % (name, te * 1e9))
    out.note("%d commanded levels checked: each control within %.4g ns of its command, the output within "
             "%.4g ns of the control" % (len(cmds), launch * 1e9, within * 1e9))

    # check the gap at each handover between the controls
    hands, both = waves.handovers(t, hs_on, ls_on, vdd)
    if both > 0:
        ok = False
        out.note("hs_on and ls_on are both high for %.4f ns" % (both * 1e9))
    for h in hands:
        if abs(h.gap - gap) > waves.GAP_TOLERANCE:
            ok = False
            out.note("%s rises %.4f ns after the other control fell at %.4f ns, not %.4g ns"
                     % (h.name, h.gap * 1e9, h.t_fall * 1e9, gap * 1e9))
    if hands:
        out.fig("control_gap_min_ns", min(h.gap for h in hands) * 1e9)
        out.fig("control_gap_max_ns", max(h.gap for h in hands) * 1e9)
        out.note("%d handovers between the controls" % len(hands))
    else:
        ok = False
        out.note("no handover between the controls: the gate dead time has no control gap to stand on")

    for w in args.receive or []:
        t0, t1 = window(w)
        held, vmin, vmax = waves.hold(t, vout, t0, t1, "h", vl, vddh)
        out.note("receive %.4g..%.4g us: output %.4f..%.4f V" % (t0 * 1e6, t1 * 1e6, vmin, vmax))
        if not held:
            ok = False
            out.note("output left VDDH (within 10%% of the swing) in the receive window %s" % w)
    nl = _netlist(args, out)
    _stress(args, nl, plot, out)
    # The gate transitions are counted in full: with the data present, a count other than the commanded
    # one means the driver did not do its job (ok = 0, the overlap still measured and printed), never a
    # pass; only a missing vector or node is an error.
    exp_p, exp_n = pair(args.gate_transitions[0])
    cond = _conduction(plot, args, (None, None))
    out.fig("overlap_ns", cond.overlap * 1e9)
    out.note("gate transitions: PMOS %d (commanded %d), NMOS %d (commanded %d)"
             % (cond.p_transitions, exp_p, cond.n_transitions, exp_n))
    counts_ok = (cond.p_transitions, cond.n_transitions) == (exp_p, exp_n)
    if not counts_ok:
        ok = False
        out.note("gate transitions differ from the commanded schedule")

    # in reset both controls are low, both output devices off, and the output stays at VDDH (the park)
    for w in args.reset or []:
        t0, t1 = window(w)
        q = waves.quiet(t, hs_on, ls_on, vout, cond, t0, t1, vl, vddh)
        out.note("reset %.4g..%.4g us: controls at most %.4f V, output %.4f..%.4f V, %s"
                 % (t0 * 1e6, t1 * 1e6, q.control_max, q.out_min, q.out_max,
                    " and ".join(q.conducting) + " conducting" if q.conducting else "both devices off"))
        if q.control_max >= vdd / 2 or q.conducting or not q.held:
            ok = False
            out.note("reset window %s: a control high, a device conducting, or the output off VDDH" % w)

    if cond.gate_dead is not None:
        out.fig("gate_dead_ns", cond.gate_dead * 1e9)
    elif counts_ok:
        raise MeasureError("no device turned on after the other had conducted: gate dead time undecided")
    else:
        out.note("gate dead time undecided (no device turned on after the other had conducted)")
    if cond.overlap > 0:
        ok = False
    out.fig("ok", 1 if ok else 0, "%d")


def _edge_figures(out, edges, start):
    """Print the worst delay and edge each way of the output edges after start; returns the four."""
    dr, df, er, ef = waves.worst_edges(edges)
    out.note("%d output edges after %.4g ns" % (len(edges), start * 1e9))
    out.fig("delay_rise_ns", dr.delay * 1e9)
    out.fig("delay_fall_ns", df.delay * 1e9)
    out.fig("rise_ns", er.edge * 1e9)
    out.fig("fall_ns", ef.edge * 1e9)
    return dr, df, er, ef


def bench_pulse(args, out, bench):
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    plot = transient(_raw_path(args, bench))
    t = plot.real("time")
    start = number(args.start) if args.start else 0.0
    edges = waves.output_edges(t, plot.real("hs_on"), plot.real("ls_on"), plot.real("out"), vdd, vl, vddh,
                               start, args.edges)
    dr, df, er, ef = _edge_figures(out, edges, start)
    out.note("worst rise delay at %.4f ns, fall delay at %.4f ns, rise at %.4f ns, fall at %.4f ns"
             % (dr.t50 * 1e9, df.t50 * 1e9, er.t50 * 1e9, ef.t50 * 1e9))
    if bench == "pulse":
        if args.period is None:
            raise MeasureError("pulse needs --period for its power figure")
        period = number(args.period)
        t0 = number(args.t0) if args.t0 else 0.0
        w0, w1, n = supply.power_window(t, period, t0, args.periods)
        parts = {}
        for name, src, plus, minus in RAILS:
            vm = plot.real(minus) if minus else np.zeros_like(t)
            parts[name] = supply.delivered_power_w(t, plot.real(plus), vm, plot.real("i(%s)" % src), w0, w1)
        total, counted = supply.total_power_mw({k: parts[k] for k in POWER_RAILS})
        out.note("power over %d periods of %.4g ns, %.4f..%.4f us" % (n, period * 1e9, w0 * 1e6, w1 * 1e6))
        for k in POWER_RAILS:
            out.fig("power_%s_mw" % k, counted[k])
            if parts[k] < 0:
                out.note("%s absorbs %.4f mW on average: counted zero" % (k, -parts[k] * 1e3))
        out.note("VL delivers %.4f mW (not counted)" % (parts["vl"] * 1e3))
        out.fig("power_mw", total)


def bench_static(args, out):
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    if not args.high or not args.low:
        raise MeasureError("static needs --high T0:T1 and --low T0:T1")
    plot = transient(_raw_path(args, "static"))
    t = plot.real("time")
    names = ("hs_on", "ls_on") + (("keep", "restore", "rx_on") if args.receive else ())
    controls = [(n, plot.real(n)) for n in names]
    vout = plot.real("out")
    states = [("high", args.high, "h"), ("low", args.low, "l")]
    if args.receive:
        if len(args.receive) != 1:
            raise MeasureError("static takes one --receive window")
        states.append(("receive", args.receive[0], "h"))
    for state, w, level in states:
        t0, t1 = window(w)
        supply.check_static_window(t, controls, vdd, t0, t1)
        held, vmin, vmax = waves.hold(t, vout, t0, t1, level, vl, vddh)
        if not held:
            raise MeasureError("output is not held %s in its window %s (%.4f..%.4f V)" % (state, w, vmin, vmax))
        for name, src, _, _ in RAILS:
            out.fig("%s_%s_ua" % (name, state), supply.static_current_ua(t, plot.real("i(%s)" % src), t0, t1),
                    "%.6g")



def _rise_times(t, v, vdd):
    tc, _ = waves.crossings(t, v, vdd / 2, "rise")
    return [float(x) for x in tc]


def _receive_sequence(args, plot, out, bench):
    """Judge a run of the sequencer's transmit pulses and its move to receive; returns (ok, ls_on rises,
    restore rise, rx_on rise). The output follows each control, the receive controls keep their order at
    the pins, the output holds VDDH from rx_on to the end, no stress, the commanded gate transitions and
    no overlap; prints the stress and MIM figures."""
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    t, vout = plot.real("time"), plot.real("out")
    ctrl = {n: plot.real(n) for n in waves.RECEIVE_CONTROLS}
    within = number(args.within)
    ok = True

    # each transmit pulse: ls_on takes the output to VL, hs_on back to VDDH
    lows, highs = _rise_times(t, ctrl["ls_on"], vdd), _rise_times(t, ctrl["hs_on"], vdd)
    if len(lows) != args.pulses:
        ok = False
        out.note("ls_on rose %d times, not %d" % (len(lows), args.pulses))
    for name, times, level in (("ls_on", lows, "l"), ("hs_on", highs, "h")):
        for x in times:
            if waves.reach_time(t, vout, x, level, vl, vddh, within) is None:
                ok = False
                out.note("output did not reach %s within %.4g ns of %s rising at %.4f ns"
                         % ("VDDH" if level == "h" else "VL", within * 1e9, name, x * 1e9))

    # the receive sequence at the driver's pins
    restores, rx_ons = waves.restore_rises(t, ctrl, vdd), _rise_times(t, ctrl["rx_on"], vdd)
    if len(restores) != 1 or len(rx_ons) != 1 or rx_ons[0] < restores[0]:
        raise MeasureError("%s needs one restore and then one rx_on; found %d restore and %d rx_on rises"
                           % (bench, len(restores), len(rx_ons)))
    t_restore, t_rx = restores[0], rx_ons[0]
    out.note("restore rises at %.4f ns, rx_on at %.4f ns" % (t_restore * 1e9, t_rx * 1e9))
    for what, seconds in waves.receive_order(t, ctrl, vdd, 0.5e-9):
        ok = False
        out.note("%s for %.4f ns" % (what, seconds * 1e9))

    # output held at VDDH by the keeper in receive
    held, vmin, vmax = waves.hold(t, vout, t_rx, t[-1], "h", vl, vddh)
    out.note("receive: output %.4f..%.4f V" % (vmin, vmax))
    if not held:
        ok = False
        out.note("output left VDDH (within 10% of the swing) in receive")

    nl = _netlist(args, out)
    res = _stress(args, nl, plot, out)
    if res.vgs_max > VGS_LIMIT or res.vds_max > VDS_LIMIT:
        ok = False
    for line in stress_mod.mim_report(stress_mod.mim_measure(nl, plot, args.min_mims)):
        out.say(line)
    exp_p, exp_n = pair(args.gate_transitions[0])
    cond = _conduction(plot, args, (None, None))
    out.fig("overlap_ns", cond.overlap * 1e9)
    out.note("gate transitions: PMOS %d (commanded %d), NMOS %d (commanded %d)"
             % (cond.p_transitions, exp_p, cond.n_transitions, exp_n))
    if (cond.p_transitions, cond.n_transitions) != (exp_p, exp_n) or cond.overlap > 0:
        ok = False
    return ok, lows, t_restore, t_rx


def _needs(args, bench, names):
    for name in names:
        if getattr(args, name) is None:
            raise MeasureError("%s needs --%s" % (bench, name.replace("_", "-")))


def bench_rxburst(args, out):
    _needs(args, "rxburst", ("pulses", "within", "gate_transitions", "min_devices", "min_mims", "recovery"))
    plot = transient(_raw_path(args, "rxburst"))
    t, rx = plot.real("time"), plot.real("rx")
    ok, lows, t_restore, t_rx = _receive_sequence(args, plot, out, "rxburst")
    if not lows:
        raise MeasureError("rxburst needs a transmit pulse before the restore")

    # rx: still through the burst, then settled 2 us after rx_on
    t_ref = lows[0] - 20e-9
    out.fig("rx_isolation_mv", waves.excursion(t, rx, t_ref, t_ref, t_restore) * 1e3)
    first, span = window(args.recovery)
    out.fig("rx_recovery_mv", waves.drift(t, rx, t_rx + first, t_rx + first + span) * 1e3)
    out.note("rx at %.4f V before the burst, %.4f V %.4g us after rx_on"
             % (np.interp(t_ref, t, rx), np.interp(t_rx + first, t, rx), first * 1e6))
    out.fig("ok", 1 if ok else 0, "%d")


def bench_reset_held(args, out):
    _needs(args, "reset_held", ("pulses", "within", "gate_transitions", "min_devices", "min_mims", "park"))
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    plot = transient(_raw_path(args, "reset_held"))
    t = plot.real("time")
    ok, _, _, _ = _receive_sequence(args, plot, out, "reset_held")

    # in reset the park: restore alone high, the output held at VDDH
    t0, t1 = window(args.park)
    _, rst = waves.clip(t, plot.real("rst_n"), t0, t1)
    if np.any(rst > vdd / 2):
        raise MeasureError("rst_n is not low throughout the park window %s" % args.park)
    for name in waves.RECEIVE_CONTROLS:
        _, v = waves.clip(t, plot.real(name), t0, t1)
        if np.any(v > vdd / 2) if name != "restore" else np.any(v <= vdd / 2):
            ok = False
            out.note("in reset (%s) %s is %s" % (args.park, name, "low" if name == "restore" else "high"))
    held, vmin, vmax = waves.hold(t, plot.real("out"), t0, t1, "h", vl, vddh)
    out.note("in reset (%s) the output is at %.4f..%.4f V" % (args.park, vmin, vmax))
    out.fig("reset_out_v", vmin)
    if not held:
        ok = False
        out.note("the output is not held at VDDH (within 10% of the swing) in reset")
    out.fig("ok", 1 if ok else 0, "%d")


def bench_held_pulse(args, out):
    _needs(args, "held_pulse", ("pulses", "within", "gate_transitions", "min_devices", "min_mims"))
    plot = transient(_raw_path(args, "held_pulse"))
    ok, _, _, _ = _receive_sequence(args, plot, out, "held_pulse")
    out.fig("ok", 1 if ok else 0, "%d")


def _ramp_plots(args, default):
    """(tag, plot) of every transient plot of the --raw files, each with a rising time axis and no nan."""
    plots = []
    for f in args.raw or [default]:
        path = os.path.join(args.sdir, f)
        for p in read_raw(path):
            if not p.plotname.lower().startswith("transient"):
                continue
            t = p.real("time")
            if np.any(np.diff(t) <= 0) or not all(np.all(np.isfinite(v)) for v in p.data):
                raise MeasureError("%s: bad transient plot (time not rising, or nan)" % path)
            plots.append(("%s (%s)" % (os.path.basename(path), p.title), p))
    if not plots:
        raise MeasureError("no transient plot in %s" % ", ".join(args.raw or [default]))
    return plots


def _each(values, plots, option):
    """One value of a per-plot option for each plot: as many values as plots, or one for all."""
    if not values:
        raise MeasureError("%s is needed" % option)
    if len(values) == 1:
        values = values * len(plots)
    if len(values) != len(plots):
        raise MeasureError("%d %s for %d transient plots" % (len(values), option, len(plots)))
    return values


def _commands(text):
    """[(time, 'h' or 'l')] from T:h|l[,T:h|l...]."""
    cmds = []
    for item in text.split(","):
        parts = item.split(":")
        if len(parts) != 2 or parts[1].strip().lower() not in ("h", "l"):
            raise MeasureError("--cmd items are T:h or T:l, not %r" % item)
        cmds.append((number(parts[0]), parts[1].strip().lower()))
    return sorted(cmds)


def _held_gates(plot, args):
    """Each output gate's drive less the conduction mark (on where positive), held at its last state while
    its floating swing is under LOW_SWING_V."""
    vddh, vl, m = plot.real("vddh"), plot.real("vl"), waves.CONDUCT_MARGIN_V
    p = waves.held_state(vddh - plot.real(args.gp) - m, vddh - plot.real("vfh") < LOW_SWING_V)
    n = waves.held_state(plot.real(args.gn) - vl - m, plot.real("vfl") - vl < LOW_SWING_V)
    return p, n


def _ramp_judge(args, nl, tag, plot, t_from, expect, judged, limit, out):
    """Stress, overlap, gate counts and rail peak of one ramp plot; returns (ok, StressResult, overlap, peak).

    The overlap is taken over the whole run; the commanded gate transitions are counted from t_from (before
    it, while a floating domain is below the devices' thresholds, a gate may pass the 0.5 V conduction mark
    and back: reported, and judged only through the overlap); each gate is held at its last state while
    its floating swing is under 2 V, for the same reason. Rail currents count where judged(t) holds.
    """
    t = plot.real("time")
    ok = True
    res = stress_mod.measure(nl, plot, args.min_devices)
    out.note("%s: vgs %.4f V on %s, vds %.4f V on %s" % (tag, res.vgs_max, res.worst_vgs.name,
                                                           res.vds_max, res.worst_vds.name))
    if res.vgs_max > VGS_LIMIT or res.vds_max > VDS_LIMIT:
        ok = False
        out.note("%s: stress over %.1f V VGS or %.1f V VDS" % (tag, VGS_LIMIT, VDS_LIMIT))

    # count the gate transitions from t_from, each gate held at its last state while its floating swing is
    # under LOW_SWING_V: there the shifter cannot be commanded, and its pre-driver's output is whatever
    # the devices' leakage and the wake-up skew make it
    cond = _conduction(plot, args, (None, None))
    k = int(np.searchsorted(t, t_from))
    p, n = _held_gates(plot, args)
    m, zero = waves.CONDUCT_MARGIN_V, np.zeros(len(t))
    after = waves.conduction(t[k:], p[k:] + m, zero[k:], n[k:] + m, zero[k:], expect[0], expect[1])
    total = waves.conduction(t, p + m, zero, n + m, zero)
    out.note("%s: gate transitions, each gate held while its swing is under %.1f V, before %.4f us: PMOS %d, "
             "NMOS %d; after: PMOS %d, NMOS %d; as the gates move, whole run: PMOS %d, NMOS %d"
             % (tag, LOW_SWING_V, t_from * 1e6, total.p_transitions - after.p_transitions,
                total.n_transitions - after.n_transitions, after.p_transitions, after.n_transitions,
                cond.p_transitions, cond.n_transitions))
    if cond.overlap > 0:
        ok = False
        out.note("%s: output devices conduct together for %.4f ns" % (tag, cond.overlap * 1e9))

    # rail currents where judged
    mask = judged(t)
    peak = 0.0
    for name, src, _, _ in RAILS:
        i = plot.real("i(%s)" % src)[mask]
        if len(i) == 0:
            raise MeasureError("%s: no point where the rail currents are judged" % tag)
        kk = int(np.argmax(np.abs(i)))
        pk = float(abs(i[kk])) * 1e3
        peak = max(peak, pk)
        if pk > limit:
            ok = False
            out.note("%s: %s source current reaches %.4f mA at %.4f us (limit %.4g mA)"
                     % (tag, name, pk, t[mask][kk] * 1e6, limit))
    return ok, res, cond.overlap, peak


def _ramp_figures(out, ok, overlap, vgs, vds, peak):
    out.fig("overlap_ns", overlap * 1e9)
    out.fig("vgs_max_v", vgs)
    out.fig("vds_max_v", vds)
    out.fig("rail_peak_ma", peak)
    out.fig("ok", 1 if ok else 0, "%d")


def bench_powerup(args, out):
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    if args.rail_limit_ma is None or args.within is None or args.min_devices is None:
        raise MeasureError("powerup needs --rail-limit-ma, --within and --min-devices")
    if not args.gate_transitions:
        raise MeasureError("powerup needs --gate-transitions NP:NN")
    within, limit = number(args.within), number(args.rail_limit_ma)
    plots = _ramp_plots(args, "powerup.raw")
    expects = [pair(g) for g in _each(args.gate_transitions, plots, "--gate-transitions")]
    nl = _netlist(args, out)
    ok, overlap, vgs, vds, peak = True, 0.0, 0.0, 0.0, 0.0
    for (tag, plot), expect in zip(plots, expects):
        t = plot.real("time")
        hs_r, _ = waves.crossings(t, plot.real("hs_on"), vdd / 2, "rise")
        if len(hs_r) == 0:
            raise MeasureError("%s: hs_on never rises" % tag)
        t_hs = hs_r[0]

        # judge the rails up to hs_on's rise; the output's own edge follows it
        good, res, ov, pk = _ramp_judge(args, nl, tag, plot, t_hs, expect, lambda x: x <= t_hs, limit, out)
        ok = ok and good
        vgs, vds, overlap, peak = max(vgs, res.vgs_max), max(vds, res.vds_max), max(overlap, ov), max(peak, pk)

        tr = waves.reach_time(t, plot.real("out"), t_hs, "h", vl, vddh, within)
        if tr is None:
            ok = False
            out.note("%s: output does not reach VDDH within %.4g ns of hs_on rising at %.4f ns"
                     % (tag, within * 1e9, t_hs * 1e9))
    _ramp_figures(out, ok, overlap, vgs, vds, peak)


def _reopen(t, vddh, flag, vl, t_from, name, out):
    """(VDDH, margin over VL - 0.3 V) where the VL switch's open flag rises as VDDH falls after t_from
    (design review W5); None if it never rises."""
    tr = waves.reopen_time(t, vddh, flag, vl, t_from)
    if tr is None:
        return None
    v, v_vl = float(np.interp(tr, t, vddh)), float(np.interp(tr, t, vl))
    out.note("%s rises at %.4f us, VDDH %.4f V, VL %.4f V" % (name, tr * 1e6, v, v_vl))
    return v, v - (v_vl - 0.3)


VDDH_OFF_RAILS = (("vl", "vvl"), ("vfl", "vvfl"), ("core", "vvdd"))
VDDH_OFF_SETTLE_S = 5e-6


def _vddh_off(args, tag, plot, vdd, out):
    """Mean current of VL, VFL and the core, in uA, in each --vddh-off window of this plot: {figure: value}.

    A window must lie where the VL switch's open flag (--reopen) is high, start at least 5 us after it
    rose, and pass the static windows' rule (1 us long, 2 us after the last control edge). The output's
    state is the control that is high in it.
    """
    found = {}
    t = plot.real("time")
    for item in args.vddh_off or []:
        name, sep, w = item.partition(":")
        if not sep:
            raise MeasureError("--vddh-off is FILE:T0:T1, not %r" % item)
        if not tag.startswith(name + " "):
            continue
        t0, t1 = window(w)
        controls = [("hs_on", plot.real("hs_on")), ("ls_on", plot.real("ls_on"))]
        supply.check_static_window(t, controls, vdd, t0, t1)
        flag, vl = plot.real(args.reopen), plot.real("vl")
        _, fw = waves.clip(t, flag - vl / 2, t0, t1)
        if np.any(fw <= 0):
            raise MeasureError("%s: %s is not high throughout the window %s" % (tag, args.reopen, w))
        up, _ = waves.crossings(t, flag - vl / 2, 0.0, "rise")
        up = up[up < t0]
        if len(up) == 0 or t0 - up[-1] < VDDH_OFF_SETTLE_S * (1 - 1e-9):
            raise MeasureError("%s: the window %s starts less than 5 us after %s rose" % (tag, w, args.reopen))
        state = "high" if np.interp(t0, t, controls[0][1]) > vdd / 2 else "low"
        for rail, src in VDDH_OFF_RAILS:
            ua = supply.static_current_ua(t, plot.real("i(%s)" % src), t0, t1)
            out.note("%s: VDDH off, output commanded %s, %s draws %.6g uA over %s (%s rose at %.4f us)"
                     % (tag, state, rail, ua, w, args.reopen, up[-1] * 1e6))
            key = "vddh_off_%s_%s_ua" % (rail, state)
            found[key] = max(found.get(key, 0.0), ua)
    return found


def bench_powerdown(args, out):
    vl, vddh = env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    if None in (args.rail_limit_ma, args.within, args.settle, args.min_devices):
        raise MeasureError("powerdown needs --rail-limit-ma, --within, --settle and --min-devices")
    within, settle, limit = number(args.within), number(args.settle), number(args.rail_limit_ma)
    plots = _ramp_plots(args, "powerdown.raw")
    schedules = [_commands(c) for c in _each(args.cmd, plots, "--cmd")]
    expects = [pair(g) for g in _each(args.gate_transitions, plots, "--gate-transitions")]
    nl = _netlist(args, out)
    ok, overlap, vgs, vds, peak = True, 0.0, 0.0, 0.0, 0.0
    reopen = margin = None
    off = {}
    for (tag, plot), cmds, expect in zip(plots, schedules, expects):
        t = plot.real("time")
        if cmds[-1][0] + settle > t[-1]:
            raise MeasureError("%s: the run ends before the last control edge at %.4f us has settled"
                               % (tag, cmds[-1][0] * 1e6))

        # judge the rails everywhere but the settling time after each commanded edge: each control edge,
        # and each output device turning on while its control is high (VDDH returning with hs_on high
        # turns MP on at a moment that the ramp sets, and the output's step charges the load)
        edges = [tc for tc, _ in cmds]
        cond = _conduction(plot, args, (None, None))
        for intervals, ctrl in ((cond.p_on, "hs_on"), (cond.n_on, "ls_on")):
            for start, _ in intervals:
                if start > t[0] and np.interp(start, t, plot.real(ctrl)) > env_float("SIGNOFF_VDD") / 2:
                    edges.append(start)
        out.note("%s: rails not judged for %.4g ns after %s us" % (tag, settle * 1e9,
                                                                  ", ".join("%.4f" % (e * 1e6) for e in sorted(edges))))

        def judged(x, edges=edges):
            quiet = np.ones(len(x), dtype=bool)
            for tc in edges:
                quiet &= ~((x >= tc) & (x < tc + settle))
            return quiet

        good, res, ov, pk = _ramp_judge(args, nl, tag, plot, cmds[0][0], expect, judged, limit, out)
        ok = ok and good
        vgs, vds, overlap, peak = max(vgs, res.vgs_max), max(vds, res.vds_max), max(overlap, ov), max(peak, pk)

        # check the output reaches each commanded level
        for tc, level in cmds:
            if waves.reach_time(t, plot.real("out"), tc, level, vl, vddh, within) is None:
                ok = False
                out.note("%s: output does not reach %s within %.4g ns of the edge at %.4f us"
                         % (tag, "VDDH" if level == "h" else "VL", within * 1e9, tc * 1e6))
        out.note("%s: %d control edges checked, rails judged outside %.4g us after each" %
                 (tag, len(cmds), settle * 1e6))

        # rail currents with VDDH off
        if args.vddh_off:
            for key, ua in _vddh_off(args, tag, plot, env_float("SIGNOFF_VDD"), out).items():
                off[key] = max(off.get(key, 0.0), ua)

        # VDDH at which the VL switch's open flag rises, against VL - 0.3 V (design review W5)
        if args.reopen:
            found = _reopen(t, plot.real("vddh"), plot.real(args.reopen), plot.real("vl"), cmds[0][0],
                            args.reopen, out)
            if found is None:
                ok = False
                out.note("%s: %s never rises as VDDH falls" % (tag, args.reopen))
                continue
            reopen = found[0] if reopen is None else min(reopen, found[0])
            margin = found[1] if margin is None else min(margin, found[1])
    _ramp_figures(out, ok, overlap, vgs, vds, peak)
    if args.reopen:
        if reopen is None:
            raise MeasureError("%s never rises as VDDH falls" % args.reopen)
        out.fig("reopen_vddh_v", reopen)
        out.fig("reopen_margin_v", margin)
    if args.vddh_off:
        states = {k.rsplit("_", 2)[1] for k in off}
        if states != {"high", "low"}:
            raise MeasureError("--vddh-off windows cover the output %s only; both states are needed"
                               % (", ".join(sorted(states)) or "in no state"))
        for key in sorted(off):
            out.fig(key, off[key], "%.6g")
        out.fig("vddh_off_ua", max(off.values()), "%.6g")


def _flip_check(t, ctrl, q, qb, drv, on_rail, off_rail, vdd, half, expect_edges, label, out):
    """(all correct, slowest flip in s) for one shifter; each fault is printed.

    On each control edge the latch (sign of v(q) - v(qb)) must cross once, into the commanded state,
    before the next edge of that control (or the run's end), and stay there; its flip time is from the
    control's 50% point to that crossing. The pre-driver output must come within 10% of |ON - OFF| of its
    commanded rail (on-chip rail voltages, point by point) within the half-period after the edge.
    """
    tc, sense = waves.crossings(t, ctrl, vdd / 2)
    if len(tc) != expect_edges:
        raise MeasureError("%s: control has %d edges, %d expected" % (label, len(tc), expect_edges))
    diff = q - qb
    lc, ls = waves.crossings(t, diff, 0.0)
    ok, slowest = True, 0.0
    for k, (te, s) in enumerate(zip(tc, sense)):
        t_next = tc[k + 1] if k + 1 < len(tc) else t[-1]
        sel = (lc > te) & (lc <= t_next)
        span, sspan = lc[sel], ls[sel]
        if len(span) != 1 or sspan[0] != s or (np.interp(t_next, t, diff) > 0) != (s > 0):
            ok = False
            out.note("%s: latch does not change once to the commanded state and stay there after the "
                     "%s edge at %.4f ns (%d crossings)" % (label, "rising" if s > 0 else "falling",
                                                           te * 1e9, len(span)))
            continue
        slowest = max(slowest, span[0] - te)
        target = on_rail if s > 0 else off_rail
        f = 0.1 * np.abs(on_rail - off_rail) - np.abs(drv - target)
        t1 = min(te + half, t_next)
        tw, fw = waves.clip(t, f, te, t1)
        if not (fw[0] >= 0 or len(waves.crossings(tw, fw, 0.0)[0])):
            ok = False
            out.note("%s: pre-driver output does not reach within 10%% of its far rail within %.4g ns of the "
                     "edge at %.4f ns" % (label, (t1 - te) * 1e9, te * 1e9))
    return ok, slowest


def _flip_translators(args, plot, t, vdd, out):
    """Print, for each --translator CTRL:A:AB, the slowest release of A and of AB; False on a missing fall."""
    ok = True
    for spec in args.translator or []:
        parts = spec.split(":")
        if len(parts) != 3:
            raise MeasureError("--translator is CTRL:A:AB, not %r" % spec)
        ctrl, a, ab = parts
        found = waves.releases(t, plot.real(ctrl), plot.real(a), plot.real(ab), plot.real("vl"), vdd)
        if len(found) != args.edges:
            raise MeasureError("%s: control has %d edges, %d expected" % (ctrl, len(found), args.edges))
        worst = {"rise": None, "fall": None}
        for r in found:
            name = ab if r.sense == "rise" else a
            if r.delay is None:
                ok = False
                out.note("%s: %s does not fall through half of VL after the %s edge at %.4f ns"
                         % (ctrl, name, r.sense, r.t_ctrl * 1e9))
                continue
            out.note("%s %s at %.4f ns: %s falls %.4f ns later" % (ctrl, r.sense, r.t_ctrl * 1e9, name, r.delay * 1e9))
            if worst[r.sense] is None or r.delay > worst[r.sense]:
                worst[r.sense] = r.delay
        # a falls as the control falls, ab as it rises
        for sense, tag in (("fall", "a"), ("rise", "ab")):
            if worst[sense] is not None:
                out.fig("%s_%s_fall_ns" % (ctrl, tag), worst[sense] * 1e9)
    return ok


def _flip_gates(args, plot, t, vdd, out):
    """Judge the output gates over the run: False if both devices conduct at once; prints gate_dead_ns."""
    cond = _conduction(plot, args, (None, None))
    edges = []
    for ctrl in sorted({s.split(":")[0] for s in args.shifter}):
        tc, sense = waves.crossings(t, plot.real(ctrl), vdd / 2)
        edges += [(te, ctrl, "rising" if s > 0 else "falling") for te, s in zip(tc, sense)]
    edges.sort()
    ok = True
    for start, end in waves.together(cond):
        ok = False
        before = [e for e in edges if e[0] <= start]
        after = "after the %s edge of %s at %.4f ns" % (before[-1][2], before[-1][1], before[-1][0] * 1e9) \
            if before else "before any control edge"
        out.note("both output devices conduct for %.4f ns from %.4f ns, %s: an incorrect flip"
                 % ((end - start) * 1e9, start * 1e9, after))
    out.note("gate transitions: PMOS %d, NMOS %d" % (cond.p_transitions, cond.n_transitions))
    if cond.gate_dead is None:
        raise MeasureError("no device turned on after the other had conducted: gate dead time undecided")
    out.fig("gate_dead_ns", cond.gate_dead * 1e9)
    return ok


def bench_flip(args, out):
    vdd = env_float("SIGNOFF_VDD")
    if not args.shifter or args.half_period is None or args.edges is None:
        raise MeasureError("flip needs --shifter, --half-period and --edges")
    half = number(args.half_period)
    plot = transient(_raw_path(args, "flip"))
    t = plot.real("time")
    ok, slowest = True, 0.0
    for spec in args.shifter:
        parts = spec.split(":")
        if len(parts) != 6:
            raise MeasureError("--shifter is CTRL:Q:QB:DRV:ON_RAIL:OFF_RAIL, not %r" % spec)
        ctrl, q, qb, drv, on_rail, off_rail = (plot.real(p) for p in parts)
        good, slow = _flip_check(t, ctrl, q, qb, drv, on_rail, off_rail, vdd, half, args.edges, parts[1], out)
        out.note("%s: slowest flip %.4f ns%s" % (parts[1], slow * 1e9, "" if good else ", FAULTS above"))
        ok = ok and good
        slowest = max(slowest, slow)
    out.fig("flip_slowest_ns", slowest * 1e9)
    if not _flip_translators(args, plot, t, vdd, out):
        ok = False
    if args.gates and not _flip_gates(args, plot, t, vdd, out):
        ok = False
    out.fig("ok", 1 if ok else 0, "%d")


def bench_noise(args, out):
    temp = env_float("SIGNOFF_TEMP")
    path = _raw_path(args, "noise")
    freq = number(args.freq) if args.freq else 1.8e6
    res = noise_mod.measure(path, freq, temp, args.exclude or [])
    for line in noise_mod.report(res):
        out.say(line)


def bench_out_stage(args, out):
    vl, vddh = env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    if args.half_period is None or args.edges is None or not args.gate_transitions:
        raise MeasureError("out_stage needs --half-period, --edges and --gate-transitions")
    half = number(args.half_period)
    limit = number(args.edge_limit) if args.edge_limit else 20e-9
    start = number(args.start) if args.start else 0.0
    plot = transient(_raw_path(args, "out_stage"))
    t, vout = plot.real("time"), plot.real("out")
    ok = True

    # turn each pre-driver input into a 0..1 "on" control, against its own on-chip rails
    rail_h, rail_fh = plot.real("vddh"), plot.real("vfh")
    rail_fl, rail_l = plot.real("vfl"), plot.real("vl")
    if np.any(rail_h - rail_fh <= 0) or np.any(rail_fl - rail_l <= 0):
        raise MeasureError("a floating rail is not above its reference")
    hs = (rail_h - plot.real("qh")) / (rail_h - rail_fh)
    ls = (rail_fl - plot.real("ql")) / (rail_fl - rail_l)

    # delays and edges of every output edge after start
    edges = waves.output_edges(t, hs, ls, vout, 1.0, vl, vddh, start, args.edges)
    dr, df, er, ef = _edge_figures(out, edges, start)
    for e in (er, ef):
        if e.edge > limit:
            ok = False
            out.note("output %s at %.4f ns takes %.4f ns from 10%% to 90%%, over %.4g ns"
                     % (e.sense, e.t50 * 1e9, e.edge * 1e9, limit * 1e9))

    # each on-edge of either side brings the output to its rail within the half-period
    for ctrl, level in ((hs, "h"), (ls, "l")):
        for tc in waves.crossings(t, ctrl, 0.5, "rise")[0]:
            if tc + half > t[-1]:
                raise MeasureError("the run ends before the half-period after the edge at %.4f ns" % (tc * 1e9))
            if waves.reach_time(t, vout, tc, level, vl, vddh, half) is None:
                ok = False
                out.note("output does not reach %s within %.4g ns of the edge at %.4f ns"
                         % ("VDDH" if level == "h" else "VL", half * 1e9, tc * 1e9))

    # peak output current
    i_out = plot.real("i(vout)")
    k = int(np.argmax(np.abs(i_out)))
    out.fig("out_peak_ma", abs(i_out[k]) * 1e3)
    out.note("peak output current at %.4f ns" % (t[k] * 1e9))

    # neither overlap nor a missed gate transition
    exp_p, exp_n = pair(args.gate_transitions[0])
    cond = _conduction(plot, args, (None, None))
    out.fig("overlap_ns", cond.overlap * 1e9)
    out.note("gate transitions: PMOS %d (commanded %d), NMOS %d (commanded %d)"
             % (cond.p_transitions, exp_p, cond.n_transitions, exp_n))
    if (cond.p_transitions, cond.n_transitions) != (exp_p, exp_n):
        ok = False
        out.note("gate transitions differ from the commanded schedule")
    if cond.overlap > 0:
        ok = False
    if cond.gate_dead is not None:
        out.fig("gate_dead_ns", cond.gate_dead * 1e9)
    else:
        ok = False
        out.note("gate dead time undecided (no device turned on after the other had conducted)")
    out.fig("ok", 1 if ok else 0, "%d")


def _half_crossings(t, v, vl, direction):
    """Times at which v crosses half of the on-chip VL (point by point) in one direction."""
    return waves.crossings(t, v - 0.5 * vl, 0.0, direction)[0]


def _judge_stress(args, plot, out):
    """Stress of every transistor of the run, the bench's loads included; prints the block's own (xdut) worst
    too. False if any |VGS| or |VDS| is over its limit."""
    res = _stress(args, _netlist(args, out), plot, out)
    own = [d for d in res.devices if d.name.startswith("xdut.")]
    if not own:
        raise MeasureError("no transistor of the block (xdut) in the netlist")
    g, d = max(own, key=lambda x: x.vgs_max), max(own, key=lambda x: x.vds_max)
    out.note("block's own worst vgs: %s %.4f V at %.4f ns, vds: %s %.4f V at %.4f ns"
             % (g.name, g.vgs_max, g.t_vgs * 1e9, d.name, d.vds_max, d.t_vds * 1e9))
    out.fig("block_vgs_max_v", g.vgs_max)
    out.fig("block_vds_max_v", d.vds_max)
    if res.vgs_max > VGS_LIMIT or res.vds_max > VDS_LIMIT:
        out.note("stress over %.1f V VGS or %.1f V VDS" % (VGS_LIMIT, VDS_LIMIT))
        return False
    return True


def bench_xlat(args, out):
    """The translator alone: each edge of its control in an active window flips a and ab within --within, and
    a = ab = 0 throughout each held window (core absent, hold high); no device over the stress limits."""
    vdd = env_float("SIGNOFF_VDD")
    if not args.active or not args.held or args.within is None or args.min_devices is None:
        raise MeasureError("xlat needs --active, --held, --within and --min-devices")
    within = number(args.within)
    plot = transient(_raw_path(args, "xlat"))
    t = plot.real("time")
    ctrl, a, ab, vl = (plot.real(n) for n in ("in", "a", "ab", "vl"))
    ok = True

    # time each edge of the control in the active windows: the output it raises and the one it releases
    tc, sense = waves.crossings(t, ctrl, vdd / 2)
    worst = {}
    edges = 0
    for w in args.active:
        t0, t1 = window(w)
        for k, (te, s) in enumerate(zip(tc, sense)):
            if not t0 <= te < t1:
                continue
            edges += 1
            t_next = min(tc[k + 1] if k + 1 < len(tc) else t[-1], t1)
            up, down = (a, ab) if s > 0 else (ab, a)
            names = ("a_rise", "ab_fall") if s > 0 else ("ab_rise", "a_fall")
            for v, name, direction in ((up, names[0], "rise"), (down, names[1], "fall")):
                found = _half_crossings(t, v, vl, direction)
                found = found[(found > te) & (found <= t_next)]
                if len(found) == 0:
                    ok = False
                    out.note("%s: missing after the %s edge at %.4f ns" % (name, "rising" if s > 0 else "falling",
                                                                           te * 1e9))
                    continue
                delay = found[0] - te
                if delay > within:
                    ok = False
                    out.note("%s: %.4f ns, over %.4g ns" % (name, delay * 1e9, within * 1e9))
                out.note("%s edge at %.4f ns: %s %.4f ns" % ("rising" if s > 0 else "falling", te * 1e9, name,
                                                             delay * 1e9))
                worst[name] = max(worst.get(name, 0.0), delay)

            # check both outputs have settled at their levels before the next edge
            t_end = t_next - 1e-9
            hi, lo = float(np.interp(t_end, t, up)), float(np.interp(t_end, t, down))
            rail = float(np.interp(t_end, t, vl))
            if hi < 0.9 * rail or lo > 0.1 * rail:
                ok = False
                out.note("outputs not at their levels before %.4f ns: %.4f V and %.4f V" % (t_next * 1e9, hi, lo))
    if edges == 0:
        raise MeasureError("no control edge in the active windows")
    for name in ("a_rise", "ab_rise", "a_fall", "ab_fall"):
        if name not in worst:
            raise MeasureError("no edge timed %s" % name)
        out.fig(name + "_ns", worst[name] * 1e9)

    # check both outputs stay low in the held windows
    held = 0.0
    for w in args.held:
        t0, t1 = window(w)
        for name, v in (("a", a), ("ab", ab)):
            tw, vw = waves.clip(t, v, t0, t1)
            _, rw = waves.clip(t, vl, t0, t1)
            k = int(np.argmax(vw - 0.1 * rw))
            held = max(held, float(np.max(vw)))
            if vw[k] > 0.1 * rw[k]:
                ok = False
                out.note("%s reaches %.4f V at %.4f ns in the held window %s" % (name, vw[k], tw[k] * 1e9, w))
    out.fig("held_max_v", held)

    if not _judge_stress(args, plot, out):
        ok = False
    out.fig("ok", 1 if ok else 0, "%d")


def bench_vlsw(args, out):
    """The VL switch alone: vls within 50 mV of VL in each closed window; the open flag rises before VDDH
    falls below VL - 0.3 V; the flag rises with the switch's gate, and falls once vls sits at VL and the
    release input has risen; VL's current within its limit; no stress."""
    if None in (args.rail_limit_ma, args.lag, args.close_within, args.min_devices, args.reopen, args.switch_gate,
                args.release) or not args.closed or not args.falls:
        raise MeasureError("vlsw needs --closed, --falls, --reopen, --switch-gate, --release, --lag, --close-within, "
                           "--rail-limit-ma and --min-devices")
    lag, limit = number(args.lag), number(args.rail_limit_ma)
    plot = transient(_raw_path(args, "vlsw"))
    t = plot.real("time")
    vl, vddh, vls = plot.real("vl"), plot.real("vddh"), plot.real("vls")
    flag, gate = plot.real(args.reopen), plot.real(args.switch_gate)
    ok = True

    # check vls sits at VL while the switch is closed
    gap = 0.0
    for w in args.closed:
        t0, t1 = window(w)
        tw, dw = waves.clip(t, np.abs(vls - vl), t0, t1)
        k = int(np.argmax(dw))
        gap = max(gap, float(dw[k]))
        out.note("closed window %s: vls within %.4f mV of VL" % (w, dw[k] * 1e3))
        if dw[k] > 0.05:
            ok = False
            out.note("vls is %.4f mV from VL at %.4f us" % (dw[k] * 1e3, tw[k] * 1e6))
    out.fig("vls_gap_mv", gap * 1e3)

    # VDDH at which the open flag rises as VDDH falls, against VL - 0.3 V (design review W5)
    reopen = margin = None
    for f in args.falls:
        found = _reopen(t, vddh, flag, vl, number(f), args.reopen, out)
        if found is None:
            raise MeasureError("%s never rises as VDDH falls from %s" % (args.reopen, f))
        reopen = found[0] if reopen is None else min(reopen, found[0])
        margin = found[1] if margin is None else min(margin, found[1])
    out.fig("reopen_vddh_v", reopen)
    out.fig("reopen_margin_v", margin)
    if margin < 0:
        ok = False

    # check the flag follows the switch: it rises within --lag of the gate as the switch opens; it falls
    # once the switch has closed (vls at VL) and the release input has risen, within --close-within of the
    # later of the two, and not before
    t_from = number(args.judge_from) if args.judge_from is not None else number(args.falls[0])
    k = int(np.searchsorted(t, t_from))
    close_within = number(args.close_within)
    release = plot.real(args.release)
    tr_up = _half_crossings(t[k:], release[k:], vl[k:], "rise")
    open_lag, close_lag = 0.0, 0.0
    f_up, f_down = (_half_crossings(t[k:], flag[k:], vl[k:], d) for d in ("rise", "fall"))
    g_up, g_down = (_half_crossings(t[k:], gate[k:], vl[k:], d) for d in ("rise", "fall"))
    if len(f_up) != len(g_up) or len(g_up) == 0:
        ok = False
        out.note("%s rises %d times, the switch's gate %d times" % (args.reopen, len(f_up), len(g_up)))
    for a, b in zip(f_up, g_up):
        out.note("%s rises at %.4f us, the switch's gate at %.4f us" % (args.reopen, a * 1e6, b * 1e6))
        open_lag = max(open_lag, abs(a - b))
    releases = []
    for j, b in enumerate(g_down):
        b_next = min([g for g in g_up if g > b] + [t[-1]])
        if float(np.interp(b, t, release)) > float(np.interp(b, t, vl)) / 2:
            releases.append((b, b, b_next))
        else:
            later = tr_up[(tr_up > b) & (tr_up < b_next)]
            if len(later):
                releases.append((b, later[0], b_next))
            else:
                out.note("the switch's gate falls at %.4f us and %s stays low: %s must stay high"
                         % (b * 1e6, args.release, args.reopen))
                if len(f_down[(f_down > b) & (f_down < b_next)]):
                    ok = False
                    out.note("%s falls without %s" % (args.reopen, args.release))
    for b, r, b_next in releases:
        falls = f_down[(f_down > b - close_within) & (f_down < b_next)]
        if len(falls) != 1:
            ok = False
            out.note("%s falls %d times after the switch's gate falls at %.4f us" % (args.reopen, len(falls), b * 1e6))
            continue
        a = falls[0]
        d = abs(float(np.interp(a, t, vls)) - float(np.interp(a, t, vl)))
        out.note("%s falls at %.4f us: the switch's gate fell at %.4f us, %s is high from %.4f us"
                 % (args.reopen, a * 1e6, b * 1e6, args.release, r * 1e6))
        close_lag = max(close_lag, a - r)
        if a < r or a < b or a - r > close_within or d > 0.05:
            ok = False
            out.note("%s falls %.4f ns after its release, with vls %.4f mV from VL" % (args.reopen, (a - r) * 1e9, d * 1e3))
    if len(f_down) != len(releases):
        ok = False
        out.note("%s falls %d times for %d releases" % (args.reopen, len(f_down), len(releases)))
    out.fig("hold_open_lag_ns", open_lag * 1e9)
    out.fig("hold_close_lag_ns", close_lag * 1e9)
    if open_lag > lag:
        ok = False

    # peak current from VL
    i = plot.real("i(vvl)")
    kk = int(np.argmax(np.abs(i)))
    peak = float(abs(i[kk])) * 1e3
    out.note("VL source current peaks at %.4f mA at %.4f us" % (peak, t[kk] * 1e6))
    out.fig("vl_peak_ma", peak)
    if peak > limit:
        ok = False

    if not _judge_stress(args, plot, out):
        ok = False
    out.fig("ok", 1 if ok else 0, "%d")


def parser():
    p = argparse.ArgumentParser(prog="python3 -m mantx.post", description=__doc__ + " Reads $SIGNOFF_DIR; a figure "
                                "that cannot be measured exits 1.")
    p.add_argument("bench", choices=BENCHES)
    p.add_argument("--raw", action="append", help="rawfile in $SIGNOFF_DIR (default BENCH.raw; powerup: repeatable)")
    p.add_argument("--root", default=".", help="project root (default .)")
    p.add_argument("--gp", default="xdut.gp", help="output PMOS gate")
    p.add_argument("--gn", default="xdut.gn", help="output NMOS gate")
    p.add_argument("--pulse", action="append", help="function: T0:PERIOD:COUNT of transmit pulses")
    p.add_argument("--cmd", action="append", help="function: commanded levels T:h|l[,T:h|l...]")
    p.add_argument("--within", help="function, powerup: time for the output to reach a commanded level")
    p.add_argument("--receive", action="append", help="function: window T0:T1 in which the output holds VDDH; "
                   "static: the receive-hold window")
    p.add_argument("--launch", help="function: time from a command to the rise of its control")
    p.add_argument("--control-gap", help="function: time from one control falling to the other rising")
    p.add_argument("--reset", action="append", help="function: window T0:T1 of reset (controls low, devices "
                   "off, output held at VDDH)")
    p.add_argument("--gate-transitions", action="append",
                   help="function, powerup: NP:NN state changes of the PMOS and NMOS conduction")
    p.add_argument("--min-devices", type=int, help="function, powerup, powerdown: least transistors stress must resolve")
    p.add_argument("--period", help="pulse: the pulse period, for the power window")
    p.add_argument("--t0", help="pulse: start of the first period")
    p.add_argument("--periods", type=int, help="pulse: whole periods in the power window")
    p.add_argument("--start", help="pulse, pulse5: edges after this time")
    p.add_argument("--edges", type=int, help="pulse, pulse5: rising edges of each control; flip: edges of each control")
    p.add_argument("--high", help="static: held-high window")
    p.add_argument("--low", help="static: held-low window")
    p.add_argument("--rail-limit-ma", help="powerup: largest supply current before hs_on rises; powerdown: anywhere "
                   "outside the settling after a control edge")
    p.add_argument("--reopen", help="powerdown: the VL switch's open flag; prints the VDDH at which it rises "
                   "and its margin over VL - 0.3 V")
    p.add_argument("--settle", help="powerdown: time after each control edge in which the rails are not judged")
    p.add_argument("--vddh-off", action="append", help="powerdown: FILE:T0:T1, a window of that rawfile in which "
                   "VDDH is off; prints the mean current of VL, VFL and the core, each, in uA (needs --reopen)")
    p.add_argument("--shifter", action="append", help="flip: CTRL:Q:QB:DRV:ON_RAIL:OFF_RAIL; with CTRL high "
                   "v(Q) > v(QB) and DRV goes to ON_RAIL")
    p.add_argument("--half-period", help="flip: time each flip has")
    p.add_argument("--translator", action="append",
                   help="flip: CTRL:A:AB; prints the slowest fall of A after CTRL falls and of AB after it rises")
    p.add_argument("--gates", action="store_true",
                   help="flip: judge the output gates (--gp, --gn); both conducting is an incorrect flip; "
                   "prints gate_dead_ns")
    p.add_argument("--edge-limit", help="out_stage: longest 10-90%% output edge (default 20n)")
    p.add_argument("--active", action="append", help="xlat: window T0:T1 in which each control edge is timed")
    p.add_argument("--held", action="append", help="xlat: window T0:T1 in which a and ab stay low")
    p.add_argument("--closed", action="append", help="vlsw: window T0:T1 in which vls stays within 50 mV of VL")
    p.add_argument("--falls", action="append", help="vlsw: time from which VDDH falls")
    p.add_argument("--switch-gate", help="vlsw: the switch's gate, high while it is open")
    p.add_argument("--lag", help="vlsw: largest time between the switch's gate and the open flag rising through half VL")
    p.add_argument("--close-within", help="vlsw: longest time from the later of the switch's gate falling and the "
                   "release rising to the open flag falling")
    p.add_argument("--release", help="vlsw: the input whose rise, with the switch closed, lets the open flag fall")
    p.add_argument("--judge-from", help="vlsw: time from which the flag is compared with the gate")
    p.add_argument("--pulses", type=int, help="rxburst, reset_held: transmit pulses (ls_on rises) in the run")
    p.add_argument("--park", help="reset_held: window T0:T1 of reset (rst_n low), where restore alone is high and "
                   "the output holds VDDH")
    p.add_argument("--min-mims", type=int, help="rxburst: least MIMs whose plates must resolve")
    p.add_argument("--recovery", help="rxburst: FIRST:SPAN after rx_on; rx at FIRST against FIRST + SPAN")
    p.add_argument("--freq", help="noise: frequency (default 1.8meg)")
    p.add_argument("--exclude", action="append", help="noise: device left out")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    out = Out()
    try:
        args.sdir = env_dir()
        if args.bench == "function":
            bench_function(args, out)
        elif args.bench in ("pulse", "pulse5"):
            bench_pulse(args, out, args.bench)
        elif args.bench == "static":
            bench_static(args, out)
        elif args.bench == "powerup":
            bench_powerup(args, out)
        elif args.bench in ("powerdown", "reset_first"):
            bench_powerdown(args, out)
        elif args.bench == "flip":
            bench_flip(args, out)
        elif args.bench == "noise":
            bench_noise(args, out)
        elif args.bench == "rxburst":
            bench_rxburst(args, out)
        elif args.bench == "reset_held":
            bench_reset_held(args, out)
        elif args.bench == "held_pulse":
            bench_held_pulse(args, out)
        elif args.bench == "out_stage":
            bench_out_stage(args, out)
        elif args.bench == "xlat":
            bench_xlat(args, out)
        elif args.bench == "vlsw":
            bench_vlsw(args, out)
    except (MeasureError, ValueError, OSError) as e:
        print("mantx.post %s: error: %s" % (args.bench, e), file=sys.stderr)
        if args.bench in ("function", "powerup", "powerdown", "reset_first", "flip", "out_stage", "xlat", "vlsw",
                          "reset_held", "held_pulse") \
                and not any(l.startswith("ok =") for l in out.lines):
            print("ok = 0")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
