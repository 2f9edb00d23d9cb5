"""Figures of the array bench: four channels on shared rails."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from . import post, waves
from .post import VDS_LIMIT, VGS_LIMIT, Out, env_dir, env_float, number, pair
from .raw import MeasureError, transient

DELAY_LIMIT_S = 12e-9       # the specification's delay, each edge of each channel
CLUSTER_S = 100e-9          # control edges closer than this belong to one event of the array
BEFORE_S = 1e-9             # a swing's own value is read this long before its event
DIP_WINDOW_S = 250e-9       # longest window after an event in which its dip is looked for

USAGE = """\
Run by signoff from the project's root after benches/array.sp, with SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VL and
SIGNOFF_VDDH set. Each --burst T0:T1:STEP is a window holding one burst and the programmed spacing of the
channels' starts in it; --quiet CH:T0:T1 is the channel held in receive and the window of the burst
that the others give meanwhile. Prints ok, skew_ns, dip_mv, quiet_mv, quiet_supply_mv, quiet_rx_mv and the stress,
overlap and delay figures behind ok.
"""


@dataclass
class Burst:
    t0: float
    t1: float
    step: float


def burst(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError("--burst is T0:T1:STEP, not %r" % text)
    t0, t1, step = (number(p) for p in parts)
    if t1 <= t0 or step < 0:
        raise MeasureError("--burst %r: the window must be forward and the step not negative" % text)
    return Burst(t0, t1, step)


def quiet_window(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise MeasureError("--quiet is CH:T0:T1, not %r" % text)
    ch, t0, t1 = int(parts[0]), number(parts[1]), number(parts[2])
    if t1 <= t0 or ch < 1:
        raise MeasureError("--quiet %r: a channel from 1 and a forward window" % text)
    return ch, t0, t1


def channel_edges(plot, k, vdd, vl, vddh, start):
    t = plot.real("time")
    return waves.output_edges(t, plot.real("hs_on%d" % k), plot.real("ls_on%d" % k), plot.real("out%d" % k),
                              vdd, vl, vddh, start)


def skew(edges, bursts, quiet, channels):
    """Largest difference of the channels' output edge spacing from the programmed steps, and the count
    check of each burst; returns (skew in s, [notes of missing or extra edges])."""
    worst, faults = 0.0, []
    for b in bursts:
        held = quiet[0] if quiet and b.t0 <= quiet[1] and quiet[2] <= b.t1 else None
        ins = {k: [e for e in edges[k] if b.t0 <= e.t_ctrl <= b.t1] for k in range(1, channels + 1)}
        if held is not None and ins[held]:
            faults.append("channel %d, held in receive, has %d output edges in %.4g..%.4g us"
                          % (held, len(ins[held]), b.t0 * 1e6, b.t1 * 1e6))
        active = [k for k in range(1, channels + 1) if k != held]
        counts = {len(ins[k]) for k in active}
        if len(counts) != 1 or 0 in counts:
            faults.append("burst %.4g..%.4g us: output edges per channel %s"
                          % (b.t0 * 1e6, b.t1 * 1e6, ", ".join("%d: %d" % (k, len(ins[k])) for k in active)))
            continue
        first = active[0]
        for j in range(len(ins[first])):
            senses = {ins[k][j].sense for k in active}
            if len(senses) != 1:
                faults.append("burst %.4g..%.4g us: edge %d is not the same way on every channel"
                              % (b.t0 * 1e6, b.t1 * 1e6, j + 1))
                continue
            for k in active:
                spacing = ins[k][j].t50 - ins[first][j].t50
                worst = max(worst, abs(spacing - (k - first) * b.step))
    return worst, faults


def events(edges, channels):
    """Start times of the array's events: control edges of any channel, those within CLUSTER_S joined."""
    starts = sorted(e.t_ctrl for k in range(1, channels + 1) for e in edges[k])
    out = []
    for ts in starts:
        if not out or ts - out[-1][-1] > CLUSTER_S:
            out.append([ts])
        else:
            out[-1].append(ts)
    return [c[0] for c in out]


