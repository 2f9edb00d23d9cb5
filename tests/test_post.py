"""`python3 -m mantx.post BENCH`: each bench's figures end to end, on ngspice runs and on written rawfiles."""

import shutil

import numpy as np
import pytest

from conftest import figures, run_deck, run_post
from mantx.raw import read_raw, write_raw

# The toy run's controls rewritten as a sequencer makes them (toy_function.raw): each edge takes 0.2 ns
# from the time listed, so the 50% points are 0.1 ns later; every handover takes 10 ns.
HS_EDGES = (10e-9, 90e-9, 210e-9, 290e-9)
LS_EDGES = (100e-9, 200e-9, 300e-9, 390e-9)
FUNCTION = ["--cmd", "10n:h,100n:l,210n:h,300n:l", "--launch", "0.5n", "--within", "100n", "--control-gap", "10n",
            "--receive", "25.1n:90n", "--reset", "92n:100n", "--gate-transitions", "4:4", "--min-devices", "3",
            "--raw", "toy_function.raw"]


def _option(args, name, value):
    args = list(args)
    args[args.index(name) + 1] = value
    return args


def _control(starts, t_end):
    """PWL points of a control with 0.2 ns edges starting at each time, alternately rising and falling."""
    points, level = [(0.0, 0.0)], 0
    for s in starts:
        points += [(s, level * 1.8), (s + 0.2e-9, (1 - level) * 1.8)]
        level = 1 - level
    return points + [(t_end, level * 1.8)]


def _sequenced(src, dst, hs=HS_EDGES, ls=LS_EDGES):
    """Copy the toy run src to dst and write toy_function.raw there with the controls replaced."""
    if src != dst:
        shutil.copytree(src, dst)
    p = read_raw(dst / "toy_driver.raw")[0]
    t = p.real("time")
    hs_pts, ls_pts = _control(hs, t[-1]), _control(ls, t[-1])
    tn = np.union1d(t, [x for x, _ in hs_pts + ls_pts])
    vectors = []
    for n, ty, v in zip(p.names, p.types, p.data):
        if n == "v(hs_on)":
            v = _pwl(hs_pts, tn)
        elif n == "v(ls_on)":
            v = _pwl(ls_pts, tn)
        else:
            v = np.interp(tn, t, v)
        vectors.append((n, ty, v))
    write_raw(dst / "toy_function.raw", [(p.title, p.plotname, vectors, False)])
    return dst


@pytest.fixture(scope="module")
def function_run(driver_run, tmp_path_factory):
    return _sequenced(driver_run, tmp_path_factory.mktemp("function") / "run")


def _ok(r):
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def _fails(r, text):
    assert r.returncode == 1
    assert text in r.stderr, r.stderr
    figures(r.stdout)


def test_function_on_the_toy_stage(function_run):
    r = run_post("function", function_run, *FUNCTION)
    f = _ok(r)
    assert f["ok"] == 1
    assert f["control_gap_min_ns"] == pytest.approx(10.0, abs=1e-3)
    assert f["control_gap_max_ns"] == pytest.approx(10.0, abs=1e-3)
    assert f["vgs_max_v"] == pytest.approx(3.45, abs=5e-3)
    assert f["vds_max_v"] == pytest.approx(9.5, abs=5e-3)
    assert f["overlap_ns"] == 0
    assert f["gate_dead_ns"] == pytest.approx(295 + 0.5 / 3.45 - 291 - 2.8 / 3.3, rel=2e-3)
    assert "3 handovers" in r.stdout and "both devices off" in r.stdout


def test_function_reports_a_planted_1ns_overlap(tmp_path):
    # the NMOS turns off 1 ns after the PMOS turns on (gn falls from 211.2964 ns: 3.8 V at 212.1515 ns)
    sdir = run_deck(tmp_path, "toy_driver.sp", "toy_cells.spice", kit=True,
                    edit=lambda s: s.replace("191n 6.75 192n 3.3", "211.296428n 6.75 212.296428n 3.3"))
    f = _ok(run_post("function", _sequenced(sdir, sdir), *FUNCTION))
    assert f["overlap_ns"] == pytest.approx(1.0, rel=0.02)
    assert f["gate_dead_ns"] == pytest.approx(-1.0, rel=0.02)
    assert f["ok"] == 0


def test_function_fails_a_wrong_schedule_and_a_lost_receive(function_run):
    args = _option(FUNCTION, "--cmd", "10n:h,100n:l,120n:h,300n:l")    # high commanded at 120 ns
    r = run_post("function", function_run, *args)
    assert _ok(r)["ok"] == 0 and "hs_on did not rise within 0.5 ns of the command at 120.0000" in r.stdout
    assert "hs_on rose at 210.1000 ns with no command" in r.stdout
    args = _option(FUNCTION, "--receive", "25.1n:110n")               # receive window runs into the fall
    r = run_post("function", function_run, *args)
    assert _ok(r)["ok"] == 0 and "left VDDH" in r.stdout


def test_function_times_the_output_from_the_control(function_run):
    # commands 0.4 ns before the controls; out first reaches VDDH's band (8.43 V) at 23.9 ns, 13.8 ns after
    # hs_on's 50% point and 14.2 ns after its command
    args = _option(FUNCTION, "--cmd", "9.7n:h,99.7n:l,209.7n:h,299.7n:l")
    assert _ok(run_post("function", function_run, *_option(args, "--within", "13.85n")))["ok"] == 1
    r = run_post("function", function_run, *_option(args, "--within", "13.75n"))
    assert _ok(r)["ok"] == 0 and "did not reach VDDH within 13.75 ns of hs_on rising at 10.1000 ns" in r.stdout


def test_function_fails_a_control_late_or_extra(function_run):
    r = run_post("function", function_run, *_option(FUNCTION, "--launch", "0.05n"))
    f = _ok(r)
    assert f["ok"] == 0 and r.stdout.count("did not rise within 0.05 ns") == 4
    r = run_post("function", function_run, *_option(FUNCTION, "--cmd", "10n:h,100n:l,210n:h"))
    assert _ok(r)["ok"] == 0 and "ls_on rose at 300.1000 ns with no command: an extra pulse" in r.stdout


@pytest.mark.parametrize("ls, least, most", [
    ((102e-9, 200e-9, 300e-9, 390e-9), 10.0, 12.0),     # the long gap first
    ((100e-9, 200e-9, 302e-9, 390e-9), 10.0, 12.0),     # the long gap last
    ((100e-9, 200e-9, 298e-9, 390e-9), 8.0, 10.0),      # one gap short
])
def test_function_judges_every_handover(function_run, tmp_path, ls, least, most):
    sdir = _sequenced(function_run, tmp_path / "run", ls=ls)
    r = run_post("function", sdir, *_option(FUNCTION, "--launch", "2.5n"))
    f = _ok(r)
    assert f["control_gap_min_ns"] == pytest.approx(least, abs=1e-3)
    assert f["control_gap_max_ns"] == pytest.approx(most, abs=1e-3)
    assert f["ok"] == 0 and "not 10 ns" in r.stdout


