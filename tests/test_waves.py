"""mantx.waves: crossings, delays and edges, overlap and gate dead time, function checks."""

import numpy as np
import pytest

from mantx import waves
from mantx.raw import MeasureError, transient

VDD, VL, VDDH = 1.8, 3.3, 9.0
SW = VDDH - VL


def _pwl(points, t):
    pt, pv = zip(*points)
    return np.interp(t, pt, pv)


def _axis(t_end, extra=()):
    """An uneven time axis: coarse and fine steps, with the waveforms' corners on it."""
    t = np.concatenate((np.linspace(0, t_end, 337), np.geomspace(1e-12, t_end, 211), extra))
    return np.unique(np.clip(t, 0, t_end))


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([-2.0, 2.0, -2.0, 0.5])
    tc, s = waves.crossings(t, v, 1.0)
    np.testing.assert_allclose(tc, [0.75, 1.5])
    assert list(s) == [1, -1]
    np.testing.assert_allclose(waves.crossings(t, v, 0.0, "rise")[0], [0.5, 3.8])


def _controls_and_out(rise_delays, fall_delays, rise_ramps, fall_ramps, t_end=400e-9):
    """hs_on rises at 10, 210 ns; ls_on at 100, 300 ns (50% at +0.1 ns); out ramps linearly after each.
    Returns the time axis (uneven, with every corner on it) and hs_on, ls_on, out on it."""
    hs = [(0, 0)]
    ls = [(0, 0)]
    out = [(0, VL)]
    for k in range(2):
        b = k * 200e-9
        hs += [(b + 10e-9, 0), (b + 10.2e-9, VDD), (b + 90e-9, VDD), (b + 90.2e-9, 0)]
        ls += [(b + 100e-9, 0), (b + 100.2e-9, VDD), (b + 180e-9, VDD), (b + 180.2e-9, 0)]
        r0 = b + 10.1e-9 + rise_delays[k] - rise_ramps[k] / 2
        f0 = b + 100.1e-9 + fall_delays[k] - fall_ramps[k] / 2
        out += [(r0, VL), (r0 + rise_ramps[k], VDDH), (f0, VDDH), (f0 + fall_ramps[k], VL)]
    t = _axis(t_end, [p[0] for p in hs + ls + out])
    return t, _pwl(hs, t), _pwl(ls, t), _pwl(out, t)


@pytest.mark.parametrize("rd, fd, rr, fr", [
    ((9e-9, 7e-9), (4.5e-9, 6e-9), (12e-9, 10e-9), (5e-9, 6e-9)),     # worst rise first, worst fall last
    ((7e-9, 9e-9), (6e-9, 4.5e-9), (10e-9, 12e-9), (6e-9, 5e-9)),     # and the other way round
    ((3e-9, 3e-9), (8e-9, 8e-9), (4e-9, 4e-9), (15e-9, 15e-9)),       # fall slower than rise
])
def test_delays_and_edges(rd, fd, rr, fr):
    t, hs, ls, out = _controls_and_out(rd, fd, rr, fr)
    edges = waves.output_edges(t, hs, ls, out, VDD, VL, VDDH, expect=2)
    assert [e.sense for e in edges] == ["rise", "fall", "rise", "fall"]
    dr, df, er, ef = waves.worst_edges(edges)
    assert dr.delay == pytest.approx(max(rd), rel=1e-3)
    assert df.delay == pytest.approx(max(fd), rel=1e-3)
    assert er.edge == pytest.approx(0.8 * max(rr), rel=1e-3)
    assert ef.edge == pytest.approx(0.8 * max(fr), rel=1e-3)


def test_start_time_leaves_out_earlier_edges():
    t, hs, ls, out = _controls_and_out((9e-9, 7e-9), (4.5e-9, 6e-9), (12e-9, 10e-9), (5e-9, 6e-9))
    dr, df, er, ef = waves.worst_edges(waves.output_edges(t, hs, ls, out, VDD, VL, VDDH, t_start=200e-9, expect=1))
    assert dr.delay == pytest.approx(7e-9, rel=1e-3) and df.delay == pytest.approx(6e-9, rel=1e-3)


