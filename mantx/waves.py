"""Waveform measurements of the driver."""

from dataclasses import dataclass

import numpy as np

from .raw import MeasureError

# Every waveform is piecewise linear between the simulator's (uneven) time points, so a crossing is the
# interpolation between the two points that straddle the level. Controls switch at half the core supply;
# the output swings from VL to VDDH (delay at 50%, edges at 10% and 90%).

# conduction mark of an output device, beyond its off rail (on-chip rails)
CONDUCT_MARGIN_V = 0.5
LEVEL_BAND = 0.1        # share of the swing within which a level counts as reached


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level (linear interpolation), and +1 (rising) or -1 (falling) for each.

    A point counts as above the level when v > level; a crossing is a change of that state between two
    neighbouring points.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if len(idx) == 0:
        return np.zeros(0), np.zeros(0, dtype=int)
    v0, v1 = v[idx], v[idx + 1]
    f = (level - v0) / (v1 - v0)
    tc = t[idx] + f * (t[idx + 1] - t[idx])
    sense = np.where(above[idx + 1], 1, -1)
    if direction == "rise":
        keep = sense > 0
    elif direction == "fall":
        keep = sense < 0
    elif direction == "both":
        keep = np.ones(len(tc), dtype=bool)
    else:
        raise ValueError("direction must be rise, fall or both")
    return tc[keep], sense[keep]