def test_function_fails_controls_high_together(function_run, tmp_path):
    # ls_on rises 1 ns before hs_on falls: no handover is left there, and they overlap for 1 ns
    sdir = _sequenced(function_run, tmp_path / "run", hs=(10e-9, 101e-9, 210e-9, 290e-9))
    r = run_post("function", sdir, *FUNCTION)
    f = _ok(r)
    assert f["ok"] == 0 and "both high for 1.0000 ns" in r.stdout and "2 handovers" in r.stdout


@pytest.mark.parametrize("reset, why", [
    ("92n:101.5n", "NMOS conducting"),                  # gn reaches 3.8 V at 101.145 ns
    ("89n:95n", "PMOS conducting"),                     # hs_on high until 90.1 ns, gp off at 91.85 ns
    ("92n:103n", "NMOS conducting"),                    # and out leaves VDDH from 102.1 ns
])
def test_function_reset_window(function_run, reset, why):
    r = run_post("function", function_run, *_option(FUNCTION, "--reset", reset))
    assert _ok(r)["ok"] == 0 and why in r.stdout and "reset window %s" % reset in r.stdout


def test_function_fails_when_a_gate_misses_its_commanded_transitions(function_run):
    # the data are all there: a gate count other than the commanded one is a driver that did not do its
    # job (ok = 0, overlap still printed), never an unmeasurable run; both orders of the mismatch
    for counts in ("6:4", "4:2"):
        r = run_post("function", function_run, *_option(FUNCTION, "--gate-transitions", counts))
        f = _ok(r)
        assert f["ok"] == 0 and f["overlap_ns"] == 0 and "differ from the commanded" in r.stdout


def _without(args, name):
    k = args.index(name)
    return args[:k] + args[k + 2:]


def test_function_cannot_run_without_its_inputs(function_run, tmp_path):
    _fails(run_post("function", function_run, *_option(FUNCTION, "--raw", "absent.raw")), "cannot read rawfile")
    r = run_post("function", function_run, *_without(FUNCTION, "--gate-transitions"))
    _fails(r, "needs one --gate-transitions")
    assert "ok = 0" in r.stdout
    _fails(run_post("function", function_run, *_without(FUNCTION, "--launch")), "needs --launch T and --control-gap T")
    _fails(run_post("function", function_run, *_without(FUNCTION, "--control-gap")), "needs --launch T and --control-gap T")
    _fails(run_post("function", function_run, *_option(FUNCTION, "--control-gap", "ten")), "not a number")
    _fails(run_post("function", function_run, *_option(FUNCTION, "--reset", "100n:92n")), "ends before it starts")
    _fails(run_post("function", function_run, *_option(FUNCTION, "--min-devices", "4")), "fewer than the 4 expected")
    # a deck that did not save a transistor's net, or a control, fails on it
    sdir = tmp_path / "run"
    shutil.copytree(function_run, sdir)
    p = read_raw(sdir / "toy_function.raw")[0]
    for gone, why in (("v(xdut.xst.hv)", "xdut.xst.xm1.d=xdut.xst.hv"), ("v(ls_on)", "'ls_on' not in plot")):
        write_raw(sdir / "toy_function.raw", [(p.title, p.plotname, [(n, ty, v) for n, ty, v in
                                                                     zip(p.names, p.types, p.data) if n != gone],
                                               False)])
        _fails(run_post("function", sdir, *FUNCTION), why)
    # a truncated rawfile
    data = (function_run / "toy_function.raw").read_bytes()
    (sdir / "toy_function.raw").write_bytes(data[: len(data) - 100])
    _fails(run_post("function", sdir, *FUNCTION), "truncated")
    _fails(run_post("function", None, *FUNCTION), "SIGNOFF_DIR is not set")


def test_pulse5_on_the_toy_stage(driver_run):
    f = _ok(run_post("pulse5", driver_run, "--raw", "toy_driver.raw", "--edges", "2"))
    assert f == {"delay_rise_ns": pytest.approx(9.0, rel=2e-3), "delay_fall_ns": pytest.approx(6.0, rel=2e-3),
                 "rise_ns": pytest.approx(9.6, rel=2e-3), "fall_ns": pytest.approx(4.8, rel=2e-3)}
    _fails(run_post("pulse5", driver_run, "--raw", "toy_driver.raw", "--edges", "3"), "expected 3 rising edges")


def test_pulse_power_with_an_absorbing_core(power_run):
    f = _ok(run_post("pulse", power_run, "--period", "200n", "--edges", "5"))
    vddh = 9 * (8.9985 / 9e3 + 0.505e-3) * 1e3                 # rload at the on-chip rail, iload's mean
    vfh = 3.3 * 3.2975 / 33e3 * 1e3
    vfl = 3.3 * 6.599 / 66e3 * 1e3
    assert f["power_vddh_mw"] == pytest.approx(vddh, rel=1e-3)
    assert f["power_vfh_mw"] == pytest.approx(vfh, rel=1e-3)
    assert f["power_vfl_mw"] == pytest.approx(vfl, rel=1e-3)
    assert f["power_core_mw"] == 0
    assert f["power_mw"] == pytest.approx(vddh + vfh + vfl, rel=1e-3)
    assert f["delay_rise_ns"] == pytest.approx(9.0, rel=2e-3) and f["fall_ns"] == pytest.approx(4.0, rel=2e-3)
    _fails(run_post("pulse", power_run, "--edges", "5"), "needs --period")
    _fails(run_post("pulse", power_run, "--period", "200n", "--periods", "4"), "holds 3 whole periods")


STATIC_WANT = {"vddh_high_ua": 1.0, "vddh_low_ua": 2.0, "vl_high_ua": 3.0, "vl_low_ua": 3.0, "vfh_high_ua": 1.0,
               "vfh_low_ua": 1.0, "vfl_high_ua": 0.5, "vfl_low_ua": 0.5, "core_high_ua": 1.0, "core_low_ua": 2.0}


def test_static_currents(static_run, tmp_path):
    f = _ok(run_post("static", static_run, "--high", "2.2u:4.2u", "--low", "7.1u:9.1u"))
    assert f == {k: pytest.approx(v, rel=1e-3) for k, v in STATIC_WANT.items()}
    _fails(run_post("static", static_run, "--high", "7.1u:9.1u", "--low", "2.2u:4.2u"), "not held high")
    _fails(run_post("static", static_run, "--high", "2.2u:4.2u", "--low", "4.5u:5.5u"), "hs_on switches")
    _fails(run_post("static", static_run, "--high", "2.2u:3.0u", "--low", "7.1u:9.1u"), "shorter than 1 us")
    sdir = tmp_path / "run"
    shutil.copytree(static_run, sdir)
    p = read_raw(sdir / "static.raw")[0]
    write_raw(sdir / "static.raw", [(p.title, p.plotname, [(n, ty, v) for n, ty, v in zip(p.names, p.types, p.data)
                                                           if n != "i(vvfl)"], False)])
    _fails(run_post("static", sdir, "--high", "2.2u:4.2u", "--low", "7.1u:9.1u"), "'i(vvfl)' not in plot")


