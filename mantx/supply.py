"""Supply measurements: static current of each rail in a held state, and the power the rails deliver.

Every supply of a bench is an ngspice voltage source; its current vector i(NAME) is positive from its +
node through the source to its - node, so a source that feeds its rail carries a negative current.

Static current (specification, "Static current") is the magnitude of the mean of i(source) over a window of
at least 1 us that starts at least 2 us after the last edge of either control (the 50% crossing of
SIGNOFF_VDD / 2); with no control edge before it, the start of the run counts as the last edge. A control
edge inside the window, or a window that is too short, too early or outside the run, is an error. A rail
that sinks current reports the same magnitude as one that sources it.

Power (specification, "Power") is, for each listed source, the mean over a whole number of periods, after
the first two, of its delivered power -(v(+) - v(-)) * i(source); a source whose mean is negative absorbs
power and counts zero. The figure is the sum over VDDH, the two floating rails and the core; VL is not
counted.
"""

import math

import numpy as np

from .raw import MeasureError
from .waves import clip, crossings

MIN_WINDOW_S = 1e-6
MIN_SETTLE_S = 2e-6


def mean_over(t, v, t0, t1):
    """Time average of the piecewise-linear v over [t0, t1] (trapezoids on the real time axis)."""
    tw, vw = clip(np.asarray(t, float), np.asarray(v, float), t0, t1)
    return float(np.sum((vw[1:] + vw[:-1]) * np.diff(tw)) / 2.0 / (t1 - t0))


def check_static_window(t, controls, vdd, t0, t1):
    """Fail unless [t0, t1] is at least 1 us long, inside the run, with no control edge in it, and starts
    at least 2 us after the last control edge (or the start of the run). Returns that last edge's time."""
    if t1 - t0 < MIN_WINDOW_S * (1 - 1e-9):
        raise MeasureError("static window %.4g..%.4g us is shorter than 1 us" % (t0 * 1e6, t1 * 1e6))
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("static window %.4g..%.4g us is not inside the run (ends at %.4g us)"
                           % (t0 * 1e6, t1 * 1e6, t[-1] * 1e6))
    last = t[0]
    for name, v in controls:
        tc, _ = crossings(t, v, vdd / 2)
        inside = tc[(tc >= t0) & (tc <= t1)]
        if len(inside):
            raise MeasureError("%s switches at %.4f us, inside the static window %.4g..%.4g us"
                               % (name, inside[0] * 1e6, t0 * 1e6, t1 * 1e6))
        before = tc[tc < t0]
        if len(before):
            last = max(last, before[-1])
    if t0 - last < MIN_SETTLE_S * (1 - 1e-9):
        raise MeasureError("static window starts %.4g us after the last control edge (at %.4g us); "
                           "at least 2 us is required" % ((t0 - last) * 1e6, last * 1e6))
    return last


def static_current_ua(t, i_source, t0, t1):
    """Magnitude of the mean of i_source over [t0, t1], in uA."""
    return abs(mean_over(t, i_source, t0, t1)) * 1e6


def power_window(t, period, t_first=0.0, periods=None):
    """(start, end, n): n whole periods after the first two periods from t_first, as many as the run holds
    unless periods is given."""
    if period <= 0:
        raise MeasureError("period must be positive")
    start = t_first + 2 * period
    room = (t[-1] - start) / period
    most = int(math.floor(room + 1e-9))
    n = most if periods is None else periods
    if n < 1 or n > most:
        raise MeasureError("the run (to %.4g us) holds %d whole periods of %.4g ns after the first two "
                           "from %.4g us; %s needed" % (t[-1] * 1e6, max(most, 0), period * 1e9,
                                                        t_first * 1e6, n if periods else "at least 1"))
    end = start + n * period
    if end > t[-1]:
        end = t[-1]         # only by rounding: n was taken with a 1e-9 period tolerance
    return start, end, n


def delivered_power_w(t, v_plus, v_minus, i_source, t0, t1):
    """Mean delivered power -(v(+) - v(-)) * i(source) over [t0, t1], in W (negative: it absorbs)."""
    p = -(np.asarray(v_plus, float) - np.asarray(v_minus, float)) * np.asarray(i_source, float)
    return mean_over(t, p, t0, t1)


def total_power_mw(parts_w):
    """Sum of the parts (W) with each negative part counted zero, in mW; also each counted part in mW."""
    counted = {k: max(v, 0.0) * 1e3 for k, v in parts_w.items()}
    return sum(counted.values()), counted