def test_swapped_controls_missing_edges_and_counts_fail():
    t, hs, ls, out = _controls_and_out((9e-9, 7e-9), (4.5e-9, 6e-9), (12e-9, 10e-9), (5e-9, 6e-9))
    with pytest.raises(MeasureError, match="does not fall through 50%.*ls_on edge at 10.1000 ns"):
        waves.output_edges(t, ls, hs, out, VDD, VL, VDDH)
    with pytest.raises(MeasureError, match="does not"):
        waves.output_edges(t, hs, ls, np.full_like(t, VL), VDD, VL, VDDH)
    with pytest.raises(MeasureError, match="expected 3 rising edges"):
        waves.output_edges(t, hs, ls, out, VDD, VL, VDDH, expect=3)
    # output stops at 80% of its swing: it never passes 90%
    with pytest.raises(MeasureError, match="10% to 90%"):
        waves.output_edges(t, hs, ls, np.minimum(out, VL + 0.8 * SW), VDD, VL, VDDH)


def _gates(p_on, n_on, ramp=0.2e-9, t_end=400e-9):
    """gp and gn as linear ramps: each (t_on, t_off) interval is where the gate is past its 0.5 V margin.
    Ramps run 0..3.3 V; the margin is crossed 0.5/3.3 of the way. Returns the axis, gp and gn."""
    f = 0.5 / 3.3
    gp, gn = [(0, VDDH)], [(0, VL)]
    for a, b in p_on:
        gp += [(a - f * ramp, VDDH), (a - f * ramp + ramp, VDDH - 3.3), (b - (1 - f) * ramp, VDDH - 3.3),
               (b - (1 - f) * ramp + ramp, VDDH)]
    for a, b in n_on:
        gn += [(a - f * ramp, VL), (a - f * ramp + ramp, VL + 3.3), (b - (1 - f) * ramp, VL + 3.3),
               (b - (1 - f) * ramp + ramp, VL)]
    t = _axis(t_end, [p[0] for p in gp + gn])
    return t, _pwl(gp, t), _pwl(gn, t)


def test_planted_1ns_overlap():
    p_on = [(10e-9, 91e-9), (211e-9, 291e-9)]
    n_on = [(90e-9, 191e-9), (301e-9, 391e-9)]       # NMOS turns on 1 ns before the PMOS turns off
    t, gp, gn = _gates(p_on, n_on)
    c = waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 4, 4)
    assert c.overlap == pytest.approx(1e-9, rel=0.02)
    assert c.gate_dead == pytest.approx(-1e-9, rel=0.02)
    assert [pytest.approx(iv, abs=1e-12) for iv in c.p_on] == p_on


@pytest.mark.parametrize("n_on, least", [
    ([(95e-9, 191e-9), (301e-9, 391e-9)], 4e-9),      # least gap first
    ([(101e-9, 191e-9), (293e-9, 391e-9)], 2e-9),     # least gap last
])
def test_gate_dead_time_is_the_least_gap(n_on, least):
    p_on = [(10e-9, 91e-9), (211e-9, 291e-9)]
    t, gp, gn = _gates(p_on, n_on)
    c = waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 4, 4)
    assert c.overlap == 0.0
    assert c.gate_dead == pytest.approx(least, rel=1e-3)


def test_conduction_uses_the_rails_and_checks_transition_counts():
    t, gp, gn = _gates([(10e-9, 91e-9), (211e-9, 291e-9)], [(101e-9, 191e-9), (301e-9, 391e-9)])
    with pytest.raises(MeasureError, match="PMOS 4 \\(expected 2\\)"):
        waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 2, 4)
    with pytest.raises(MeasureError, match="give both"):
        waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 4, None)
    # with neither count the counts are returned for the caller to judge
    c = waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL))
    assert (c.p_transitions, c.n_transitions) == (4, 4)
    # With VDDH at 8 V the PMOS gate at 9 V is never 0.5 V below it: zero PMOS transitions are found
    # (the count passes), and no device enters "on" after the other: the dead time is undecided (None).
    c = waves.conduction(t, np.full_like(t, 8.0), np.full_like(t, VDDH), gn, np.full_like(t, VL), 0, 4)
    assert c.p_on == [] and c.gate_dead is None and c.overlap == 0.0