def test_noise_bench(noise_run, switch_noise_run):
    f = _ok(run_post("noise", noise_run))
    k4t = 4 * 1.380649e-23 * 300.15
    rp = 1 / (2 / 10e3 + 1 / 40e3)
    assert f == {"out_nv": pytest.approx(np.sqrt(k4t * (1 / 10e3 + 1 / 40e3)) * rp * 1e9, rel=1e-3)}
    r = run_post("noise", switch_noise_run)
    assert _ok(r)["out_nv"] > 0 and "replaced by its channel thermal noise" in r.stdout
    _fails(run_post("noise", noise_run, "--env-less"), "") if False else None
    _fails(run_post("noise", noise_run, env={"SIGNOFF_TEMP": ""}), "SIGNOFF_TEMP is not set")


# ---- start-up, on written rawfiles with the toy stage's netlist ---------------------------------------

def _pwl(points, t):
    return np.interp(t, *zip(*points))


def _powerup_plot(spike=False, overlap=False, hv_peak=9.5, out_reaches=True, title="order A"):
    """Supplies ramp (core 0-10 us, VL 10-20 us, VDDH 20-30 us), hs_on rises at 32 us, the output follows."""
    us = 1e-6
    corners = [0, 10 * us, 20 * us, 25 * us, 25.2 * us, 25.5 * us, 25.7 * us, 30 * us, 32 * us, 32.01 * us,
               32.02 * us, 32.05 * us, 15 * us, 15.01 * us, 15.02 * us, 35 * us, 36 * us]
    t = np.unique(np.concatenate((np.linspace(0, 40 * us, 800), np.geomspace(1e-12, 40 * us, 100), corners)))
    vdd = _pwl([(0, 0), (10 * us, 1.8), (40 * us, 1.8)], t)
    vl = _pwl([(0, 0), (10 * us, 0), (20 * us, 3.3), (40 * us, 3.3)], t)
    vddh = _pwl([(0, 0), (20 * us, 0), (30 * us, 9.0), (40 * us, 9.0)], t)
    hs = _pwl([(0, 0), (32 * us, 0), (32.01 * us, 1.8), (40 * us, 1.8)], t)
    gp = vddh - _pwl([(0, 0), (32.01 * us, 0), (32.02 * us, 3.3), (40 * us, 3.3)], t)   # after hs_on's 50%
    gn = vl.copy()
    if overlap:   # PMOS gate 1 V under VDDH 25.0-25.5 us, NMOS gate 1 V over VL 25.2-25.7 us: 0.3 us together
        gp = gp - _pwl([(0, 0), (25 * us, 0), (25.000001 * us, 1), (25.5 * us, 1), (25.500001 * us, 0), (40 * us, 0)], t)
        gn = gn + _pwl([(0, 0), (25.2 * us, 0), (25.200001 * us, 1), (25.7 * us, 1), (25.700001 * us, 0), (40 * us, 0)], t)
    out = vl + (vddh - vl) * _pwl([(0, 0), (32.01 * us, 0), (32.05 * us, 1 if out_reaches else 0.5), (40 * us, 1 if out_reaches else 0.5)], t)
    hv = _pwl([(0, 0), (35 * us, 0), (36 * us, hv_peak), (40 * us, hv_peak)], t)
    i_small = np.full_like(t, -1e-6)
    i_vl = i_small + (_pwl([(0, 0), (15 * us, 0), (15.01 * us, -50e-3), (15.02 * us, 0), (40 * us, 0)], t) if spike else 0)
    vecs = [("time", "time", t), ("v(hs_on)", "voltage", hs), ("v(out)", "voltage", out), ("v(vddh)", "voltage", vddh),
            ("v(vl)", "voltage", vl), ("v(vdd)", "voltage", vdd), ("v(vfh)", "voltage", vddh * (1 - 3.3 / 9)),
            ("v(vfl)", "voltage", 2 * vl), ("v(xdut.gp)", "voltage", gp),
            ("v(xdut.gn)", "voltage", gn), ("v(xdut.xst.hv)", "voltage", hv), ("i(vvddh)", "current", i_small),
            ("i(vvl)", "current", i_vl), ("i(vvdd)", "current", i_small), ("i(vvfh)", "current", i_small),
            ("i(vvfl)", "current", i_small)]
    return (title, "Transient Analysis", vecs, False)


def _powerup(driver_run, tmp_path, plots, *extra):
    sdir = tmp_path / "pu"
    sdir.mkdir(parents=True)
    shutil.copy(driver_run / "run.sp", sdir / "run.sp")
    shutil.copy(driver_run / "cells.spice", sdir / "cells.spice")
    write_raw(sdir / "powerup.raw", plots)
    args = ["--rail-limit-ma", "10", "--within", "1u", "--min-devices", "3"] + list(extra or ["--gate-transitions", "1:0"])
    return run_post("powerup", sdir, *args)


def test_powerup_good_in_both_orders(driver_run, tmp_path):
    f = _ok(_powerup(driver_run, tmp_path, [_powerup_plot(), _powerup_plot(title="order B")]))
    assert f["ok"] == 1 and f["overlap_ns"] == 0
    assert f["vds_max_v"] == pytest.approx(9.5) and f["vgs_max_v"] == pytest.approx(3.3)
    assert f["rail_peak_ma"] == pytest.approx(1e-3)


@pytest.mark.parametrize("kw, why, figure, value", [
    ({"spike": True}, "vl source current reaches 50.0", "rail_peak_ma", 50.0),
    ({"overlap": True}, "conduct together for 300", "overlap_ns", 300.0),
    ({"hv_peak": 10.2}, "stress over", "vds_max_v", 10.2),
    ({"out_reaches": False}, "does not reach VDDH", "ok", 0),
])
def test_powerup_faults_fail(driver_run, tmp_path, kw, why, figure, value):
    # the fault in the second plot (order B) only: the first is good. The gate counts are taken from
    # hs_on's rise (1:0 in both plots); the planted overlap lies before it and is judged all the same.
    r = _powerup(driver_run, tmp_path, [_powerup_plot(), _powerup_plot(title="order B", **kw)])
    f = _ok(r)
    assert f["ok"] == 0 and why in r.stdout
    assert f[figure] == pytest.approx(value, rel=1e-3)


def test_powerup_gate_counts_must_match(driver_run, tmp_path):
    _fails(_powerup(driver_run, tmp_path, [_powerup_plot()], "--gate-transitions", "2:0"), "PMOS 1 (expected 2)")


# ---- latch flip, on written rawfiles ---------------------------------------------------------------------

