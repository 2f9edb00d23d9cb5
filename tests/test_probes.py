"""mantx.probes: an extracted netlist takes the place of its cell's schematic."""

import pytest

from mantx import probes
from mantx.raw import MeasureError

NFET = "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3"
DRIVER = """* toy driver
.subckt mantx_driver hs_on ls_on keep restore rx_on out rx rx_bias vddh vfh vfl vl vdd vss
Xcore hs_on out vss mantx_core
XC1 out n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 n1 rx sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mantx_driver
"""
CORE = ".subckt mantx_core a y vss\nXM1 y a vss vss %s\n.ends mantx_core\n" % NFET
EXTRACTED = ".subckt mantx_core a y vss\nX0 y a vss vss %s\nX1 y a n1 vss %s\nX2 n1 a vss vss %s\n.ends\n" % (
    NFET, NFET, NFET)


@pytest.fixture
def root(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "mantx_driver.spice").write_text(DRIVER)
    (tmp_path / "cells" / "mantx_core.spice").write_text(CORE)
    (tmp_path / "build").mkdir()
    return tmp_path


def test_schematic_alone(root):
    devs = probes.transistors(str(root))
    assert [d.name for d in devs] == ["xdut.xcore.xm1"]


def test_extraction_replaces_the_schematic(root):
    path = root / "build" / "mantx_core.spice"
    path.write_text(EXTRACTED)
    devs = probes.transistors(str(root), [str(path)])
    assert sorted(d.name for d in devs) == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2"]
    assert "xdut.xcore.n1" in {d.d for d in devs} | {d.s for d in devs}
    text = probes.render(devs, [str(path)])
    assert text.count("\nIprb") == 3 and "GENERATED" in text.splitlines()[0]


def test_missing_extraction_fails(root):
    with pytest.raises(MeasureError):
        probes.transistors(str(root), [str(root / "build" / "none.spice")])


def test_extraction_without_subcircuit_fails(root):
    path = root / "build" / "garbled.spice"
    path.write_text("* nothing here\nX0 a b c d e\n")
    with pytest.raises(MeasureError):
        probes.transistors(str(root), [str(path)])


def test_saves_name_every_net_once(root):
    devs = probes.transistors(str(root))
    text = probes.render_saves(devs)
    assert "GENERATED" in text.splitlines()[0]
    saved = [w for line in text.splitlines() if line.startswith(".save") for w in line.split()[1:]]
    ports = ["hs_on", "ls_on", "keep", "restore", "rx_on", "out", "rx", "rx_bias", "vddh", "vfh", "vfl", "vl",
             "vdd"]
    assert sorted(saved) == sorted("v(%s)" % n for n in ports)


def test_saves_hold_the_plates_of_every_mim(root):
    net = probes.driver(str(root))
    assert [(m.a, m.b) for m in net.mims] == [("out", "xdut.n1"), ("xdut.n1", "rx")]
    text = probes.render_saves(net.transistors, mims=net.mims)
    assert "v(xdut.n1)" in text.split()


def test_array_saves_name_each_channel_and_the_shared_rails(root):
    (root / "build" / "core.spice").write_text(EXTRACTED)
    devs = probes.transistors(str(root), [str(root / "build" / "core.spice")])
    text = probes.render_array_saves(devs, 2)
    saved = [w for line in text.splitlines() if line.startswith(".save") for w in line.split()[1:]]
    assert len(saved) == len(set(saved))
    assert {"v(vddh)", "v(vfh)", "v(vfl)", "v(vl)", "v(vdd)"} <= set(saved)
    for k in (1, 2):
        assert {"v(hs_on%d)" % k, "v(ls_on%d)" % k, "v(out%d)" % k, "v(rx%d)" % k, "v(keep%d)" % k,
                "v(xd%d.xcore.n1)" % k} <= set(saved)
    assert "v(rx_bias1)" in saved and "v(rx_bias)" not in saved
    assert not any(w.startswith("v(xdut.") for w in saved)