def dips(plot, starts):
    """Each floating swing's largest dip at an event, from its own value just before it: {swing: (dip in V,
    the event's time, the swing before it)}."""
    t = plot.real("time")
    swings = {"VDDH - VFH": plot.real("vddh") - plot.real("vfh"), "VFL - VL": plot.real("vfl") - plot.real("vl")}
    worst = {}
    for name, v in swings.items():
        worst[name] = (0.0, None, None)
        for i, ts in enumerate(starts):
            end = min(starts[i + 1] if i + 1 < len(starts) else t[-1], ts + DIP_WINDOW_S, t[-1])
            before = float(np.interp(ts - BEFORE_S, t, v))
            _, vw = waves.clip(t, v, ts, end)
            dip = before - float(np.min(vw))
            if worst[name][1] is None or dip > worst[name][0]:
                worst[name] = (dip, ts, before)
    return worst


# the latch nodes (q, qb) of a channel: the output's two shifters, the keeper's, the hand-over's and the n1
# restore's, as the flat nets that the shifters' ports meet
LATCHES = (("xhs.q", "xhs.qb"), ("xls.q", "xls.qb"), ("xkeep.qk", "xkeep.qbk"), ("xkeep.qh", "xkeep.qbh"),
           ("xrx.qr", "xrx.qbr"))


def quiet_channel(plot, ch, t0, t1):
    """(largest |out - on-chip VDDH|, largest |out - the supply's VDDH|, largest move of rx from its value
    at t0, latch flips) of the held channel."""
    t = plot.real("time")
    _, out = waves.clip(t, plot.real("out%d" % ch), t0, t1)
    _, own = waves.clip(t, plot.real("vddh"), t0, t1)
    _, supply = waves.clip(t, plot.real("vddh_s"), t0, t1)
    rx = waves.excursion(t, plot.real("rx%d" % ch), t0, t0, t1)
    flips = 0
    for q_net, qb_net in LATCHES:
        _, q = waves.clip(t, plot.real("xd%d.%s" % (ch, q_net)), t0, t1)
        _, qb = waves.clip(t, plot.real("xd%d.%s" % (ch, qb_net)), t0, t1)
        flips += len(waves.crossings(np.arange(len(q)), q - qb, 0.0)[0])
    return float(np.max(np.abs(out - own))), float(np.max(np.abs(out - supply))), rx, flips


def msw_stress(result, netlist, channels):
    """Largest |VGS| of each channel's VL switch device MSW (gate swg, drain at the switch's vls pin)."""
    by_name = {d.name: d for d in result.devices}
    worst = {}
    for tr in netlist.transistors:
        for k in range(1, channels + 1):
            if tr.g == "xd%d.xsw.swg" % k and "xd%d.vlsw" % k in (tr.d, tr.s):
                worst[k] = max(worst.get(k, 0.0), by_name[tr.name].vgs_max)
    if len(worst) != channels:
        raise MeasureError("MSW not found in every channel (found in %s)" % sorted(worst))
    return worst


