"""`python3 -m mantx.post xlat` and `vlsw`: the translator's and the VL switch's own benches, on written rawfiles."""

import numpy as np
import pytest

from conftest import figures, run_post
from mantx.raw import write_raw

US, NS = 1e-6, 1e-9

# Stand-in netlists: two kit devices on the block's nets, so that stress resolves real transistors
XLAT_DECK = """* xlat stand-in
.subckt toyx in a ab vl
xm1 a in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm2 ab in vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends toyx
xdut in a ab vl toyx
.end
"""
VLSW_DECK = """* vlsw stand-in
.subckt toyv vls vl hold
xm1 vls swg vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
xm2 hold swg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends toyv
xdut vls vl hold toyv
.end
"""

XLAT = ["--active", "3u:4u", "--held", "1.1u:2u", "--held", "4.21u:4.8u", "--within", "3n", "--min-devices", "2"]
VLSW = ["--closed", "35u:40u", "--closed", "70u:75u", "--falls", "40u", "--reopen", "hold", "--switch-gate",
        "xdut.swg", "--release", "ah", "--judge-from", "20u", "--lag", "20n", "--close-within", "1u", "--rail-limit-ma", "5",
        "--min-devices", "2"]


def _pwl(points, t):
    return np.interp(t, *zip(*points))


def _edge(t, t0, v0, v1, width=0.2 * NS):
    """A step from v0 to v1 starting at t0, width long."""
    return np.interp(t, [t0, t0 + width], [v0, v1])


def _xlat_plot(late=0.0, held_leak=0.0, drop=None):
    """VL up by 1 us, control pulses at 3.5-3.8 us (timed) and 4.4-4.6 us (held): a rises 1 ns after the
    control rises and falls 0.5 ns after it falls, ab the reverse; late delays a's rise."""
    breaks = [3.5, 3.8, 4.4, 4.6]
    t = np.unique(np.concatenate((np.linspace(0, 5 * US, 2000),
                                  np.array([b * US + k * 0.05 * NS for b in breaks for k in range(80)]))))
    vl = _pwl([(0, 0), (1 * US, 3.3), (5 * US, 3.3)], t)
    ctrl = sum(_edge(t, b * US, 0, 1.8 if k % 2 == 0 else -1.8) for k, b in enumerate(breaks))
    a = _edge(t, 3.5 * US + 1 * NS + late, 0, 3.3) - _edge(t, 3.8 * US + 0.5 * NS, 0, 3.3)
    ab = (_pwl([(0, 0), (2.5 * US, 0), (2.6 * US, 3.3), (4.2 * US, 3.3), (4.2 * US + 1 * NS, 0), (5 * US, 0)], t)
          - _edge(t, 3.5 * US + 0.5 * NS, 0, 3.3) + _edge(t, 3.8 * US + 1 * NS, 0, 3.3))
    ab = ab + held_leak * ((t > 4.5 * US) & (t < 4.51 * US))
    vecs = {"time": t, "v(in)": ctrl, "v(a)": a, "v(ab)": ab, "v(vl)": vl}
    if drop:
        del vecs[drop]
    return ("xlat", "Transient Analysis", [(n, "time" if n == "time" else "voltage", v) for n, v in vecs.items()],
            False)


def _vlsw_plot(open_late=0.0, gap=0.0, spike=0.0, drop=None, unheld=False, late=False):
    """VL up 10-20 us, VDDH up 20-30, down 40-50 and up 55-65 us; MSW's gate falls over 0.5 us from 28 us
    and 63 us, rises at 46 us (VDDH 3.6 V); ah is high 33-34 us and 52-72 us. hold rises with the gate,
    falls 2 ns after ah's rise at 33 us, and 0.2 us after the gate as the switch closes with ah high.
    unheld: hold falls with the gate at 28 us, ah still low; late: hold falls 3 us after ah's rise."""
    t = np.unique(np.concatenate((np.linspace(0, 75 * US, 7500),
                                  np.array([b * US + k * 0.5 * NS for b in (33, 46) for k in range(400)]))))
    vl = _pwl([(0, 0), (10 * US, 0), (20 * US, 3.3), (75 * US, 3.3)], t)
    vddh = _pwl([(0, 0), (20 * US, 0), (30 * US, 9), (40 * US, 9), (50 * US, 0), (55 * US, 0), (65 * US, 9),
                 (75 * US, 9)], t)
    shut = _pwl([(0, 1), (28 * US, 1), (28.5 * US, 0), (46 * US, 0), (46 * US + 1 * NS, 1), (63 * US, 1),
                 (63.5 * US, 0), (75 * US, 0)], t)
    ah = _pwl([(0, 0), (33 * US, 0), (33 * US + 0.3 * NS, 1), (34 * US, 1), (34 * US + 0.3 * NS, 0),
               (52 * US, 0), (52 * US + 0.3 * NS, 1), (72 * US, 1), (72 * US + 0.3 * NS, 0), (75 * US, 0)], t)
    first = [(28.2 * US, 1), (28.7 * US, 0)] if unheld else [(33 * US + 2 * NS, 1), (33 * US + 3 * NS, 0)]
    if late:
        first = [(36 * US, 1), (36 * US + 1 * NS, 0)]
    held = _pwl([(0, 1)] + first + [(46 * US + 2 * NS + open_late, 0),
                (46 * US + 3 * NS + open_late, 1), (63.2 * US, 1), (63.7 * US, 0), (75 * US, 0)], t)
    vls = np.where(shut < 0.5, vl, 0.3) + gap * ((t > 37 * US) & (t < 38 * US))
    i_vl = -1e-4 * np.ones_like(t) - spike * ((t > 30 * US) & (t < 30.01 * US))
    vecs = {"time": t, "v(vl)": vl, "v(vddh)": vddh, "v(vls)": vls, "v(hold)": held * vl, "v(xdut.swg)": shut * vl,
            "v(ah)": ah * vl, "i(vvl)": i_vl}
    if drop:
        del vecs[drop]
    kinds = {"time": "time", "i(vvl)": "current"}
    return ("vlsw", "Transient Analysis", [(n, kinds.get(n, "voltage"), v) for n, v in vecs.items()], False)