def clip(t, v, t0, t1):
    """t and v on [t0, t1], with the end points interpolated; t0 and t1 must lie inside the run."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("window %.6g..%.6g s is not inside the run (%.6g..%.6g s)" % (t0, t1, t[0], t[-1]))
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


# ----------------------------------------------------------------------------------------------------
# (a) delays and edges


@dataclass
class Edge:
    sense: str          # 'rise' or 'fall' (of the output)
    t_ctrl: float       # 50% of the control that starts the edge
    t50: float          # 50% of the output swing
    t10: float          # 10% of the swing (start of a rise, end of a fall)
    t90: float          # 90% of the swing (end of a rise, start of a fall)

    @property
    def delay(self):
        return self.t50 - self.t_ctrl

    @property
    def edge(self):
        return abs(self.t90 - self.t10)


def output_edges(t, hs_on, ls_on, out, vdd, vl, vddh, t_start=0.0, expect=None):
    """Every output edge started by a control edge after t_start.

    `hs_on` rising (50% of vdd) starts a rising output edge, `ls_on` rising a falling one. The output must
    cross its 50% point in the started direction before the next rising edge of either control (or the end
    of the run), and pass its far 10%/90% point in that window too; otherwise the edge is missing and this
    fails. expect, if given, is the number of rising edges of each control that must be found after t_start.
    Returns the list of Edge, in time order.
    """
    if not vddh > vl:
        raise MeasureError("VDDH (%g) must be above VL (%g)" % (vddh, vl))
    swing = vddh - vl
    l10, l50, l90 = vl + 0.1 * swing, vl + 0.5 * swing, vl + 0.9 * swing
    hs_r, _ = crossings(t, hs_on, vdd / 2, "rise")
    ls_r, _ = crossings(t, ls_on, vdd / 2, "rise")
    hs_r, ls_r = hs_r[hs_r > t_start], ls_r[ls_r > t_start]
    if expect is not None and (len(hs_r) != expect or len(ls_r) != expect):
        raise MeasureError("expected %d rising edges of each control after %.4g ns; found hs_on %d, ls_on %d"
                           % (expect, t_start * 1e9, len(hs_r), len(ls_r)))
    if len(hs_r) == 0 or len(ls_r) == 0:
        raise MeasureError("no rising edge of %s after %.4g ns" % ("hs_on" if len(hs_r) == 0 else "ls_on",
                                                                    t_start * 1e9))
    starts = sorted([(x, "rise") for x in hs_r] + [(x, "fall") for x in ls_r])
    ctrl_all = np.sort(np.concatenate((crossings(t, hs_on, vdd / 2, "rise")[0],
                                       crossings(t, ls_on, vdd / 2, "rise")[0])))
    c50, s50 = crossings(t, out, l50)
    c10, s10 = crossings(t, out, l10)
    c90, s90 = crossings(t, out, l90)
    edges = []
    for tc, sense in starts:
        later = ctrl_all[ctrl_all > tc]
        t_end = later[0] if len(later) else t[-1]
        want = 1 if sense == "rise" else -1
        sel = (c50 > tc) & (c50 <= t_end) & (s50 == want)
        if not np.any(sel):
            raise MeasureError("output does not %s through 50%% (%.4g V) after the %s edge at %.4f ns"
                               % (sense, l50, "hs_on" if sense == "rise" else "ls_on", tc * 1e9))
        t50 = c50[sel][0]
        near, far = (c10, c90) if sense == "rise" else (c90, c10)
        s_near, s_far = (s10, s90) if sense == "rise" else (s90, s10)
        earlier = ctrl_all[ctrl_all < tc]
        t_prev = earlier[-1] if len(earlier) else t[0]
        before = near[(near <= t50) & (near > t_prev) & (s_near == want)]
        after = far[(far >= t50) & (far <= t_end) & (s_far == want)]
        if len(before) == 0 or len(after) == 0:
            raise MeasureError("output %s edge at %.4f ns does not pass from 10%% to 90%% of its swing "
                               "between the control edges around it" % (sense, t50 * 1e9))
        t_near, t_far = before[-1], after[0]
        t10, t90 = (t_near, t_far) if sense == "rise" else (t_far, t_near)
        edges.append(Edge(sense, tc, t50, t10, t90))
    return edges


def worst_edges(edges):
    """(worst rise delay, worst fall delay, worst rise time, worst fall time) in seconds, and the edges."""
    rises = [e for e in edges if e.sense == "rise"]
    falls = [e for e in edges if e.sense == "fall"]
    if not rises or not falls:
        raise MeasureError("need at least one rising and one falling output edge")
    dr = max(rises, key=lambda e: e.delay)
    df = max(falls, key=lambda e: e.delay)
    er = max(rises, key=lambda e: e.edge)
    ef = max(falls, key=lambda e: e.edge)
    return dr, df, er, ef


# ----------------------------------------------------------------------------------------------------
# (b) conduction overlap and gate dead time


@dataclass
class Conduction:
    overlap: float              # total time both output devices conduct, s
    p_on: list                  # [(start, end)] of PMOS conduction; start/end at the run's ends if open
    n_on: list
    p_transitions: int          # changes of the PMOS state (on->off and off->on)
    n_transitions: int
    gate_dead: object           # float or None (undecided); least gap from one device leaving "on" to the other entering it, s


def _intervals(t, x):
    """On-intervals of x > 0 and the number of state changes."""
    tc, sense = crossings(t, x, 0.0)
    on = x[0] > 0
    out, start = [], t[0] if on else None
    for tt, s in zip(tc, sense):
        if s > 0:
            start = tt
        else:
            out.append((start, tt))
            start = None
    if start is not None:
        out.append((start, t[-1]))
    return out, len(tc)


def _overlap(t, p, n):
    """Total time with p > 0 and n > 0, exact for piecewise-linear p and n."""
    extra = np.concatenate((crossings(t, p, 0.0)[0], crossings(t, n, 0.0)[0]))
    grid = np.union1d(t, extra)
    pg, ng = np.interp(grid, t, p), np.interp(grid, t, n)
    pm, nm = (pg[:-1] + pg[1:]) / 2, (ng[:-1] + ng[1:]) / 2
    both = (pm > 0) & (nm > 0)
    return float(np.sum(np.diff(grid)[both]))


def held_state(x, frozen):
    """x with each frozen point replaced by the last value before it that is not frozen (the first value
    where the run starts frozen)."""
    x = np.asarray(x, dtype=float)
    last = np.where(np.asarray(frozen, dtype=bool), 0, np.arange(len(x)))
    np.maximum.accumulate(last, out=last)
    return x[last]


def conduction(t, vddh, gp, gn, vl, expect_p=None, expect_n=None):
    """Conduction of the output pair from its gates and the on-chip rails.

    PMOS conducts while vddh - gp > 0.5 V, NMOS while gn - vl > 0.5 V. expect_p and expect_n are the
    numbers of state changes (on->off plus off->on) that each gate must make in the run; any other count
    fails. With both None the counts are returned for the caller to judge. gate_dead is the least time from one device leaving "on" to the other's next entry into "on",
    over every entry that follows a conduction period of the other device (negative when they overlap).
    """
    t = np.asarray(t, dtype=float)
    p = np.asarray(vddh, dtype=float) - np.asarray(gp, dtype=float) - CONDUCT_MARGIN_V
    n = np.asarray(gn, dtype=float) - np.asarray(vl, dtype=float) - CONDUCT_MARGIN_V
    p_on, np_ = _intervals(t, p)
    n_on, nn_ = _intervals(t, n)
    # expect_p/expect_n None: the caller judges the counts itself (p_transitions, n_transitions)
    if (expect_p is None) != (expect_n is None):
        raise MeasureError("give both expected gate transition counts, or neither")
    if expect_p is not None and (np_ != expect_p or nn_ != expect_n):
        raise MeasureError("gate transitions: PMOS %d (expected %d), NMOS %d (expected %d)"
                           % (np_, expect_p, nn_, expect_n))
    gaps = []
    for mine, other in ((p_on, n_on), (n_on, p_on)):
        for start, _ in mine:
            if start == t[0]:
                continue                # on from the start of the run: no entry to judge
            prior = [iv for iv in other if iv[0] < start]
            if prior:
                gaps.append(start - prior[-1][1])
    # gate_dead is None when no device turned on after the other had conducted (undecided): a bench that
    # prints it must then fail (mantx.post's function bench does); the start-up bench does not use it.
    gate_dead = float(min(gaps)) if gaps else None
    return Conduction(_overlap(t, p, n), p_on, n_on, np_, nn_, gate_dead)


def together(cond):
    """The intervals (start, end) in which both output devices of a Conduction conduct."""
    both = []
    for p0, p1 in cond.p_on:
        for n0, n1 in cond.n_on:
            start, end = max(p0, n0), min(p1, n1)
            if end > start:
                both.append((start, end))
    return sorted(both)


# ----------------------------------------------------------------------------------------------------
# (c) translator release


@dataclass
class Release:
    sense: str          # 'rise' or 'fall' (of the control)
    t_ctrl: float       # 50% of the control
    t_fall: object      # 50% fall of the output it releases (ab on a rise, a on a fall), or None
    t_end: float        # end of the window searched (next control edge, or the run's end)

    @property
    def delay(self):
        return None if self.t_fall is None else self.t_fall - self.t_ctrl


def releases(t, ctrl, a, ab, vl, vdd):
    """For each edge of a translator's control, when the output that it releases falls through half of VL.

    A rising control releases `ab`, a falling one releases `a`: that output must fall through 0.5 v(vl)
    (on-chip, point by point) after the control's 50% point and before the control's next edge. The
    first such fall in the window counts; None where there is none. Returns [Release] in time order.
    """
    t = np.asarray(t, dtype=float)
    tc, sense = crossings(t, ctrl, vdd / 2)
    if len(tc) == 0:
        raise MeasureError("the translator's control never crosses %.4g V" % (vdd / 2))
    half = 0.5 * np.asarray(vl, dtype=float)
    fa = crossings(t, np.asarray(a, dtype=float) - half, 0.0, "fall")[0]
    fab = crossings(t, np.asarray(ab, dtype=float) - half, 0.0, "fall")[0]
    out = []
    for k, (te, s) in enumerate(zip(tc, sense)):
        t_end = tc[k + 1] if k + 1 < len(tc) else t[-1]
        falls = fab if s > 0 else fa
        inside = falls[(falls > te) & (falls <= t_end)]
        out.append(Release("rise" if s > 0 else "fall", float(te), float(inside[0]) if len(inside) else None,
                           float(t_end)))
    return out


# ----------------------------------------------------------------------------------------------------
# (d) function checks


def band(level, vl, vddh):
    """(low, high) limits within which the output counts as at level ('h' = VDDH, 'l' = VL)."""
    sw = vddh - vl
    if level == "h":
        return vddh - LEVEL_BAND * sw, vddh + LEVEL_BAND * sw
    if level == "l":
        return vl - LEVEL_BAND * sw, vl + LEVEL_BAND * sw
    raise MeasureError("level %r is neither h nor l" % level)


def reach_time(t, out, t_cmd, level, vl, vddh, within):
    """First time at or after t_cmd that out is within 10% of the swing of level, if no later than
    t_cmd + within; None if it does not get there in time."""
    lo, hi = band(level, vl, vddh)
    t1 = min(t_cmd + within, t[-1])
    if t_cmd < t[0] or t_cmd >= t[-1]:
        raise MeasureError("command at %.4f ns is outside the run" % (t_cmd * 1e9))
    tw, vw = clip(t, out, t_cmd, t1)
    inside = (vw >= lo) & (vw <= hi)
    if inside[0]:
        return t_cmd
    edge = lo if vw[0] < lo else hi
    tc, _ = crossings(tw, vw, edge)
    if len(tc):
        return float(tc[0])
    if t_cmd + within > t[-1]:
        raise MeasureError("the run ends %.4f ns after the command at %.4f ns, before its time to reach is over"
                           % ((t[-1] - t_cmd) * 1e9, t_cmd * 1e9))
    return None


def hold(t, out, t0, t1, level, vl, vddh):
    """(held, lowest, highest): whether out stays within 10% of the swing of level over [t0, t1]."""
    lo, hi = band(level, vl, vddh)
    _, vw = clip(t, out, t0, t1)
    vmin, vmax = float(np.min(vw)), float(np.max(vw))
    return (vmin >= lo and vmax <= hi), vmin, vmax


# ----------------------------------------------------------------------------------------------------
# (e) controls made by the sequencer

# Both controls leave the sequencer through equal bridges, so a handover gap is a whole number of clock
# cycles; what remains is the interpolation of two 50% points on 0.2 ns edges.
GAP_TOLERANCE = 20e-12


@dataclass
class Launch:
    t_cmd: float        # clock edge that launches the control
    level: str          # 'h' (hs_on rises) or 'l' (ls_on rises)
    t_ctrl: object      # 50% rise of that control within the launch window, or None


def launches(t, hs_on, ls_on, vdd, cmds, launch):
    """Match each commanded (time, level) with the rise of its control through half of vdd.

    Level 'h' is launched by hs_on, 'l' by ls_on; the rise must come within launch after the command's
    time, and each rise serves one command. Returns ([Launch] in the order of cmds, and [(time, name)] of
    the control rises that no command launched, in time order).
    """
    rises = {"h": crossings(t, hs_on, vdd / 2, "rise")[0], "l": crossings(t, ls_on, vdd / 2, "rise")[0]}
    used = {"h": set(), "l": set()}
    found = []
    for tc, level in cmds:
        if level not in rises:
            raise MeasureError("level %r is neither h nor l" % level)
        r = rises[level]
        free = [k for k in np.nonzero((r >= tc) & (r <= tc + launch))[0] if k not in used[level]]
        if free:
            used[level].add(free[0])
        found.append(Launch(tc, level, float(r[free[0]]) if free else None))
    extra = sorted((float(x), "hs_on" if level == "h" else "ls_on")
                   for level in ("h", "l") for k, x in enumerate(rises[level]) if k not in used[level])
    return found, extra


@dataclass
class Handover:
    t_fall: float       # 50% fall of the control that hands over
    t_rise: float       # 50% rise of the other control
    name: str           # the control that rises

    @property
    def gap(self):
        return self.t_rise - self.t_fall


def handovers(t, hs_on, ls_on, vdd):
    """(handovers, time both high): every rise of one control whose latest control fall before it was
    the other's, with that fall; a control that falls and rises again (a reset) hands over nothing.

    The second value is the total time both controls are above half of vdd.
    """
    hs_on, ls_on = np.asarray(hs_on, dtype=float), np.asarray(ls_on, dtype=float)
    events = []
    for name, v in (("hs_on", hs_on), ("ls_on", ls_on)):
        tc, sense = crossings(t, v, vdd / 2)
        events += [(float(x), name, int(s)) for x, s in zip(tc, sense)]
    events.sort()
    found, last_fall = [], None
    for x, name, s in events:
        if s < 0:
            last_fall = (x, name)
        elif last_fall is not None and last_fall[1] != name:
            found.append(Handover(last_fall[0], x, name))
    return found, _overlap(np.asarray(t, dtype=float), hs_on - vdd / 2, ls_on - vdd / 2)


@dataclass
class Quiet:
    control_max: float  # highest control voltage in the window, V
    conducting: list    # output devices ('PMOS', 'NMOS') that conduct anywhere in the window
    held: bool          # output within 10% of the swing of VDDH throughout
    out_min: float
    out_max: float


def quiet(t, hs_on, ls_on, out, cond, t0, t1, vl, vddh):
    """What a window of reset shows: the controls' highest voltage, the output devices that conduct in
    it (from a Conduction of the same run), and whether the load holds the output at VDDH."""
    _, hw = clip(t, hs_on, t0, t1)
    _, lw = clip(t, ls_on, t0, t1)
    conducting = [name for name, on in (("PMOS", cond.p_on), ("NMOS", cond.n_on))
                  if any(a < t1 and b > t0 for a, b in on)]
    held, vmin, vmax = hold(t, out, t0, t1, "h", vl, vddh)
    return Quiet(float(max(np.max(hw), np.max(lw))), conducting, held, vmin, vmax)


def reopen_time(t, rail, flag, ref, t_from, fall=0.9):
    """Time at which flag first rises through half of ref after rail has fallen below fall times its value
    at t_from: where a sense opens as its supply falls. None if flag does not rise after that fall."""
    k = int(np.searchsorted(t, t_from))
    if k >= len(t):
        raise MeasureError("%.6g s is outside the run" % t_from)
    low = np.nonzero(rail[k:] < fall * rail[k])[0]
    if len(low) == 0:
        raise MeasureError("the rail never falls below %.0f%% of its value at %.6g s" % (fall * 100, t_from))
    k += int(low[0])
    tc, _ = crossings(t[k:], flag[k:] - ref[k:] / 2, 0.0, "rise")
    return float(tc[0]) if len(tc) else None



# ----------------------------------------------------------------------------------------------------
# (f) the receive path


def excursion(t, v, t_ref, t0, t1):
    """Largest |v - v(t_ref)| over [t0, t1]: how far a node leaves its value at t_ref."""
    if not t[0] <= t_ref <= t[-1]:
        raise MeasureError("reference time %.6g s is outside the run" % t_ref)
    _, vw = clip(t, v, t0, t1)
    return float(np.max(np.abs(vw - np.interp(t_ref, t, v))))


def drift(t, v, t0, t1):
    """|v(t1) - v(t0)|: how far a settling node still moves between two instants."""
    for x in (t0, t1):
        if not t[0] <= x <= t[-1]:
            raise MeasureError("%.6g s is outside the run (%.6g..%.6g s)" % (x, t[0], t[-1]))
    return float(abs(np.interp(t1, t, v) - np.interp(t0, t, v)))


def while_low(t, v, w, vdd, grace):
    """Total time in which v is above half of vdd while w is below it, less grace at each such stretch:
    time that v spends high without w. Equal bridges make a shared edge cross within picoseconds. Each
    stretch is timed to the middle of the steps where it starts and ends."""
    x = ((np.asarray(v) > vdd / 2) & (np.asarray(w) <= vdd / 2)).astype(float) - 0.5
    total = 0.0
    for a, b in _intervals(t, x)[0]:
        total += max(0.0, (b - a) - grace)
    return total


def both_high(t, v, w, vdd, grace):
    """Total time in which v and w are both above half of vdd, less grace at each such stretch."""
    return while_low(t, v, vdd - np.asarray(w), vdd, grace)


RECEIVE_CONTROLS = ("hs_on", "ls_on", "keep", "restore", "rx_on")


def _restore_parts(ctrl, vdd):
    """(restore proper, park): `restore` with `keep`, and `restore` without it."""
    restore, keep = np.asarray(ctrl["restore"], dtype=float), np.asarray(ctrl["keep"], dtype=float)
    return np.minimum(restore, keep), np.minimum(restore, vdd - keep)


def receive_order(t, ctrl, vdd, grace):
    """[(break, seconds)] of each break of the receive controls' order at the driver's pins, each timed by
    while_low or both_high with grace; empty when every rule holds.

    ctrl maps each of RECEIVE_CONTROLS to its vector. `restore` with `keep` is the restore proper, which
    needs `hs_on`; `restore` without `keep` is the park, which holds the output at VDDH from reset to the
    first `hs_on`: it allows no other control, and each stretch of it ends within grace of a rise of
    `hs_on` or at the run's end (a stretch that ends otherwise counts, less grace, as the others do:
    `restore` and `keep` rise on one edge, and their pins cross half of vdd some picoseconds apart).
    """
    missing = [n for n in RECEIVE_CONTROLS if n not in ctrl]
    if missing:
        raise MeasureError("receive order needs %s" % ", ".join(missing))
    hs, ls, keep, restore, rx = (np.asarray(ctrl[n], dtype=float) for n in RECEIVE_CONTROLS)
    proper, park = _restore_parts(ctrl, vdd)
    hs_rises, _ = crossings(t, hs, vdd / 2, "rise")
    stray = 0.0
    for a, b in _intervals(t, (park > vdd / 2).astype(float) - 0.5)[0]:
        if b < t[-1] and not np.any(np.abs(hs_rises - b) <= grace):
            stray += max(0.0, (b - a) - grace)
    rules = (("rx_on without keep", while_low(t, rx, keep, vdd, grace)),
             ("the park with hs_on, ls_on or rx_on", both_high(t, park, np.maximum(np.maximum(hs, ls), rx), vdd,
                                                                grace)),
             ("the park ending without hs_on rising", stray),
             ("restore without hs_on", while_low(t, proper, hs, vdd, grace)),
             ("rx_on with hs_on", both_high(t, rx, hs, vdd, grace)),
             ("rx_on with ls_on", both_high(t, rx, ls, vdd, grace)),
             ("keep with ls_on", both_high(t, keep, ls, vdd, grace)))
    return [(name, s) for name, s in rules if s > 0]


def restore_rises(t, ctrl, vdd):
    """Times at which the restore proper (`restore` with `keep`) starts; the park's `restore` is not one."""
    tc, _ = crossings(t, _restore_parts(ctrl, vdd)[0], vdd / 2, "rise")
    return [float(x) for x in tc]
