"""Fits of the driver model's parameters."""

import math
from dataclasses import dataclass

import numpy as np

from .raw import MeasureError
from .waves import crossings

LN2 = math.log(2.0)
LN9 = math.log(9.0)


@dataclass
class Lag:
    """A delay line of first-order lags: dead time before the last lag, and the last lag's time constant."""
    dead: float
    tau: float

    @property
    def delay(self):
        return self.dead + self.tau * LN2


def _first_after(times, t0, t1):
    inside = times[(times > t0) & (times <= t1)]
    return float(inside[0]) if len(inside) else None


def edge_points(t, state, t_ctrl, sense, t_end):
    """Times at which a 0-to-1 state passes 10, 50 and 90% of its edge after a control edge.

    sense 'on' is the state rising from 0 to 1, 'off' falling from 1 to 0. Each point is the first crossing
    in that direction after t_ctrl and no later than t_end; a missing one fails.
    """
    if sense not in ("on", "off"):
        raise MeasureError("an edge is 'on' or 'off', not %r" % sense)
    t = np.asarray(t, dtype=float)
    state = np.asarray(state, dtype=float)
    if len(t) < 2 or len(t) != len(state) or not np.all(np.isfinite(state)) or np.any(np.diff(t) <= 0):
        raise MeasureError("a gate state needs rising time points and finite values of the same length")
    direction = "rise" if sense == "on" else "fall"
    points = []
    for share in (0.1, 0.5, 0.9):
        level = share if sense == "on" else 1.0 - share
        tc = _first_after(crossings(t, state, level, direction)[0], t_ctrl, t_end)
        if tc is None:
            raise MeasureError("gate state does not pass %d%% of its %s edge between %.4f and %.4f ns"
                               % (share * 100, sense, t_ctrl * 1e9, t_end * 1e9))
        points.append(tc)
    if not points[0] <= points[1] <= points[2]:
        raise MeasureError("gate %s edge after %.4f ns passes 10, 50 and 90%% out of order"
                           % (sense, t_ctrl * 1e9))
    return tuple(points)


def lag_fit(t_ctrl, t10, t50, t90):
    """Dead time and time constant of a first-order edge that starts after a dead time.

    A first-order edge takes tau ln 9 from 10 to 90% and reaches 50% tau ln 2 after it starts.
    """
    tau = (t90 - t10) / LN9
    dead = t50 - t_ctrl - tau * LN2
    if not tau > 0:
        raise MeasureError("edge from 10 to 90%% takes %.4g ns: no time constant" % ((t90 - t10) * 1e9))
    if not dead > 0:
        raise MeasureError("edge 50%% at %.4g ns after its control is too early for its time constant %.4g ns"
                           % ((t50 - t_ctrl) * 1e9, tau * 1e9))
    return Lag(dead, tau)


def gate_lag(t, control, state, threshold, sense, t_start=0.0, expect=None):
    """The lag of one gate edge, averaged over every control edge after t_start.

    control rising through threshold starts the 'on' edge of the state, falling the 'off' edge; each edge is
    sought up to the control's next edge (or the run's end). expect, if given, is the number of control edges
    of that direction that must be found.
    """
    t = np.asarray(t, dtype=float)
    tc, sense_c = crossings(t, control, threshold)
    keep = tc > t_start
    tc, sense_c = tc[keep], sense_c[keep]
    want = 1 if sense == "on" else -1
    lags = []
    for k, (tk, sk) in enumerate(zip(tc, sense_c)):
        if sk != want:
            continue
        t_end = tc[k + 1] if k + 1 < len(tc) else t[-1]
        lags.append(lag_fit(tk, *edge_points(t, state, tk, sense, t_end)))
    if not lags or (expect is not None and len(lags) != expect):
        raise MeasureError("expected %s %s edges of the control after %.4g ns, found %d"
                           % (expect if expect is not None else "some", "rising" if want > 0 else "falling",
                              t_start * 1e9, len(lags)))
    return Lag(float(np.mean([g.dead for g in lags])), float(np.mean([g.tau for g in lags])))


def _sweep(v, i, what):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or len(v) < 2 or len(v) != len(i) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise MeasureError("%s: sweep needs two finite vectors of the same length" % what)
    if np.any(np.diff(v) <= 0):
        raise MeasureError("%s: sweep voltage does not rise" % what)
    return v, i