def _run(tmp_path, bench, deck, plot, args):
    sdir = tmp_path / bench
    sdir.mkdir(parents=True, exist_ok=True)
    (sdir / "run.sp").write_text(deck)
    write_raw(sdir / ("%s.raw" % bench), [plot])
    return run_post(bench, sdir, *args)


def test_xlat_times_both_edges(tmp_path):
    r = _run(tmp_path, "xlat", XLAT_DECK, _xlat_plot(), XLAT)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["ok"] == 1
    assert f["a_rise_ns"] == pytest.approx(1.0, abs=0.02)
    assert f["ab_fall_ns"] == pytest.approx(0.5, abs=0.02)
    assert f["a_fall_ns"] == pytest.approx(0.5, abs=0.02)
    assert f["ab_rise_ns"] == pytest.approx(1.0, abs=0.02)
    assert f["held_max_v"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kw", [{"late": 3 * NS}, {"held_leak": 0.5}])
def test_xlat_fails_a_late_edge_or_a_leak_while_held(tmp_path, kw):
    r = _run(tmp_path, "xlat", XLAT_DECK, _xlat_plot(**kw), XLAT)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["ok"] == 0


def test_xlat_cannot_run_without_its_inputs(tmp_path):
    r = _run(tmp_path, "xlat", XLAT_DECK, _xlat_plot(drop="v(ab)"), XLAT)
    assert r.returncode == 1 and "ok = 0" in r.stdout
    r = _run(tmp_path, "xlat", XLAT_DECK, _xlat_plot(), XLAT[2:])
    assert r.returncode == 1 and "needs --active" in r.stderr


def test_vlsw_good(tmp_path):
    r = _run(tmp_path, "vlsw", VLSW_DECK, _vlsw_plot(), VLSW)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["ok"] == 1
    assert f["reopen_vddh_v"] == pytest.approx(3.6, abs=0.01)
    assert f["reopen_margin_v"] == pytest.approx(0.6, abs=0.01)
    assert f["hold_open_lag_ns"] == pytest.approx(2.0, abs=0.1)
    assert f["hold_close_lag_ns"] == pytest.approx(200, abs=1)
    assert f["vl_peak_ma"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("kw", [{"open_late": 100 * NS}, {"gap": 0.06}, {"spike": 6e-3}, {"unheld": True},
                                {"late": True}])
def test_vlsw_fails_a_late_flag_a_gap_a_current_spike_or_a_wrong_release(tmp_path, kw):
    # unheld: hold falls as the switch closes with ah low; late: hold falls 3 us after ah's rise
    r = _run(tmp_path, "vlsw", VLSW_DECK, _vlsw_plot(**kw), VLSW)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["ok"] == 0


def test_vlsw_cannot_run_without_its_inputs(tmp_path):
    r = _run(tmp_path, "vlsw", VLSW_DECK, _vlsw_plot(drop="v(hold)"), VLSW)
    assert r.returncode == 1 and "ok = 0" in r.stdout
    r = _run(tmp_path, "vlsw", VLSW_DECK, _vlsw_plot(), VLSW[:-2])
    assert r.returncode == 1 and "needs --closed" in r.stderr
    r = _run(tmp_path, "vlsw", VLSW_DECK, _vlsw_plot(drop="v(ah)"), VLSW)
    assert r.returncode == 1 and "ok = 0" in r.stdout