def run(args, out):
    vdd, vl, vddh = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VL"), env_float("SIGNOFF_VDDH")
    sdir = env_dir()
    n = args.channels
    bursts = [burst(b) for b in args.burst or []]
    if not bursts:
        raise MeasureError("array needs at least one --burst")
    quiet = quiet_window(args.quiet) if args.quiet else None
    expects = [pair(g) for g in args.gate_transitions or []]
    if len(expects) != n:
        raise MeasureError("array needs one --gate-transitions NP:NN for each of the %d channels" % n)
    start = number(args.start)
    plot = transient(os.path.join(sdir, args.raw))
    t = plot.real("time")
    ok = True

    # time every output edge of every channel
    print("# array: %d channels, output edges after %.4g ns" % (n, start * 1e9), flush=True)
    edges = {k: channel_edges(plot, k, vdd, vl, vddh, start) for k in range(1, n + 1)}
    delay = max(e.delay for k in edges for e in edges[k])
    out.fig("delay_max_ns", delay * 1e9)
    if delay > DELAY_LIMIT_S:
        ok = False
        out.note("an output edge lags its control by more than %.4g ns" % (DELAY_LIMIT_S * 1e9))

    # compare the spacing with the programmed steps
    spread, faults = skew(edges, bursts, quiet, n)
    for f in faults:
        ok = False
        out.note(f)
    out.fig("skew_ns", spread * 1e9)

    # find each floating swing's dip at every event
    starts = events(edges, n)
    found = dips(plot, starts)
    for name, (dip, ts, before) in found.items():
        out.note("%s: worst dip %.1f mV at the event of %.4f ns, from %.4f V" % (name, dip * 1e3, ts * 1e9, before))
    out.fig("dip_mv", max(d[0] for d in found.values()) * 1e3)
    out.note("%d events of the array judged" % len(starts))
    for name, v in (("high", plot.real("vddh") - plot.real("vfh")), ("low", plot.real("vfl") - plot.real("vl"))):
        out.note("least %s floating swing after %.4g ns: %.4f V" % (name, start * 1e9, float(np.min(v[t > start]))))

    # judge the channel held in receive
    if quiet:
        ch, q0, q1 = quiet
        own, supply, rx, flips = quiet_channel(plot, ch, q0, q1)
        out.fig("quiet_mv", own * 1e3)
        out.fig("quiet_supply_mv", supply * 1e3)
        out.fig("quiet_rx_mv", rx * 1e3)
        out.fig("quiet_flips", flips, "%d")
        if flips:
            ok = False
            out.note("a latch of channel %d flipped while it was held" % ch)

    # count gate transitions and overlap in each channel, against its own rails
    overlap = 0.0
    for k in range(1, n + 1):
        cond = waves.conduction(t, plot.real("vddh"), plot.real("xd%d.gp" % k), plot.real("xd%d.gn" % k),
                                plot.real("vl"))
        overlap = max(overlap, cond.overlap)
        exp_p, exp_n = expects[k - 1]
        out.note("channel %d: gate transitions PMOS %d (commanded %d), NMOS %d (commanded %d), overlap %.4f ns"
                 % (k, cond.p_transitions, exp_p, cond.n_transitions, exp_n, cond.overlap * 1e9))
        if (cond.p_transitions, cond.n_transitions) != (exp_p, exp_n):
            ok = False
    out.fig("overlap_ns", overlap * 1e9)
    if overlap > 0:
        ok = False

    # judge stress on every device of every channel
    args.sdir = sdir
    nl = post._netlist(args, out)
    res = post._stress(args, nl, plot, out)
    msw = msw_stress(res, nl, n)
    out.note("MSW |VGS|: " + ", ".join("channel %d %.4f V" % (k, msw[k]) for k in sorted(msw)))
    out.fig("msw_vgs_v", max(msw.values()))
    if res.vgs_max > VGS_LIMIT or res.vds_max > VDS_LIMIT:
        ok = False
    out.fig("ok", 1 if ok else 0, "%d")


def parser():
    p = argparse.ArgumentParser(prog="python3 -m mantx.array", description=USAGE,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--raw", default="array.raw", help="rawfile in $SIGNOFF_DIR (default array.raw)")
    p.add_argument("--root", default=".", help="project root (default .)")
    p.add_argument("--channels", type=int, default=4)
    p.add_argument("--start", required=True, help="output edges after this time (after the first hs_on)")
    p.add_argument("--burst", action="append", help="T0:T1:STEP, a burst's window and its programmed spacing")
    p.add_argument("--quiet", help="CH:T0:T1, the channel held in receive and the window judged")
    p.add_argument("--gate-transitions", action="append", help="NP:NN of each channel in turn")
    p.add_argument("--min-devices", type=int, required=True, help="least transistors stress must resolve")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    out = Out()
    try:
        run(args, out)
    except (MeasureError, ValueError, OSError) as e:
        print("mantx.array: error: %s" % e, file=sys.stderr)
        if not any(line.startswith("ok =") for line in out.lines):
            print("ok = 0")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
