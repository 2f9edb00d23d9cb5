"""mantx.stress: |VGS| from the actual source, |VDS|, the worst device in either order, and failures."""

import os

import numpy as np
import pytest

from mantx import stress
from mantx.netlist import Mim, Netlist, Transistor, read_netlist
from mantx.raw import MeasureError, Plot, transient

T = np.array([0.0, 0.3e-9, 1.0e-9, 1.05e-9, 4.0e-9, 9.0e-9])        # uneven steps, as a simulator's


def _netlist(*devs):
    trs = [Transistor(n, k, "sky130_fd_pr__%sfet_g5v0d10v5" % k, d, g, s, b, {}, "test") for n, k, d, g, s, b in devs]
    return Netlist(trs, {"capacitors": 0, "resistors": 0, "inductors": 0, "diodes": 0, "other": 0}, [], [])


def _plot(**nodes):
    names = ["time"] + ["v(%s)" % n for n in nodes]
    return Plot("t", "Transient Analysis", ["real"], names, ["time"] + ["voltage"] * len(nodes),
                [T] + [np.asarray(v, float) for v in nodes.values()])


def test_source_swaps_inside_a_step():
    # Drain and source cross half-way through one step; between points the NMOS source (the lower
    # terminal) sits at 2 V, so with the gate at -3 V |VGS| peaks at 5 V there, not at a stored point.
    t = np.array([0.0, 2e-9])
    vd, vs = np.array([0.0, 4.0]), np.array([4.0, 0.0])
    vgs, tg, vds, td = stress.device_stress(t, vd, np.array([-3.0, -3.0]), vs, "n")
    assert vgs == pytest.approx(5.0) and tg == pytest.approx(1e-9)
    assert vds == pytest.approx(4.0)
    # PMOS: the source is the higher terminal (2 V at the crossing); gate at 10 V gives 8 V there.
    vgs, tg, _, _ = stress.device_stress(t, vd, np.array([10.0, 10.0]), vs, "p")
    assert vgs == pytest.approx(8.0) and tg == pytest.approx(1e-9)


def test_type_decides_the_source():
    t = np.array([0.0, 1e-9])
    d, g, s = np.array([9.0, 9.0]), np.array([5.7, 5.7]), np.array([3.3, 3.3])
    assert stress.device_stress(t, d, g, s, "n")[0] == pytest.approx(2.4)     # 5.7 - 3.3
    assert stress.device_stress(t, d, g, s, "p")[0] == pytest.approx(3.3)     # 9.0 - 5.7


def test_planted_10v2_point_is_reported():
    hv = [0.0, 2.0, 9.5, 10.2, 9.5, 0.0]
    res = stress.measure(_netlist(("xdut.xm1", "n", "hv", "0", "0", "0")), _plot(hv=hv))
    assert res.vds_max > 10.0 and res.vds_max == pytest.approx(10.2)
    assert res.worst_vds.t_vds == pytest.approx(1.05e-9)
    lines = stress.report(res)
    assert lines[1] == "vds_max_v = 10.2000"
    assert "xdut.xm1" in lines[3]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_first_and_last(order):
    devs = [("xa", "n", "da", "ga", "0", "0"), ("xb", "n", "db", "gb", "0", "0"), ("xc", "n", "dc", "gc", "0", "0")]
    plot = _plot(da=[0, 1, 2, 3, 2, 1], ga=[0, 3.4, 0, 0, 0, 0],
                 db=[0, 1, 8, 8, 1, 0], gb=[0, 0, 1, 1, 0, 0],
                 dc=[0, 1, 5, 5, 1, 0], gc=[0, 0, 0, 0, 3.0, 0])
    res = stress.measure(_netlist(*devs[::order]), plot)
    assert (res.worst_vgs.name, res.vgs_max) == ("xa", pytest.approx(3.4))
    assert (res.worst_vds.name, res.vds_max) == ("xb", pytest.approx(8.0))


def test_missing_node_and_too_few_devices_fail():
    nl = _netlist(("xdut.xm1", "n", "hv", "xdut.g", "0", "0"))
    with pytest.raises(MeasureError, match=r"xdut\.xm1\.g=xdut\.g"):
        stress.measure(nl, _plot(hv=np.zeros(6)))
    with pytest.raises(MeasureError, match="fewer than the 2 expected"):
        stress.measure(nl, _plot(hv=np.zeros(6), **{"xdut.g": np.zeros(6)}), min_devices=2)


def test_real_run_of_the_toy_stage(driver_run):
    nl = read_netlist(driver_run, ".", os.environ["PDK_ROOT"])
    res = stress.measure(nl, transient(driver_run / "toy_driver.raw"), min_devices=3)
    by = {d.name: d for d in res.devices}
    # NMOS gate 6.75 V over VL 3.3 V; PMOS gate 5.7 V under VDDH 9 V; pull-down drain to 9.5 V.
    assert by["xdut.xst.xmn"].vgs_max == pytest.approx(3.45, abs=5e-3)
    assert by["xdut.xst.xmp"].vgs_max == pytest.approx(3.3, abs=5e-3)
    assert by["xdut.xst.xmn"].vds_max == pytest.approx(5.7, abs=5e-3)
    assert (res.worst_vgs.name, res.worst_vds.name) == ("xdut.xst.xmn", "xdut.xst.xm1")
    assert res.vds_max == pytest.approx(9.5, abs=1e-3)


def _mims(*mims):
    net = _netlist()
    net.mims = [Mim(n, "sky130_fd_pr__cap_mim_m3_1", a, b, "test") for n, a, b in mims]
    return net


@pytest.mark.parametrize("order", [1, -1])
def test_mim_worst_in_either_order(order):
    mims = [("xc1", "out", "n1"), ("xc2", "n1", "0")][::order]
    plot = _plot(out=[9, 9, 3.3, 3.3, 9, 9], n1=[6.6, 6.6, 2.5, 2.0, 6.6, 6.6])
    found = stress.mim_measure(_mims(*mims), plot)
    assert found[0].name == "xc2" and found[0].v_max == pytest.approx(6.6)
    # xc1: out - n1 is largest, 2.4 V, while the output is high
    assert found[1].v_max == pytest.approx(2.4)
    assert stress.mim_report(found)[0] == "mim_max_v = 6.6000"


def test_mim_sign_does_not_hide_a_reversed_voltage():
    plot = _plot(a=[0, 0, -4.2, 0, 0, 0], b=[0, 0, 0, 0, 0, 0])
    assert stress.mim_measure(_mims(("xc", "a", "b")), plot)[0].v_max == pytest.approx(4.2)


def test_mim_missing_plate_or_none_fails():
    with pytest.raises(MeasureError):
        stress.mim_measure(_mims(("xc", "a", "gone")), _plot(a=[0] * 6))
    with pytest.raises(MeasureError):
        stress.mim_measure(_mims(), _plot(a=[0] * 6))
