"""mantx.array: skew against the programmed steps, dips from each swing's own value, the quiet channel."""

import numpy as np
import pytest

from mantx import array, waves
from mantx.raw import MeasureError

NS = 1e-9


class _Plot:
    def __init__(self, vecs):
        self.vecs = vecs

    def real(self, name):
        return self.vecs[name]


def _edges(starts, delay=5 * NS):
    """Output edges of one channel: falls at the listed ls_on edges, rises 280 ns after each."""
    out = []
    for s in starts:
        out.append(waves.Edge("fall", s, s + delay, s + delay + 1 * NS, s + delay - 1 * NS))
        out.append(waves.Edge("rise", s + 280 * NS, s + 280 * NS + delay, s + 280 * NS + delay - 1 * NS,
                              s + 280 * NS + delay + 1 * NS))
    return out


def test_skew_is_the_spacing_against_the_steps():
    steered = {k: _edges([1000 * NS + 10 * NS * (k - 1)]) for k in range(1, 5)}
    steered[3][0].t50 += 0.3 * NS
    worst, faults = array.skew(steered, [array.Burst(900 * NS, 1500 * NS, 10 * NS)], None, 4)
    assert faults == [] and worst == pytest.approx(0.3 * NS)


def test_skew_holds_the_quiet_channel_apart():
    edges = {k: _edges([1000 * NS]) for k in range(1, 4)}
    edges[4] = []
    worst, faults = array.skew(edges, [array.Burst(900 * NS, 1500 * NS, 0.0)], (4, 900 * NS, 1500 * NS), 4)
    assert faults == [] and worst == pytest.approx(0.0)


def test_a_missing_edge_is_a_fault_not_a_skew():
    edges = {k: _edges([1000 * NS]) for k in range(1, 5)}
    edges[2] = edges[2][:1]
    _, faults = array.skew(edges, [array.Burst(900 * NS, 1500 * NS, 0.0)], None, 4)
    assert len(faults) == 1 and "output edges per channel" in faults[0]


def test_a_quiet_channel_that_pulses_is_a_fault():
    edges = {k: _edges([1000 * NS]) for k in range(1, 5)}
    _, faults = array.skew(edges, [array.Burst(900 * NS, 1500 * NS, 0.0)], (4, 900 * NS, 1500 * NS), 4)
    assert any("held in receive" in f for f in faults)


def test_events_join_edges_closer_than_the_cluster():
    edges = {1: _edges([1000 * NS]), 2: _edges([1030 * NS])}
    assert array.events(edges, 2) == pytest.approx([1000 * NS, 1280 * NS])


def _swing_plot(dip_at, depth, base=3.135):
    t = np.linspace(0, 2000 * NS, 20001)
    sag = depth * np.exp(-((t - dip_at - 40 * NS) / (10 * NS)) ** 2)
    slope = 1e-3 * t / t[-1]
    return _Plot({"time": t, "vddh": 9.0 + 0 * t, "vl": 3.3 + 0 * t, "vfh": 9.0 - base + slope + sag,
                  "vfl": 3.3 + base + 0 * t})


def test_dip_is_taken_from_the_swing_just_before_the_event():
    # the high swing already drifts 1 mV over the run: only the sag after the event counts
    plot = _swing_plot(1000 * NS, 0.08)
    found = array.dips(plot, [500 * NS, 1000 * NS, 1500 * NS])
    assert found["VDDH - VFH"][0] == pytest.approx(0.08, abs=1e-4) and found["VDDH - VFH"][1] == 1000 * NS
    assert found["VFL - VL"][0] == pytest.approx(0.0, abs=1e-9)


def test_dip_of_a_sagging_low_swing():
    plot = _swing_plot(1000 * NS, 0.0)
    t = plot.real("time")
    plot.vecs["vfl"] = plot.vecs["vfl"] - 0.06 * np.exp(-((t - 1040 * NS) / (10 * NS)) ** 2)
    found = array.dips(plot, [500 * NS, 1000 * NS, 1500 * NS])
    assert found["VFL - VL"][0] == pytest.approx(0.06, rel=1e-3) and found["VFL - VL"][1] == 1000 * NS


def test_quiet_channel_against_its_own_rail_and_the_supply():
    t = np.linspace(0, 1000 * NS, 10001)
    lift = 0.07 * np.exp(-((t - 500 * NS) / (20 * NS)) ** 2)
    vecs = {"time": t, "out4": 9.0 - lift + 0.01, "vddh": 9.0 - lift, "vddh_s": 9.0 + 0 * t,
            "rx4": 0.6 - 0.004 * np.exp(-((t - 520 * NS) / (20 * NS)) ** 2)}
    for q, qb in array.LATCHES:
        vecs["xd4." + q], vecs["xd4." + qb] = 0 * t, 3.3 + 0 * t
    plot = _Plot(vecs)
    own, supply, rx, flips = array.quiet_channel(plot, 4, 100 * NS, 900 * NS)
    assert own == pytest.approx(0.01, rel=1e-6) and supply == pytest.approx(0.06, rel=0.02) and flips == 0
    assert rx == pytest.approx(0.004, rel=1e-3)
    plot.vecs["xd4.xkeep.qk"] = np.where(t > 600 * NS, 3.3, 0.0)
    plot.vecs["xd4.xkeep.qbk"] = np.where(t > 600 * NS, 0.0, 3.3)
    assert array.quiet_channel(plot, 4, 100 * NS, 900 * NS)[3] == 1


@pytest.mark.parametrize("text", ["1u:2u", "2u:1u:10n", "1u:2u:-1n"])
def test_burst_windows_are_checked(text):
    with pytest.raises(MeasureError):
        array.burst(text)
