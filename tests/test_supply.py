"""mantx.supply: static current magnitude and its window rules, delivered power and absorbing rails."""

import numpy as np
import pytest

from mantx import supply
from mantx.raw import MeasureError, transient

VDD = 1.8


def _axis(t_end, extra=()):
    return np.unique(np.concatenate((np.linspace(0, t_end, 401), np.geomspace(1e-12, t_end, 97), extra)))


@pytest.mark.parametrize("i_ua", [3.0, -3.0])
def test_static_current_is_a_magnitude(i_ua):
    t = _axis(10e-6)
    assert supply.static_current_ua(t, np.full_like(t, i_ua * 1e-6), 3e-6, 5e-6) == pytest.approx(3.0)


def test_static_mean_follows_the_time_axis():
    # 4 uA for the first quarter of the window, 0 after: 1 uA, although most points sit in the first part
    t = np.unique(np.concatenate((np.linspace(2e-6, 2.5e-6, 500), np.linspace(2.5e-6, 4e-6, 4), [0, 10e-6])))
    i = np.where(t < 2.5e-6, 4e-6, 0.0)
    i[t == 2.5e-6] = 4e-6
    t = np.insert(t, np.searchsorted(t, 2.5e-6) + 1, 2.5e-6 + 1e-15)
    i = np.insert(i, np.searchsorted(t, 2.5e-6) + 1, 0.0)
    assert supply.static_current_ua(t, i, 2e-6, 4e-6) == pytest.approx(1.0, rel=1e-6)


def test_static_window_rules():
    t = _axis(10e-6, [1e-6, 1.0002e-6])
    ctrl = np.interp(t, [0, 1e-6, 1.0002e-6, 10e-6], [0, 0, VDD, VDD])
    assert supply.check_static_window(t, [("hs_on", ctrl)], VDD, 3.1e-6, 4.1e-6) == pytest.approx(1.0001e-6)
    with pytest.raises(MeasureError, match="shorter than 1 us"):
        supply.check_static_window(t, [("hs_on", ctrl)], VDD, 3.1e-6, 4.0e-6)
    with pytest.raises(MeasureError, match="at least 2 us"):
        supply.check_static_window(t, [("hs_on", ctrl)], VDD, 2.9e-6, 4.0e-6)
    with pytest.raises(MeasureError, match="inside the static window"):
        supply.check_static_window(t, [("hs_on", ctrl)], VDD, 0.5e-6, 3.0e-6)
    with pytest.raises(MeasureError, match="not inside the run"):
        supply.check_static_window(t, [("hs_on", ctrl)], VDD, 9.5e-6, 10.5e-6)
    # no control edge at all: the start of the run counts as the last edge
    with pytest.raises(MeasureError, match="at least 2 us"):
        supply.check_static_window(t, [("hs_on", np.zeros_like(t))], VDD, 1.5e-6, 3.0e-6)


def test_power_window_is_whole_periods_after_two():
    t = _axis(1.1e-6)
    assert supply.power_window(t, 200e-9) == (pytest.approx(400e-9), pytest.approx(1.0e-6), 3)
    assert supply.power_window(t, 200e-9, t_first=100e-9) == (pytest.approx(500e-9), pytest.approx(1.1e-6), 3)
    assert supply.power_window(t, 200e-9, periods=2)[2] == 2
    with pytest.raises(MeasureError, match="holds 3 whole periods"):
        supply.power_window(t, 200e-9, periods=4)
    with pytest.raises(MeasureError, match="at least 1"):
        supply.power_window(_axis(0.5e-6), 200e-9)


def test_delivered_power_sign_and_absorbing_rail():
    t = _axis(1e-6)
    v = np.full_like(t, 9.0)
    # a source that feeds its rail carries a negative current through itself: it delivers
    assert supply.delivered_power_w(t, v, 0 * v, np.full_like(t, -1e-3), 0, 1e-6) == pytest.approx(9e-3)
    # floating source: + at 9 V, - at 5.7 V, 0.1 mA flowing - to + inside it
    assert supply.delivered_power_w(t, v, v - 3.3, np.full_like(t, -1e-4), 0, 1e-6) == pytest.approx(0.33e-3)
    total, parts = supply.total_power_mw({"vddh": 9e-3, "vfh": 0.33e-3, "vfl": 0.5e-3, "core": -0.36e-3})
    assert parts["core"] == 0.0
    assert total == pytest.approx(9.83)


def test_pulsed_load_over_whole_periods():
    # 1 mA for 100 ns of each 200 ns from a 9 V source; a window of whole periods gives 4.5 mW
    per = 200e-9
    corners = [(k * per + d, -1e-3 * on) for k in range(6)
               for d, on in ((0, 0), (1e-12, 1), (100e-9, 1), (100e-9 + 1e-12, 0))]
    t = _axis(1.1e-6, [c[0] for c in corners])
    i = np.interp(t, *zip(*corners))
    w0, w1, n = supply.power_window(t, per)
    p = supply.delivered_power_w(t, np.full_like(t, 9.0), np.zeros_like(t), i, w0, w1)
    assert p == pytest.approx(4.5e-3, rel=1e-4)


def test_real_static_currents(static_run):
    p = transient(static_run / "static.raw")
    t = p.real("time")
    ctrls = [("hs_on", p.real("hs_on")), ("ls_on", p.real("ls_on"))]
    supply.check_static_window(t, ctrls, VDD, 2.2e-6, 4.2e-6)
    got = {(s, w): supply.static_current_ua(t, p.real("i(%s)" % s), *w)
           for s in ("vvddh", "vvl", "vvdd") for w in ((2.2e-6, 4.2e-6), (7.1e-6, 9.1e-6))}
    assert got[("vvddh", (2.2e-6, 4.2e-6))] == pytest.approx(1.0, rel=1e-3)
    assert got[("vvddh", (7.1e-6, 9.1e-6))] == pytest.approx(2.0, rel=1e-3)
    assert got[("vvl", (2.2e-6, 4.2e-6))] == pytest.approx(3.0, rel=1e-3)     # VL sinks 3 uA
    assert got[("vvdd", (7.1e-6, 9.1e-6))] == pytest.approx(2.0, rel=1e-3)    # the core sinks 2 uA
    assert np.mean(p.real("i(vvl)")) > 0 > np.mean(p.real("i(vvddh)"))       # signs as the deck sets them