def _flip_raw(path, flips=(2e-9, 3.5e-9, 2.5e-9, 3e-9), ls_flip=5e-9, miss=None, bounce=None, stuck=None):
    """hs_on and ls_on toggle at 10, 290, 570, 850 ns (ls_on inverted); each latch crosses flips[k] after
    edge k (the low side ls_flip after each), and its pre-driver reaches its rail 1 ns later."""
    ns = 1e-9
    edges = [10 * ns, 290 * ns, 570 * ns, 850 * ns]
    corners = [e + d for e in edges for d in (0, 0.1 * ns, 0.2 * ns)]
    lat = [(0, -1.0)]
    drv = [(0, 9.0)]
    for k, e in enumerate(edges):
        s = 1.0 if k % 2 == 0 else -1.0
        if miss == k:         # the latch holds its old state through this edge's whole window
            hold_to = edges[k + 1] + 0.1 * ns if k + 1 < len(edges) else 1100 * ns
            lat += [(e + 0.1 * ns, -s), (hold_to, -s)]
            corners += [hold_to]
            continue
        c = e + 0.1 * ns + flips[k]
        lat += [(c - 0.5 * ns, -s), (c + 0.5 * ns, s)]
        corners += [c - 0.5 * ns, c + 0.5 * ns]
        if stuck != k:
            lvl0, lvl1 = (9.0, 5.7) if s > 0 else (5.7, 9.0)
            drv += [(c + 0.5 * ns, lvl0), (c + 1.5 * ns, lvl1)]
            corners += [c + 0.5 * ns, c + 1.5 * ns]
        if bounce == k:
            lat += [(c + 50 * ns, s), (c + 51 * ns, -s)]
            corners += [c + 50 * ns, c + 51 * ns]
    ls_lat = [(0, 1.0)]
    for k, e in enumerate(edges):
        s = -1.0 if k % 2 == 0 else 1.0
        c = e + 0.1 * ns + ls_flip
        ls_lat += [(c - 0.5 * ns, -s), (c + 0.5 * ns, s)]
        corners += [c - 0.5 * ns, c + 0.5 * ns]
    t = np.unique(np.concatenate((np.linspace(0, 1100 * ns, 600), corners)))
    hs = _pwl([(0, 0)] + [(e + d, (1.8 if k % 2 == 0 else 0) if d else (0 if k % 2 == 0 else 1.8))
                          for k, e in enumerate(edges) for d in (0, 0.2 * ns)] + [(1100 * ns, 0)], t)
    latch = _pwl(sorted(lat), t)
    ls_latch = _pwl(sorted(ls_lat), t)
    gp = _pwl(sorted(drv), t)
    ls_drv = 3.3 + 3.3 * (ls_latch > 0)            # reaches its rail as soon as it flips
    one = np.ones_like(t)
    vecs = [("time", "time", t), ("v(hs_on)", "voltage", hs), ("v(ls_on)", "voltage", 1.8 - hs),
            ("v(xdut.xhs.q)", "voltage", 7.35 + 1.65 * latch), ("v(xdut.xhs.qb)", "voltage", 7.35 - 1.65 * latch),
            ("v(xdut.gp)", "voltage", gp), ("v(vddh)", "voltage", 9.0 * one), ("v(vfh)", "voltage", 5.7 * one),
            ("v(xdut.xls.q)", "voltage", 4.95 + 1.65 * ls_latch), ("v(xdut.xls.qb)", "voltage", 4.95 - 1.65 * ls_latch),
            ("v(xdut.gn)", "voltage", ls_drv), ("v(vfl)", "voltage", 6.6 * one), ("v(vl)", "voltage", 3.3 * one)]
    write_raw(path / "flip.raw", [("flip", "Transient Analysis", vecs, False)])
    return path


HS = "hs_on:xdut.xhs.q:xdut.xhs.qb:xdut.gp:vfh:vddh"
LS = "ls_on:xdut.xls.q:xdut.xls.qb:xdut.gn:vfl:vl"


@pytest.mark.parametrize("order", [(HS, LS), (LS, HS)])
def test_flip_good_and_slowest(tmp_path, order):
    sdir = _flip_raw(tmp_path)
    f = _ok(run_post("flip", sdir, "--shifter", order[0], "--shifter", order[1], "--half-period", "277n", "--edges", "4"))
    assert f == {"ok": 1, "flip_slowest_ns": pytest.approx(5.0, rel=1e-6)}
    f = _ok(run_post("flip", sdir, "--shifter", HS, "--half-period", "277n", "--edges", "4"))
    assert f["flip_slowest_ns"] == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("kw, why", [
    ({"miss": 2}, "latch does not change once"),
    ({"bounce": 1}, "latch does not change once"),
    ({"stuck": 3}, "pre-driver output does not reach"),
])
def test_flip_faults(tmp_path, kw, why):
    sdir = _flip_raw(tmp_path, **kw)
    r = run_post("flip", sdir, "--shifter", HS, "--shifter", LS, "--half-period", "277n", "--edges", "4")
    assert _ok(r)["ok"] == 0 and why in r.stdout


def test_flip_needs_its_edges(tmp_path):
    sdir = _flip_raw(tmp_path)
    r = run_post("flip", sdir, "--shifter", HS, "--half-period", "277n", "--edges", "5")
    _fails(r, "control has 4 edges, 5 expected")
    assert "ok = 0" in r.stdout
    _fails(run_post("flip", sdir, "--shifter", "hs_on:xdut.xhs.q", "--half-period", "277n", "--edges", "4"),
           "--shifter is CTRL:Q:QB:DRV:ON_RAIL:OFF_RAIL")


# ---- flip: translator release and gate dead time, on a written two-cycle rawfile --------------------------

CYCLE = {"hs": [(20e-9, "r"), (300e-9, "f"), (600e-9, "r"), (880e-9, "f")],
         "ls": [(310e-9, "r"), (590e-9, "f"), (890e-9, "r"), (1170e-9, "f")]}


def _cycle_raw(path, gate=None, release=None, never=None, drop=None):
    """Two cycles with 10 ns between the controls (each edge's 50% point 0.1 ns after its listed start).

    gate[side] lists, per edge of that side, the delay from the edge's 50% point to the start of a 1 ns
    gate ramp over its 3.3 V domain; the 0.5 V conduction mark is passed 0.5/3.3 of the way into a turn-on
    ramp and 2.8/3.3 into a turn-off ramp. release[side] lists per edge the delay to the 50% fall of the
    translator output it releases (ab on a rise, a on a fall); never = (side, k) leaves that fall out.
    Each latch flips 2 ns after its edge. drop names a vector left out of the file."""
    ns = 1e-9
    gate = gate or {"hs": [1.0 * ns] * 4, "ls": [1.0 * ns] * 4}
    release = release or {"hs": [0.5 * ns, 1.1 * ns] * 2, "ls": [0.5 * ns, 1.1 * ns] * 2}
    rails = {"hs": (9.0, 5.7), "ls": (3.3, 6.6)}       # (off level, on level) of each output gate
    corners, waves_out = [], {}
    for side, edges in CYCLE.items():
        ctrl, lat, drv, a, ab = [(0, 0)], [(0, -1.0)], [(0, rails[side][0])], [(0, 0)], [(0, 3.3)]
        for k, (e, kind) in enumerate(edges):
            c = e + 0.1 * ns
            on = kind == "r"
            ctrl += [(e, 0 if on else 1.8), (e + 0.2 * ns, 1.8 if on else 0)]
            lat += [(c + 1.5 * ns, -1.0 if on else 1.0), (c + 2.5 * ns, 1.0 if on else -1.0)]
            g0, g1 = rails[side] if on else rails[side][::-1]
            drv += [(c + gate[side][k], g0), (c + gate[side][k] + 1 * ns, g1)]
            d = release[side][k]
            falling, rising = (ab, a) if on else (a, ab)
            if never != (side, k):
                falling += [(c + d - 0.1 * ns, 3.3), (c + d + 0.1 * ns, 0)]
            rising += [(c + 0.4 * ns, 0), (c + 0.6 * ns, 3.3)]
        for w in (ctrl, lat, drv, a, ab):
            corners += [p[0] for p in w]
        waves_out[side] = (ctrl, lat, drv, a, ab)
    t = np.unique(np.concatenate((np.linspace(0, 1450 * ns, 900), corners)))
    one = np.ones_like(t)
    vecs = [("time", "time", t), ("v(vddh)", "voltage", 9.0 * one), ("v(vfh)", "voltage", 5.7 * one),
            ("v(vl)", "voltage", 3.3 * one), ("v(vfl)", "voltage", 6.6 * one)]
    for side, (ctrl, lat, drv, a, ab) in waves_out.items():
        mid = 7.35 if side == "hs" else 4.95
        latch = _pwl(sorted(lat), t)
        vecs += [("v(%s_on)" % side, "voltage", _pwl(ctrl, t)), ("v(%s.q)" % side, "voltage", mid + 1.65 * latch),
                 ("v(%s.qb)" % side, "voltage", mid - 1.65 * latch), ("v(xdut.g%s)" % side[0].replace("h", "p").replace("l", "n"), "voltage", _pwl(sorted(drv), t)),
                 ("v(%s.a)" % side, "voltage", _pwl(sorted(a), t)), ("v(%s.ab)" % side, "voltage", _pwl(sorted(ab), t))]
    vecs = [v for v in vecs if v[0] != drop]
    write_raw(path / "flip.raw", [("flip", "Transient Analysis", vecs, False)])
    return path