def test_reach_and_hold():
    t = _axis(100e-9, [20e-9, 30e-9])
    out = _pwl([(0, VL), (20e-9, VL), (30e-9, VDDH), (100e-9, VDDH)], t)
    tr = waves.reach_time(t, out, 15e-9, "h", VL, VDDH, 50e-9)
    assert tr == pytest.approx(29e-9, rel=1e-6)          # 90% of the swing
    assert waves.reach_time(t, out, 15e-9, "h", VL, VDDH, 10e-9) is None
    assert waves.reach_time(t, out, 40e-9, "h", VL, VDDH, 1e-9) == pytest.approx(40e-9)
    assert waves.reach_time(t, out, 15e-9, "l", VL, VDDH, 1e-9) == pytest.approx(15e-9)
    with pytest.raises(MeasureError, match="run ends"):
        waves.reach_time(t, out, 95e-9, "l", VL, VDDH, 50e-9)
    assert waves.hold(t, out, 29.5e-9, 100e-9, "h", VL, VDDH)[0]
    held, vmin, _ = waves.hold(t, out, 25e-9, 100e-9, "h", VL, VDDH)
    assert not held and vmin == pytest.approx(VL + 0.5 * SW)


def test_real_run_of_the_toy_stage(driver_run):
    p = transient(driver_run / "toy_driver.raw")
    t = p.real("time")
    edges = waves.output_edges(t, p.real("hs_on"), p.real("ls_on"), p.real("out"), VDD, VL, VDDH, expect=2)
    dr, df, er, ef = waves.worst_edges(edges)
    assert (dr.delay, df.delay) == (pytest.approx(9.0e-9, rel=2e-3), pytest.approx(6.0e-9, rel=2e-3))
    assert (er.edge, ef.edge) == (pytest.approx(9.6e-9, rel=2e-3), pytest.approx(4.8e-9, rel=2e-3))
    assert dr.t_ctrl < 100e-9 < df.t_ctrl                # worst rise in the first period, fall in the second
    c = waves.conduction(t, p.real("vddh"), p.real("xdut.gp"), p.real("xdut.gn"), p.real("vl"), 4, 4)
    assert c.overlap == 0.0
    assert c.gate_dead == pytest.approx((295 + 0.5 / 3.45 - 291 - 2.8 / 3.3) * 1e-9, rel=2e-3)


# ---- translator release --------------------------------------------------------------------------------

def _translator(delays_a, delays_ab, never=None):
    """Control rising at 100 and 700 ns, falling at 400 and 1000 ns (50% 0.1 ns later); ab falls
    delays_ab[k] after rise k, a falls delays_a[k] after fall k (each 50% point), except where never."""
    ns = 1e-9
    rises, falls = [100 * ns, 700 * ns], [400 * ns, 1000 * ns]
    ctrl = [(0, 0)]
    for r, f in zip(rises, falls):
        ctrl += [(r, 0), (r + 0.2 * ns, VDD), (f, VDD), (f + 0.2 * ns, 0)]
    ctrl += [(1200 * ns, 0)]
    a, ab = [(0, 0)], [(0, VL)]
    for k, (r, f) in enumerate(zip(rises, falls)):
        a += [(r + 0.5 * ns, 0), (r + 0.7 * ns, VL)]
        ab += [(r + 0.1 * ns + delays_ab[k] - 0.1 * ns, VL), (r + 0.1 * ns + delays_ab[k] + 0.1 * ns, 0)]
        if never != k:
            a += [(f + 0.1 * ns + delays_a[k] - 0.1 * ns, VL), (f + 0.1 * ns + delays_a[k] + 0.1 * ns, 0)]
        else:
            a += [(f + 250 * ns, VL)]
        ab += [(f + 0.5 * ns, 0), (f + 0.7 * ns, VL)]
    if never is not None:
        a += [(1200 * ns, VL)]
    t = _axis(1200 * ns, [p[0] for p in ctrl + a + ab])
    return t, _pwl(ctrl, t), _pwl(sorted(a), t), _pwl(sorted(ab), t)