def ron_fit(vds, ids, vmax=0.05):
    """On-resistance: least-squares conductance through the origin over 0 < VDS <= vmax."""
    v, i = _sweep(vds, ids, "on-resistance")
    sel = (v > 0) & (v <= vmax * (1 + 1e-9))
    if np.count_nonzero(sel) < 3:
        raise MeasureError("on-resistance: fewer than three points in 0..%.4g V" % vmax)
    g = float(np.sum(v[sel] * i[sel]) / np.sum(v[sel] ** 2))
    if not g > 0:
        raise MeasureError("on-resistance: conductance %.4g S is not positive" % g)
    return 1.0 / g


def saturation_fit(vds, ids, v_lo, v_hi):
    """Saturation current and its slope: the straight line isat (1 + lambda VDS) through I over VDS v_lo..v_hi.

    Over that range the device slews the output from the far rail to 50%; isat is the line's current at zero
    VDS, lambda its relative slope (channel-length modulation), in 1/V.
    """
    v, i = _sweep(vds, ids, "saturation current")
    if not (v[0] <= v_lo < v_hi <= v[-1]):
        raise MeasureError("saturation current: %.4g..%.4g V is outside the sweep %.4g..%.4g V"
                           % (v_lo, v_hi, v[0], v[-1]))
    sel = (v >= v_lo * (1 - 1e-9)) & (v <= v_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 3:
        raise MeasureError("saturation current: fewer than three points in %.4g..%.4g V" % (v_lo, v_hi))
    if np.any(i[sel] <= 0):
        raise MeasureError("saturation current: current is not positive in %.4g..%.4g V" % (v_lo, v_hi))
    slope, isat = np.polyfit(v[sel], i[sel], 1)
    if not isat > 0 or slope < 0:
        raise MeasureError("saturation current: line %.4g A + %.4g A/V does not describe a saturated device"
                           % (isat, slope))
    return float(isat), float(slope / isat)


def vth_fit(vgs, ids, v_lo, v_hi):
    """Threshold of the velocity-saturated law: the straight line through I over VGS v_lo..v_hi, at zero current.

    With full gate drive on a 0.5 um device the current rises in proportion to the overdrive, not its square.
    """
    v, i = _sweep(vgs, ids, "threshold")
    sel = (v >= v_lo * (1 - 1e-9)) & (v <= v_hi * (1 + 1e-9))
    if np.count_nonzero(sel) < 3:
        raise MeasureError("threshold: fewer than three points in %.4g..%.4g V" % (v_lo, v_hi))
    slope, intercept = np.polyfit(v[sel], i[sel], 1)
    if not slope > 0:
        raise MeasureError("threshold: current does not rise with VGS")
    vth = float(-intercept / slope)
    if not 0 <= vth < v_lo:
        raise MeasureError("threshold: %.4g V is outside 0..%.4g V" % (vth, v_lo))
    return vth


def delay_error_pct(model, transistor):
    """(percent, edge): the worse edge's |model - transistor| / transistor, for dicts of 'rise' and 'fall'."""
    worst = None
    for edge in ("rise", "fall"):
        if edge not in model or edge not in transistor:
            raise MeasureError("delay error needs a %s delay of both the model and the transistors" % edge)
        m, t = model[edge], transistor[edge]
        if not (np.isfinite(m) and np.isfinite(t) and m > 0 and t > 0):
            raise MeasureError("%s delays must be positive: model %r, transistors %r" % (edge, m, t))
        err = abs(m - t) / t * 100
        if worst is None or err > worst[0]:
            worst = (err, edge)
    return worst


def settling_time(t, v, t_from, band, final_window):
    """Time from t_from until v last leaves its final value by more than band.

    The final value is the mean of v over the last final_window of the run; the run must go on for at least
    that long after t_from, and v must be inside the band by the start of that window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise MeasureError("settling needs finite vectors of the same length")
    t_final = t[-1] - final_window
    if not t_from < t_final:
        raise MeasureError("settling: the run ends %.4g ns after %.4g ns, within its final window"
                           % ((t[-1] - t_from) * 1e9, t_from * 1e9))
    tail = t >= t_final
    tt, vt = t[tail], v[tail]
    final = float(np.sum(np.diff(tt) * (vt[:-1] + vt[1:]) / 2) / (tt[-1] - tt[0]))
    dev = np.abs(v - final) - band
    after = t >= t_from
    outside = np.nonzero(after & (dev > 0))[0]
    if len(outside) == 0:
        return 0.0, final
    k = outside[-1]
    if k + 1 >= len(t) or t[k + 1] >= t_final:
        raise MeasureError("settling: the output is still %.4g V from its final value at %.4f ns"
                           % (abs(v[k] - final), t[k] * 1e9))
    # interpolate the last exit from the band
    f = dev[k] / (dev[k] - dev[k + 1])
    return float(t[k] + f * (t[k + 1] - t[k]) - t_from), final