CYCLE_ARGS = ["--shifter", "hs_on:hs.q:hs.qb:xdut.gp:vfh:vddh", "--shifter", "ls_on:ls.q:ls.qb:xdut.gn:vfl:vl",
              "--half-period", "277.8n", "--edges", "4"]
TRANSLATORS = ["--translator", "hs_on:hs.a:hs.ab", "--translator", "ls_on:ls.a:ls.ab"]
MARK_ON, MARK_OFF = 0.5 / 3.3, 2.8 / 3.3      # of a 1 ns ramp


@pytest.mark.parametrize("hs, ls, least", [
    # high side off late into the low side's first turn-on: least gap in the first direction
    ([1e-9, 3e-9, 1e-9, 1e-9], [1e-9] * 4, 10 - 3 + 1 - MARK_OFF + MARK_ON),
    # low side off late on its last fall, which no hs_on rise follows: no gap is cut short
    ([1e-9] * 4, [1e-9, 1e-9, 1e-9, 4e-9], 10 - MARK_OFF + MARK_ON),
])
def test_flip_gate_dead_time(tmp_path, hs, ls, least):
    sdir = _cycle_raw(tmp_path, gate={"hs": hs, "ls": ls})
    f = _ok(run_post("flip", sdir, *CYCLE_ARGS, "--gates"))
    assert f["ok"] == 1
    assert f["gate_dead_ns"] == pytest.approx(least, abs=1e-4)


def test_flip_gate_dead_time_both_directions(tmp_path):
    # low side off 2.5 ns late on its first fall: the gap to the high side's second turn-on is the least
    sdir = _cycle_raw(tmp_path, gate={"hs": [1e-9] * 4, "ls": [1e-9, 3.5e-9, 1e-9, 1e-9]})
    f = _ok(run_post("flip", sdir, *CYCLE_ARGS, "--gates"))
    assert f["gate_dead_ns"] == pytest.approx(10 - 3.5 + 1 - MARK_OFF + MARK_ON, abs=1e-4)


def test_flip_both_conducting_is_an_incorrect_flip(tmp_path):
    # the high side turns off 12 ns after hs_on falls: the low side is on 2 ns before it leaves
    sdir = _cycle_raw(tmp_path, gate={"hs": [1e-9, 12e-9, 1e-9, 1e-9], "ls": [1e-9] * 4})
    r = run_post("flip", sdir, *CYCLE_ARGS, "--gates")
    f = _ok(r)
    assert f["ok"] == 0 and "an incorrect flip" in r.stdout and "rising edge of ls_on at 310.1" in r.stdout
    assert f["gate_dead_ns"] == pytest.approx(10 - 12 + 1 - MARK_OFF + MARK_ON, abs=1e-4)
    # without --gates the same run is judged on its latches alone (core_flip's use)
    assert _ok(run_post("flip", sdir, *CYCLE_ARGS)) == {"ok": 1, "flip_slowest_ns": pytest.approx(2.0, abs=1e-4)}


@pytest.mark.parametrize("hs", [[0.5e-9, 1.1e-9, 0.4e-9, 2.3e-9], [0.4e-9, 2.3e-9, 0.5e-9, 1.1e-9]])
def test_flip_translator_release(tmp_path, hs):
    sdir = _cycle_raw(tmp_path, release={"hs": hs, "ls": [0.6e-9, 1.0e-9, 0.6e-9, 1.0e-9]})
    f = _ok(run_post("flip", sdir, *CYCLE_ARGS, *TRANSLATORS))
    assert f["ok"] == 1
    assert f["hs_on_a_fall_ns"] == pytest.approx(2.3, abs=1e-4)
    assert f["hs_on_ab_fall_ns"] == pytest.approx(0.5, abs=1e-4)
    assert f["ls_on_a_fall_ns"] == pytest.approx(1.0, abs=1e-4)
    assert f["ls_on_ab_fall_ns"] == pytest.approx(0.6, abs=1e-4)


def test_flip_translator_that_never_releases(tmp_path):
    sdir = _cycle_raw(tmp_path, never=("ls", 3))
    r = run_post("flip", sdir, *CYCLE_ARGS, *TRANSLATORS)
    f = _ok(r)
    assert f["ok"] == 0 and "ls.a does not fall" in r.stdout
    assert f["ls_on_a_fall_ns"] == pytest.approx(1.1, abs=1e-4)


def test_flip_new_options_fail_on_missing_input(tmp_path):
    sdir = _cycle_raw(tmp_path, drop="v(ls.ab)")
    _fails(run_post("flip", sdir, *CYCLE_ARGS, *TRANSLATORS), "'ls.ab' not in plot")
    _fails(run_post("flip", sdir, *CYCLE_ARGS, "--translator", "hs_on:hs.a"), "--translator is CTRL:A:AB")
    sdir = _cycle_raw(tmp_path, drop="v(xdut.gn)")
    r = run_post("flip", sdir, "--shifter", "hs_on:hs.q:hs.qb:xdut.gp:vfh:vddh", "--half-period", "277.8n",
                 "--edges", "4", "--gates")
    _fails(r, "'xdut.gn' not in plot")
    assert "ok = 0" in r.stdout

# ---- power-down, on written rawfiles with the toy stage's netlist ----------------------------------------