@pytest.mark.parametrize("da, dab", [((1.2e-9, 3.1e-9), (0.5e-9, 0.4e-9)), ((3.1e-9, 1.2e-9), (0.4e-9, 0.5e-9))])
def test_release_times_of_a_and_ab(da, dab):
    t, ctrl, a, ab = _translator(da, dab)
    r = waves.releases(t, ctrl, a, ab, np.full_like(t, VL), VDD)
    assert [x.sense for x in r] == ["rise", "fall", "rise", "fall"]
    got = [x.delay for x in r]
    assert got == [pytest.approx(d, abs=1e-13) for d in (dab[0], da[0], dab[1], da[1])]


def test_release_reads_vl_on_chip_and_reports_a_missing_fall():
    t, ctrl, a, ab = _translator((1.2e-9, 1.2e-9), (0.5e-9, 0.5e-9), never=1)
    r = waves.releases(t, ctrl, a, ab, np.full_like(t, VL), VDD)
    assert r[3].delay is None and r[1].delay == pytest.approx(1.2e-9, abs=1e-13)
    # with VL read as twice its value the half-way mark sits above a's swing: no fall is seen at all
    r = waves.releases(t, ctrl, a, ab, np.full_like(t, 2 * VL), VDD)
    assert all(x.delay is None for x in r)
    with pytest.raises(MeasureError, match="never crosses"):
        waves.releases(t, np.zeros_like(t), a, ab, np.full_like(t, VL), VDD)


def test_together_lists_the_overlaps():
    p_on = [(10e-9, 91e-9), (211e-9, 291e-9)]
    n_on = [(90e-9, 191e-9), (290e-9, 391e-9)]
    t, gp, gn = _gates(p_on, n_on)
    c = waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 4, 4)
    both = waves.together(c)
    assert len(both) == 2
    assert both[0] == (pytest.approx(90e-9, abs=1e-11), pytest.approx(91e-9, abs=1e-11))
    assert both[1] == (pytest.approx(290e-9, abs=1e-11), pytest.approx(291e-9, abs=1e-11))
    t, gp, gn = _gates(p_on, [(95e-9, 191e-9), (301e-9, 391e-9)])
    assert waves.together(waves.conduction(t, np.full_like(t, VDDH), gp, gn, np.full_like(t, VL), 4, 4)) == []


# ---- controls made by the sequencer --------------------------------------------------------------------

def _control(starts, t_end):
    """A control with 0.2 ns edges starting at each time (ns), alternately rising and falling."""
    points, level = [(0.0, 0.0)], 0
    for s in starts:
        points += [(s * 1e-9, level * VDD), ((s + 0.2) * 1e-9, (1 - level) * VDD)]
        level = 1 - level
    return points + [(t_end, level * VDD)]


def _sequenced(hs, ls, t_end=500e-9):
    hs_pts, ls_pts = _control(hs, t_end), _control(ls, t_end)
    t = _axis(t_end, [p[0] for p in hs_pts + ls_pts])
    return t, _pwl(hs_pts, t), _pwl(ls_pts, t)


def test_launches_match_each_command_once():
    t, hs, ls = _sequenced((10, 90, 210, 290), (100, 200))
    cmds = [(10e-9, "h"), (100e-9, "l"), (210e-9, "h"), (300e-9, "l")]
    found, extra = waves.launches(t, hs, ls, VDD, cmds, 0.5e-9)
    got = [x.t_ctrl for x in found]
    assert got[:3] == [pytest.approx(x, abs=1e-13) for x in (10.1e-9, 100.1e-9, 210.1e-9)]
    assert got[3] is None and extra == []
    # a window that ends before the 50% point finds nothing; a rise that no command launched is extra
    found, extra = waves.launches(t, hs, ls, VDD, cmds[:1], 0.09e-9)
    assert found[0].t_ctrl is None
    assert [(pytest.approx(x, abs=1e-13), n) for x, n in extra] == [(10.1e-9, "hs_on"), (100.1e-9, "ls_on"),
                                                                    (210.1e-9, "hs_on")]
    # two commands in one window: one rise serves one command only
    found, _ = waves.launches(t, hs, ls, VDD, [(10e-9, "h"), (10.05e-9, "h")], 0.5e-9)
    assert found[0].t_ctrl == pytest.approx(10.1e-9, abs=1e-13) and found[1].t_ctrl is None
    with pytest.raises(MeasureError, match="neither h nor l"):
        waves.launches(t, hs, ls, VDD, [(10e-9, "x")], 0.5e-9)


