"""`python3 -m mantx.post out_stage` on a written rawfile with known edges."""

import numpy as np
import pytest

from conftest import figures, run_post
from mantx.raw import write_raw

NS = 1e-9
ARGS = ["--half-period", "180n", "--edges", "1", "--gate-transitions", "3:2", "--start", "100n", "--gp", "gp",
        "--gn", "gn"]


def _pwl(points, t):
    return np.interp(t, *zip(*points))


def _stage_raw(path, rise=10.0, fall=5.0, early_gn=0.0, peaks=(20.0, -15.0), drop=()):
    """One transmit pulse. MP on at 20 ns, off at 200 ns; MN on at 210 ns, off at 400 ns; MP on at 410 ns.
    Each input edge takes 0.5 ns (50% at +0.25 ns), its gate follows from +0.5 to +1.5 ns, and the output
    ramps linearly from +1 ns over `rise` or `fall` ns. early_gn moves MN's gate on edge earlier."""
    corners = [x * NS for x in (20, 20.5, 200, 200.5, 210, 210.5, 400, 400.5, 410, 410.5, 211, 211 + fall, 411,
                                411 + rise, 210.5 - early_gn, 211.5 - early_gn, 300, 301, 302, 500, 501, 502)]
    t = np.unique(np.concatenate((np.linspace(0, 600 * NS, 3001), corners)))
    qh = _pwl([(0, 9.0), (20 * NS, 9.0), (20.5 * NS, 5.7), (200 * NS, 5.7), (200.5 * NS, 9.0), (410 * NS, 9.0),
               (410.5 * NS, 5.7), (600 * NS, 5.7)], t)
    ql = _pwl([(0, 6.6), (210 * NS, 6.6), (210.5 * NS, 3.3), (400 * NS, 3.3), (400.5 * NS, 6.6), (600 * NS, 6.6)], t)
    gp = _pwl([(0, 9.0), (20.5 * NS, 9.0), (21.5 * NS, 5.7), (200.5 * NS, 5.7), (201.5 * NS, 9.0), (410.5 * NS, 9.0),
               (411.5 * NS, 5.7), (600 * NS, 5.7)], t)
    gn = _pwl([(0, 3.3), ((210.5 - early_gn) * NS, 3.3), ((211.5 - early_gn) * NS, 6.6), (400.5 * NS, 6.6),
               (401.5 * NS, 3.3), (600 * NS, 3.3)], t)
    out = _pwl([(0, 3.3), (21 * NS, 3.3), (22 * NS, 9.0), (211 * NS, 9.0), ((211 + fall) * NS, 3.3), (411 * NS, 3.3),
                ((411 + rise) * NS, 9.0), (600 * NS, 9.0)], t)
    current = _pwl([(0, 0), (300 * NS, 0), (301 * NS, peaks[0] * 1e-3), (302 * NS, 0), (500 * NS, 0),
                    (501 * NS, peaks[1] * 1e-3), (502 * NS, 0), (600 * NS, 0)], t)
    one = np.ones_like(t)
    vecs = [("time", "time", t), ("v(qh)", "voltage", qh), ("v(ql)", "voltage", ql), ("v(gp)", "voltage", gp),
            ("v(gn)", "voltage", gn), ("v(out)", "voltage", out), ("v(vddh)", "voltage", 9.0 * one),
            ("v(vfh)", "voltage", 5.7 * one), ("v(vfl)", "voltage", 6.6 * one), ("v(vl)", "voltage", 3.3 * one),
            ("i(vout)", "current", current)]
    vecs = [v for v in vecs if v[0] not in drop]
    write_raw(path / "out_stage.raw", [("out_stage", "Transient Analysis", vecs, False)])
    return path


def test_out_stage_known_edges(tmp_path):
    r = run_post("out_stage", _stage_raw(tmp_path), *ARGS)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["ok"] == 1
    assert f["delay_rise_ns"] == pytest.approx(5.75, abs=1e-3)      # 50% at 416 ns, input at 410.25 ns
    assert f["delay_fall_ns"] == pytest.approx(3.25, abs=1e-3)      # 50% at 213.5 ns, input at 210.25 ns
    assert f["rise_ns"] == pytest.approx(8.0, abs=1e-3)
    assert f["fall_ns"] == pytest.approx(4.0, abs=1e-3)
    assert f["out_peak_ma"] == pytest.approx(20.0, abs=1e-3)
    assert f["overlap_ns"] == 0
    assert f["gate_dead_ns"] == pytest.approx(9.0 + 1 / 3.3, abs=1e-3)   # 0.5 V marks: 201.35 and 210.65 ns


@pytest.mark.parametrize("peaks, worst", [((20.0, -15.0), 20.0), ((15.0, -20.0), 20.0), ((-25.0, 5.0), 25.0)])
def test_out_stage_peak_either_sign(tmp_path, peaks, worst):
    f = figures(run_post("out_stage", _stage_raw(tmp_path, peaks=peaks), *ARGS).stdout)
    assert f["out_peak_ma"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("kw, args, why", [
    ({}, ["--edge-limit", "5n"], "takes 8.0000 ns from 10% to 90%"),
    ({"rise": 26.0}, [], "takes 20.8000 ns"),
    ({}, ["--half-period", "6n"], "does not reach VDDH"),
])
def test_out_stage_broken_fails(tmp_path, kw, args, why):
    opts = dict(zip(ARGS[0::2], ARGS[1::2]))
    opts.update(dict(zip(args[0::2], args[1::2])))
    argv = [x for kv in opts.items() for x in kv]
    r = run_post("out_stage", _stage_raw(tmp_path, **kw), *argv)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["ok"] == 0
    assert why in r.stdout


def test_out_stage_overlap_fails(tmp_path):
    r = run_post("out_stage", _stage_raw(tmp_path, early_gn=11.0), *ARGS)
    f = figures(r.stdout)
    assert f["ok"] == 0 and f["overlap_ns"] > 0


@pytest.mark.parametrize("drop", [("i(vout)",), ("v(ql)",)])
def test_out_stage_missing_vector_fails(tmp_path, drop):
    r = run_post("out_stage", _stage_raw(tmp_path, drop=drop), *ARGS)
    assert r.returncode == 1
    assert "ok = 0" in r.stdout


def test_out_stage_garbled_and_missing_input(tmp_path):
    (tmp_path / "out_stage.raw").write_bytes(b"Title: x\nNo. Points: garbled\n")
    r = run_post("out_stage", tmp_path, *ARGS)
    assert r.returncode == 1 and "ok = 0" in r.stdout
    r = run_post("out_stage", _stage_raw(tmp_path), "--edges", "1")
    assert r.returncode == 1 and "needs" in r.stderr