def _powerdown_plot(rail_spikes=(), out_falls=True, overlap=False, title="run b", back=58):
    """Supplies up in order A, hs_on from 35 us, VDDH down 40-50 us and up 55-65 us, MP's gate off from
    48 us to back, one transmit pulse (ls_on 70.01-70.2676 us, hs_on back at 70.2776 us). rail_spikes: (source, t_us, amps) each 10 ns wide."""
    us = 1e-6
    edges = [35, 35.01, 48, back, back + 0.01, 64.5, 64.500001, 65, 65.000001, 70, 70.01, 70.02, 70.03, 70.26, 70.2676, 70.27,
             70.2776, 70.28, 70.29]
    spikes = [x for _, t0, _ in rail_spikes for x in (t0, t0 + 0.01, t0 + 0.02)]
    t = np.unique(np.concatenate((np.linspace(0, 71 * us, 1500), np.array(edges + spikes) * us)))
    vdd = _pwl([(0, 0), (10 * us, 1.8), (71 * us, 1.8)], t)
    vl = _pwl([(0, 0), (10 * us, 0), (20 * us, 3.3), (71 * us, 3.3)], t)
    vddh = _pwl([(0, 0), (20 * us, 0), (30 * us, 9), (40 * us, 9), (50 * us, 0), (55 * us, 0), (65 * us, 9),
                 (71 * us, 9)], t)
    hs = _pwl([(0, 0), (35 * us, 0), (35.01 * us, 1.8), (70 * us, 1.8), (70.001 * us, 0), (70.2776 * us, 0),
               (70.2786 * us, 1.8), (71 * us, 1.8)], t)
    ls = _pwl([(0, 0), (70.01 * us, 0), (70.011 * us, 1.8), (70.2676 * us, 1.8), (70.2686 * us, 0), (71 * us, 0)], t)
    p_on = _pwl([(0, 0), (35.01 * us, 0), (35.02 * us, 1), (48 * us, 1), (48.01 * us, 0), (back * us, 0),
                 ((back + 0.01) * us, 1), (70 * us, 1), (70.01 * us, 0), (70.28 * us, 0), (70.29 * us, 1), (71 * us, 1)], t)
    n_on = _pwl([(0, 0), (70.02 * us, 0), (70.03 * us, 1), (70.26 * us, 1), (70.27 * us, 0), (71 * us, 0)], t)
    if overlap:   # NMOS on 64.5-65 us, inside the PMOS's 58-70 us: 0.5 us together
        n_on = n_on + _pwl([(0, 0), (64.5 * us, 0), (64.500001 * us, 1), (65 * us, 1), (65.000001 * us, 0), (71 * us, 0)], t)
    gp = vddh - 3.3 * p_on
    gn = vl + 3.3 * n_on
    low = _pwl([(0, 0), (70.03 * us, 0), (70.04 * us, 1 if out_falls else 0), (70.27 * us, 1 if out_falls else 0),
                (70.29 * us, 0), (71 * us, 0)], t)
    out = vddh - (vddh - vl) * low
    currents = {s: np.full_like(t, -1e-6) for s in ("vvddh", "vvl", "vvdd", "vvfh", "vvfl")}
    for src, t0, amps in rail_spikes:
        currents[src] = currents[src] + _pwl([(0, 0), (t0 * us, 0), ((t0 + 0.01) * us, amps), ((t0 + 0.02) * us, 0),
                                              (71 * us, 0)], t)
    vecs = [("time", "time", t), ("v(hs_on)", "voltage", hs), ("v(ls_on)", "voltage", ls), ("v(out)", "voltage", out),
            ("v(vddh)", "voltage", vddh), ("v(vl)", "voltage", vl), ("v(vdd)", "voltage", vdd),
            ("v(vfh)", "voltage", vddh * (1 - 3.3 / 9)), ("v(vfl)", "voltage", 2 * vl),
            ("v(xdut.gp)", "voltage", gp), ("v(xdut.gn)", "voltage", gn), ("v(xdut.xst.hv)", "voltage", vddh)]
    vecs += [("i(%s)" % s, "current", currents[s]) for s in ("vvddh", "vvl", "vvdd", "vvfh", "vvfl")]
    return (title, "Transient Analysis", vecs, False)


# MP's turn-off at 48 us and turn-on at 58 us (back) fall where the high swing is under 2 V: it is held
# on, so MP counts on at 35 us, off at 70 us and on again
POWERDOWN = ["--cmd", "35u:h,70.01u:l,70.2776u:h", "--settle", "200n", "--rail-limit-ma", "5", "--within", "100n",
             "--gate-transitions", "3:2", "--min-devices", "3"]


def _on_toy(driver_run, sdir, bench, plots, args, cells_edit=lambda text: text):
    """Run BENCH's post on plots written as BENCH.raw beside the toy run's netlist (cells edited)."""
    sdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(driver_run / "run.sp", sdir / "run.sp")
    (sdir / "cells.spice").write_text(cells_edit((driver_run / "cells.spice").read_text()))
    write_raw(sdir / (bench + ".raw"), plots)
    return run_post(bench, sdir, *args)


def _powerdown(driver_run, tmp_path, plots, args=POWERDOWN):
    return _on_toy(driver_run, tmp_path / "pd", "powerdown", plots, args)


def test_powerdown_good(driver_run, tmp_path):
    f = _ok(_powerdown(driver_run, tmp_path, [_powerdown_plot()]))
    assert f == {"ok": 1, "overlap_ns": 0, "vgs_max_v": pytest.approx(3.3), "vds_max_v": pytest.approx(9.0),
                 "rail_peak_ma": pytest.approx(1e-3)}


@pytest.mark.parametrize("spikes, worst", [
    ((("vvl", 48.0, -0.007), ("vvddh", 48.0, 0.006)), "vl source current reaches 7.0010 mA at 48.0100 us"),
    ((("vvl", 48.0, -0.006), ("vvddh", 48.0, 0.007)), "vddh source current reaches 6.9990 mA at 48.0100 us"),
])
def test_powerdown_takes_the_worst_rail(driver_run, tmp_path, spikes, worst):
    # VL sinks or VDDH sources: both over the limit, the larger is the figure
    r = _powerdown(driver_run, tmp_path, [_powerdown_plot(rail_spikes=spikes)])
    f = _ok(r)
    assert f["ok"] == 0 and f["rail_peak_ma"] == pytest.approx(7.0, rel=1e-3)
    assert worst in r.stdout


def test_powerdown_judges_rails_outside_the_settling_time(driver_run, tmp_path):
    # 20 mA 50 ns after hs_on's edge is the output's own edge; 300 ns after it, it is judged
    f = _ok(_powerdown(driver_run, tmp_path, [_powerdown_plot(rail_spikes=(("vvddh", 35.04, -0.02),))]))
    assert f["ok"] == 1 and f["rail_peak_ma"] == pytest.approx(1e-3)
    f = _ok(_powerdown(driver_run, tmp_path, [_powerdown_plot(rail_spikes=(("vvddh", 35.3, -0.02),))]))
    assert f["ok"] == 0 and f["rail_peak_ma"] == pytest.approx(20.0, rel=1e-3)


def test_powerdown_faults_fail(driver_run, tmp_path):
    r = _powerdown(driver_run, tmp_path, [_powerdown_plot(out_falls=False)])
    assert _ok(r)["ok"] == 0 and "does not reach VL within 100 ns of the edge at 70.0100 us" in r.stdout
    r = _powerdown(driver_run, tmp_path, [_powerdown_plot(), _powerdown_plot(overlap=True, title="run c")],
                   POWERDOWN[:-4] + ["--gate-transitions", "3:2", "--gate-transitions", "3:4", "--min-devices", "3"])
    f = _ok(r)
    assert f["ok"] == 0 and f["overlap_ns"] == pytest.approx(500.0, rel=1e-3) and "run c" in r.stdout