@pytest.mark.parametrize("ls, gaps", [
    ((102, 200, 300, 390), (12, 10, 10)),               # the long gap first
    ((100, 200, 302, 390), (10, 10, 12)),               # the long gap last
])
def test_handover_gaps(ls, gaps):
    t, hs, lsv = _sequenced((10, 90, 210, 290), ls)
    found, both = waves.handovers(t, hs, lsv, VDD)
    assert [h.name for h in found] == ["ls_on", "hs_on", "ls_on"]
    assert [h.gap for h in found] == [pytest.approx(g * 1e-9, abs=1e-13) for g in gaps]
    assert both == 0.0


def test_a_reset_hands_over_nothing_and_overlap_is_timed():
    # hs_on falls at 200 ns (reset) and rises again at 290 ns: not a handover
    t, hs, ls = _sequenced((10, 90, 150, 200, 290), (100, 140))
    found, both = waves.handovers(t, hs, ls, VDD)
    assert [(h.name, pytest.approx(h.gap, abs=1e-13)) for h in found] == [("ls_on", 10e-9), ("hs_on", 10e-9)]
    # ls_on rises 1 ns before hs_on falls
    t, hs, ls = _sequenced((10, 101), (100, 200))
    found, both = waves.handovers(t, hs, ls, VDD)
    assert found == [] and both == pytest.approx(1e-9, abs=1e-13)


def test_quiet_window_of_a_reset():
    t, hs, ls = _sequenced((10, 90), (100, 200))
    out = _pwl([(0, VDDH), (300e-9, VDDH), (310e-9, VL), (500e-9, VL)], t)
    p_on = [(11e-9, 92e-9)]
    n_on = [(101e-9, 202e-9)]
    t2, gp, gn = _gates(p_on, n_on, t_end=500e-9)
    cond = waves.conduction(t2, np.full_like(t2, VDDH), gp, gn, np.full_like(t2, VL))
    q = waves.quiet(t, hs, ls, out, cond, 93e-9, 99e-9, VL, VDDH)
    assert q.control_max == pytest.approx(0.0) and q.conducting == [] and q.held
    q = waves.quiet(t, hs, ls, out, cond, 80e-9, 105e-9, VL, VDDH)
    assert q.control_max == pytest.approx(VDD) and q.conducting == ["PMOS", "NMOS"]
    q = waves.quiet(t, hs, ls, out, cond, 250e-9, 305e-9, VL, VDDH)
    assert q.conducting == [] and not q.held and q.out_min == pytest.approx(VDDH - 0.5 * SW)
    with pytest.raises(MeasureError, match="not inside the run"):
        waves.quiet(t, hs, ls, out, cond, 450e-9, 600e-9, VL, VDDH)


# the receive path

def test_excursion_from_the_reference_either_sign():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.6, 0.6, 0.607, 0.588, 0.6])
    assert waves.excursion(t, v, 0.5, 0.5, 4.0) == pytest.approx(0.012)
    assert waves.excursion(t, 1.2 - v, 0.5, 0.5, 4.0) == pytest.approx(0.012)
    assert waves.excursion(t, 2 * v, 0.5, 0.5, 4.0) == pytest.approx(0.024)
    with pytest.raises(MeasureError):
        waves.excursion(t, v, 5.0, 0.5, 4.0)


def test_drift_between_two_instants():
    t = np.array([0.0, 2.0, 12.0])
    v = np.array([0.5, 0.58, 0.6])
    assert waves.drift(t, v, 2.0, 12.0) == pytest.approx(0.02)
    assert waves.drift(t, v, 12.0, 2.0) == pytest.approx(0.02)
    with pytest.raises(MeasureError):
        waves.drift(t, v, 2.0, 13.0)


def test_high_without_the_other_less_grace():
    t = np.arange(0.0, 10.5, 0.5)
    v = np.where((t >= 2) & (t <= 6), 1.8, 0.0)
    w = np.where((t >= 3) & (t <= 8), 1.8, 0.0)
    # v high from about 1.75 to 6.25, w from 2.75: one stretch of about 1 without w, less 0.25 of grace
    assert waves.while_low(t, v, w, 1.8, 0.25) == pytest.approx(0.75)
    assert waves.while_low(t, w, v, 1.8, 0.0) == pytest.approx(2.0)
    assert waves.both_high(t, v, w, 1.8, 0.0) == pytest.approx(3.5)
    assert waves.both_high(t, v, 0 * w, 1.8, 0.0) == 0.0