def test_powerdown_cannot_run_without_its_inputs(driver_run, tmp_path):
    two = [_powerdown_plot(), _powerdown_plot(title="run c")]
    r = _powerdown(driver_run, tmp_path, two, POWERDOWN + ["--cmd", "35u:h", "--cmd", "35u:h"])
    _fails(r, "3 --cmd for 2 transient plots")
    assert "ok = 0" in r.stdout
    _fails(_powerdown(driver_run, tmp_path, two, POWERDOWN[2:]), "--cmd is needed")
    _fails(_powerdown(driver_run, tmp_path, two, ["--cmd", "35u:h,70.9u:h"] + POWERDOWN[2:]),
           "ends before the last control edge")
    _fails(_powerdown(driver_run, tmp_path, two, ["--cmd", "35u:x"] + POWERDOWN[2:]), "--cmd items are T:h or T:l")
    _fails(_powerdown(driver_run, tmp_path, two, POWERDOWN[:2] + POWERDOWN[4:]), "needs --rail-limit-ma, --within, --settle")
    _fails(_powerdown(driver_run, tmp_path, two, POWERDOWN[:-4] + ["--gate-transitions", "4:2", "--min-devices", "3"]),
           "PMOS 3 (expected 4)")


def test_powerdown_excuses_a_device_turning_on_as_commanded(driver_run, tmp_path):
    # MP turns on at 62 us with hs_on high and no control edge (VDDH returning): 20 mA 50 ns later is the
    # load's charge; 500 ns later it is judged
    # (the swing passes 2 V at 61.06 us with MP off: counted off there and on at 62 us)
    args = _option(POWERDOWN, "--gate-transitions", "5:2")
    f = _ok(_powerdown(driver_run, tmp_path, [_powerdown_plot(rail_spikes=(("vvddh", 62.05, -0.02),), back=62)], args))
    assert f["ok"] == 1 and f["rail_peak_ma"] == pytest.approx(1e-3)
    f = _ok(_powerdown(driver_run, tmp_path, [_powerdown_plot(rail_spikes=(("vvddh", 62.5, -0.02),), back=62)], args))
    assert f["ok"] == 0 and f["rail_peak_ma"] == pytest.approx(20.0, rel=1e-3)


def test_held_state_keeps_the_last_free_value():
    from mantx import waves
    x = np.array([1.0, 2.0, -1.0, 5.0, -3.0, 4.0])
    frozen = np.array([True, False, True, True, False, True])
    assert list(waves.held_state(x, frozen)) == [1.0, 2.0, 2.0, 2.0, -3.0, -3.0]


class _Plot:
    def __init__(self, vecs):
        self.vecs = vecs

    def real(self, name):
        return self.vecs[name]


def _off_plot():
    """VDDH off from 30 us, the VL switch's flag up at 30 us; ls_on high 22-41 us, hs_on high from 41 us.
    VL's source draws 5 nA while ls_on is high, 3 nA after."""
    us = 1e-6
    t = np.linspace(0, 50 * us, 5001)
    ls = _pwl([(0, 0), (22 * us, 0), (22.001 * us, 1.8), (41 * us, 1.8), (41.001 * us, 0), (50 * us, 0)], t)
    hs = _pwl([(0, 0), (41.01 * us, 0), (41.011 * us, 1.8), (50 * us, 1.8)], t)
    flag = _pwl([(0, 0), (30 * us, 0), (30.001 * us, 3.3), (50 * us, 3.3)], t)
    i_vl = np.where(t < 41 * us, -5e-9, -3e-9)
    one = np.ones_like(t)
    return _Plot({"time": t, "hs_on": hs, "ls_on": ls, "xdut.hold": flag, "vl": 3.3 * one, "i(vvl)": i_vl,
                  "i(vvfl)": -1e-10 * one, "i(vvdd)": -1e-11 * one})


def _off(windows):
    from types import SimpleNamespace
    from mantx import post
    args = SimpleNamespace(vddh_off=windows, reopen="xdut.hold")
    return post._vddh_off(args, "powerdown_c.raw (run)", _off_plot(), 1.8, post.Out())


def test_vddh_off_currents_in_either_state():
    found = _off(["powerdown_c.raw:36u:40u", "powerdown_c.raw:44u:48u", "other.raw:1u:2u"])
    assert found["vddh_off_vl_low_ua"] == pytest.approx(5e-3)
    assert found["vddh_off_vl_high_ua"] == pytest.approx(3e-3)
    assert found["vddh_off_vfl_low_ua"] == pytest.approx(1e-4)
    assert found["vddh_off_core_high_ua"] == pytest.approx(1e-5)


@pytest.mark.parametrize("window, why", [
    ("powerdown_c.raw:33u:36u", "less than 5 us after"),
    ("powerdown_c.raw:26u:29u", "not high throughout"),
    ("powerdown_c.raw:41.5u:44u", "after the last control edge"),
    ("powerdown_c.raw 36u 40u", "FILE:T0:T1"),
])
def test_vddh_off_windows_must_lie_where_vddh_has_long_been_off(window, why):
    from mantx.raw import MeasureError
    with pytest.raises(MeasureError, match=why):
        _off([window])


# ---- the receive sequence after a reset, on written rawfiles with the toy stage and one MIM ------------

def _level(t, spans):
    """1.8 V over each span (A, B) in ns of the time axis t, 0 V elsewhere."""
    v = np.zeros_like(t)
    for a, b in spans:
        v = np.where((t >= a * 1e-9) & (t < b * 1e-9), 1.8, v)
    return v


def _reset_held_plot(hs_fall=300, out_dip=False, restores=((0, 10), (100, 300)), out_reset=9.0, release=8):
    """Reset released at release ns; hs_on 10 ns to hs_fall, the output at out_reset in reset and at VDDH from
    12 ns; restore over each span (keep from 100 ns); rx_on from 320 ns. The MIM (out to hv) holds 3.9 V."""
    ns = 1e-9
    t = np.unique(np.concatenate((np.linspace(0, 400 * ns, 4001), np.array([11, 12, 20, 301, 350]) * ns)))

    def level(spans):
        return _level(t, spans)

    out = _pwl([(0, out_reset), (12 * ns, out_reset), (20 * ns, 9.0), (400 * ns, 9.0)], t)
    if out_dip:
        out = out - _pwl([(0, 0), (340 * ns, 0), (350 * ns, 3.0), (360 * ns, 0), (400 * ns, 0)], t)
    gp = _pwl([(0, 9.0), (11 * ns, 9.0), (12 * ns, 5.7), (hs_fall * ns, 5.7), ((hs_fall + 1) * ns, 9.0),
               (400 * ns, 9.0)], t)
    ones = np.ones_like(t)
    vecs = [("time", "time", t), ("v(hs_on)", "voltage", level([(10, hs_fall)])),
            ("v(ls_on)", "voltage", 0 * t), ("v(keep)", "voltage", level([(100, 1e9)])),
            ("v(restore)", "voltage", level(restores)), ("v(rx_on)", "voltage", level([(320, 1e9)])),
            ("v(out)", "voltage", out), ("v(vddh)", "voltage", 9.0 * ones), ("v(vl)", "voltage", 3.3 * ones),
            ("v(xdut.gp)", "voltage", gp), ("v(xdut.gn)", "voltage", 3.3 * ones),
            ("v(xdut.xst.hv)", "voltage", out - 3.9), ("v(rst_n)", "voltage", level([(release, 1e9)]))]
    return ("reset_held", "Transient Analysis", vecs, False)


RESET_HELD = ["--park", "0:7n", "--pulses", "0", "--within", "50n", "--gate-transitions", "2:0",
              "--min-devices", "3", "--min-mims", "1"]


def _with_mim(text):
    """The toy stage with one MIM from out to hv."""
    return text.replace(".ends toy_stage", "xc1 out hv sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends toy_stage")


def _reset_held(driver_run, tmp_path, plot, args=RESET_HELD):
    return _on_toy(driver_run, tmp_path / "rh", "reset_held", [plot], args, _with_mim)


def test_reset_held_good(driver_run, tmp_path):
    f = _ok(_reset_held(driver_run, tmp_path, _reset_held_plot()))
    assert f == {"ok": 1, "overlap_ns": 0, "vgs_max_v": pytest.approx(3.3), "vds_max_v": pytest.approx(5.7),
                 "mim_max_v": pytest.approx(3.9), "reset_out_v": pytest.approx(9.0)}


@pytest.mark.parametrize("kw, why", [
    ({"hs_fall": 250}, "restore without hs_on for 49."),
    ({"out_reset": 5.3}, "the output is not held at VDDH (within 10% of the swing) in reset"),
    ({"restores": ((100, 300),)}, "in reset (0:7n) restore is low"),
    ({"restores": ((0, 15), (100, 300))}, "the park with hs_on, ls_on or rx_on for 4."),
    ({"out_dip": True}, "output left VDDH (within 10% of the swing) in receive"),
])
def test_reset_held_faults(driver_run, tmp_path, kw, why):
    r = _reset_held(driver_run, tmp_path, _reset_held_plot(**kw))
    assert _ok(r)["ok"] == 0 and why in r.stdout


def test_reset_held_cannot_run_without_its_inputs(driver_run, tmp_path):
    _fails(_reset_held(driver_run, tmp_path, _reset_held_plot(restores=((100, 200), (220, 300)))),
           "needs one restore and then one rx_on; found 2 restore")
    _fails(_reset_held(driver_run, tmp_path, _reset_held_plot(), RESET_HELD[:-2]), "reset_held needs --min-mims")
    _fails(_reset_held(driver_run, tmp_path, _reset_held_plot(), RESET_HELD[2:]), "reset_held needs --park")
    _fails(_reset_held(driver_run, tmp_path, _reset_held_plot(release=5)), "rst_n is not low throughout")
    _fails(_reset_held(driver_run, tmp_path, _reset_held_plot(), RESET_HELD[:-1] + ["2"]), "only 1 MIMs resolved")


# ---- the end of a held pulse and the receive sequence, on a written rawfile with the toy stage and one MIM

def _held_pulse_plot(gp_low=5.7, mim=3.9, ls_fall=5):
    """ls_on high from the start to ls_fall ns (the output at VL), hs_on 10 to 300 ns (the output at VDDH
    from 20 ns), keep from 100 ns, restore 100 to 300 ns, rx_on from 320 ns. The MIM (out to hv) holds
    mim volts; MP's gate sits at gp_low while on."""
    ns = 1e-9
    t = np.unique(np.concatenate((np.linspace(0, 400 * ns, 4001), np.array([11, 12, 20, 301, 350]) * ns)))

    def level(spans):
        return _level(t, spans)

    out = _pwl([(0, 3.3), (12 * ns, 3.3), (20 * ns, 9.0), (400 * ns, 9.0)], t)
    gp = _pwl([(0, 9.0), (11 * ns, 9.0), (12 * ns, gp_low), (300 * ns, gp_low), (301 * ns, 9.0),
               (400 * ns, 9.0)], t)
    gn = _pwl([(0, 6.6), (ls_fall * ns, 6.6), ((ls_fall + 1) * ns, 3.3), (400 * ns, 3.3)], t)
    ones = np.ones_like(t)
    vecs = [("time", "time", t), ("v(hs_on)", "voltage", level([(10, 300)])),
            ("v(ls_on)", "voltage", level([(0, ls_fall)])), ("v(keep)", "voltage", level([(100, 1e9)])),
            ("v(restore)", "voltage", level([(100, 300)])), ("v(rx_on)", "voltage", level([(320, 1e9)])),
            ("v(out)", "voltage", out), ("v(vddh)", "voltage", 9.0 * ones), ("v(vl)", "voltage", 3.3 * ones),
            ("v(xdut.gp)", "voltage", gp), ("v(xdut.gn)", "voltage", gn),
            ("v(xdut.xst.hv)", "voltage", out - mim)]
    return ("held_pulse", "Transient Analysis", vecs, False)


HELD_PULSE = ["--pulses", "0", "--within", "50n", "--gate-transitions", "2:1", "--min-devices", "3",
              "--min-mims", "1"]


def _held_pulse(driver_run, tmp_path, plot, args=HELD_PULSE):
    return _on_toy(driver_run, tmp_path / "hp", "held_pulse", [plot], args, _with_mim)


def test_held_pulse_good(driver_run, tmp_path):
    f = _ok(_held_pulse(driver_run, tmp_path, _held_pulse_plot()))
    assert f == {"ok": 1, "overlap_ns": 0, "vgs_max_v": pytest.approx(3.3), "vds_max_v": pytest.approx(5.7),
                 "mim_max_v": pytest.approx(3.9)}


def test_held_pulse_faults(driver_run, tmp_path):
    r = _held_pulse(driver_run, tmp_path, _held_pulse_plot(gp_low=5.0))
    f = _ok(r)
    assert f["ok"] == 0 and f["vgs_max_v"] == pytest.approx(4.0)
    f = _ok(_held_pulse(driver_run, tmp_path, _held_pulse_plot(mim=4.4)))
    assert f["ok"] == 1 and f["mim_max_v"] == pytest.approx(4.4)
    # MN's gate falls over 15-16 ns, after MP's turns on at 11-12 ns: both conduct 11.152 to 15.848 ns
    f = _ok(_held_pulse(driver_run, tmp_path, _held_pulse_plot(ls_fall=15)))
    assert f["ok"] == 0 and f["overlap_ns"] == pytest.approx(4.697, rel=1e-3)
    r = _held_pulse(driver_run, tmp_path, _held_pulse_plot(), _option(HELD_PULSE, "--pulses", "1"))
    assert _ok(r)["ok"] == 0 and "ls_on rose 0 times, not 1" in r.stdout


def test_held_pulse_cannot_run_without_its_inputs(driver_run, tmp_path):
    _fails(_held_pulse(driver_run, tmp_path, _held_pulse_plot(), HELD_PULSE[:-2]), "held_pulse needs --min-mims")
    _fails(_held_pulse(driver_run, tmp_path, _held_pulse_plot(), HELD_PULSE[:-1] + ["2"]), "only 1 MIMs resolved")