def _receive_controls(t, **moves):
    """The receive sequence in ns: hs_on 10-300, restore and keep from 100, restore to 300, rx_on from 320;
    moves replaces a control's (rise, fall) pairs."""
    plan = {"hs_on": [(10, 300)], "ls_on": [], "keep": [(100, 1e9)], "restore": [(100, 300)],
            "rx_on": [(320, 1e9)]}
    plan.update(moves)
    ctrl = {}
    for name, spans in plan.items():
        v = np.zeros_like(t)
        for a, b in spans:
            v = np.where((t >= a) & (t < b), VDD, v)
        ctrl[name] = v
    return ctrl


def test_receive_order_holds_for_the_sequence():
    t = np.arange(0.0, 400.0, 0.5)
    assert waves.receive_order(t, _receive_controls(t), VDD, 1.0) == []
    assert waves.restore_rises(t, _receive_controls(t), VDD) == [pytest.approx(99.75)]
    # the park's restore, from reset to the first hs_on, is not a restore
    parked = _receive_controls(t, restore=[(0, 10), (100, 300)])
    assert waves.restore_rises(t, parked, VDD) == [pytest.approx(99.75)]
    assert waves.receive_order(t, parked, VDD, 0.0) == []


@pytest.mark.parametrize("moves, breaks", [
    ({"rx_on": [(250, 1e9)]}, {"rx_on with hs_on": 50.0}),
    ({"keep": [(100, 300)]}, {"rx_on without keep": 80.0}),
    ({"hs_on": [(10, 250)]}, {"restore without hs_on": 50.0}),
    ({"keep": [(150, 1e9)]}, {"the park with hs_on, ls_on or rx_on": 50.0,
                              "the park ending without hs_on rising": 50.0}),
    ({"restore": [(0, 8), (100, 300)]}, {"the park ending without hs_on rising": 7.75}),
    ({"restore": [(0, 20), (100, 300)]}, {"the park with hs_on, ls_on or rx_on": 10.0,
                                          "the park ending without hs_on rising": 20.0}),
    ({"restore": [(100, 330)]}, {"restore without hs_on": 30.0}),
    ({"restore": [(100, 300), (350, 360)], "keep": [(100, 340)]}, {"rx_on without keep": 60.0,
                                                                   "the park with hs_on, ls_on or rx_on": 10.0,
                                                                   "the park ending without hs_on rising": 10.0}),
    ({"ls_on": [(20, 30)], "hs_on": [(40, 300)], "keep": [(25, 1e9)]}, {"keep with ls_on": 5.0}),
    ({"ls_on": [(330, 340)]}, {"rx_on with ls_on": 10.0, "keep with ls_on": 10.0}),
])
def test_receive_order_names_each_break(moves, breaks):
    t = np.arange(0.0, 400.0, 0.5)
    found = dict(waves.receive_order(t, _receive_controls(t, **moves), VDD, 0.0))
    assert found == {k: pytest.approx(v, abs=0.5) for k, v in breaks.items()}


def test_receive_order_needs_every_control():
    t = np.arange(0.0, 400.0, 0.5)
    ctrl = _receive_controls(t)
    del ctrl["keep"]
    with pytest.raises(MeasureError, match="needs keep"):
        waves.receive_order(t, ctrl, VDD, 0.0)


def test_park_end_takes_grace_for_pin_skew():
    # restore rises half a step before keep, with hs_on high: a stretch of restore alone that ends
    # without hs_on rising, within grace of 1 and a break without it
    t = np.arange(0.0, 400.0, 0.5)
    skewed = _receive_controls(t, restore=[(0, 10), (99.5, 300)])
    assert waves.receive_order(t, skewed, VDD, 1.0) == []
    assert dict(waves.receive_order(t, skewed, VDD, 0.0)) == {
        "the park with hs_on, ls_on or rx_on": pytest.approx(0.5),
        "the park ending without hs_on rising": pytest.approx(0.5)}
