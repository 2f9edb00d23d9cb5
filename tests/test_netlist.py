"""mantx.netlist: includes, syntax, flat names as ngspice gives them, and errors on what it cannot read."""

import os

import pytest

from mantx.netlist import read_netlist
from mantx.raw import MeasureError

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"


def _layout(tmp_path, run_body, cells="", project=None):
    """A run folder, a project root and a fake kit folder; returns (sdir, root, pdk)."""
    sdir, root, pdk = tmp_path / "run", tmp_path / "root", tmp_path / "pdk"
    for d in (sdir, root, pdk):
        d.mkdir()
    (pdk / "models.spice").write_text("* kit models: never read\n.this would not parse\n")
    (sdir / "cells.spice").write_text(cells)
    for name, text in (project or {}).items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    (sdir / "run.sp").write_text("* title line\n.include %s\n.include cells.spice\n" % (pdk / "models.spice")
                                 + run_body)
    return sdir, root, pdk


SHIFT = """* leaf cell
.subckt shift a q vddh vfh params: wl=1
XM1 nl1 a 0 0 %s w={wl} l=0.5
+ ad=0.3 as=0.3   $ junction areas
xm3 nl2 vfh nl1 vddh %s w = 2 l = 0.5 ; protection
* a comment between devices
xm5 nl2 q vddh vddh %s w=1 l=0.5
xc1 nl2 vfh sky130_fd_pr__cap_mim_m3_1 w=5 l=5
c2 q 0 1f
R3 q vfh 1k
.ends shift
""" % (NMOS, PMOS, PMOS)

TOP = """.subckt hs a q vddh vfh
xshift a nl2 vddh vfh shift wl=2
xinv nl2 q vddh vfh gnd inv
.ends
.subckt inv i o vp vn vs
xmn o i vn vs %s w=1 l=0.5
mmp o i vp vp %s w=1 l=0.5
.ends
""" % (NMOS, PMOS)


def test_flat_names_ports_and_ground(tmp_path):
    body = (".include cells/hs.spice\n"
            "vvddh vddh 0 9\n"
            "xdut a out vddh vfh hs\n"
            ".control\nthis line is not a netlist line\n.endc\n"
            ".tran 1n 10n\n.end\nnor is this\n")
    sdir, root, pdk = _layout(tmp_path, body, SHIFT, {"cells/hs.spice": TOP})
    nl = read_netlist(sdir, root, pdk)
    got = {t.name: (t.kind, t.d, t.g, t.s, t.b) for t in nl.transistors}
    assert got == {
        "xdut.xshift.xm1": ("n", "xdut.xshift.nl1", "a", "0", "0"),
        "xdut.xshift.xm3": ("p", "xdut.xshift.nl2", "vfh", "xdut.xshift.nl1", "vddh"),
        "xdut.xshift.xm5": ("p", "xdut.xshift.nl2", "xdut.nl2", "vddh", "vddh"),
        "xdut.xinv.xmn": ("n", "out", "xdut.nl2", "vfh", "0"),
        "xdut.xinv.mmp": ("p", "out", "xdut.nl2", "vddh", "vddh"),
    }
    t = {t.name: t for t in nl.transistors}
    assert t["xdut.xshift.xm1"].params["ad"] == "0.3"          # continuation line joined
    assert t["xdut.xshift.xm3"].params["w"] == "2"              # `w = 2` read as w=2
    assert t["xdut.xshift.xm1"].ngspice_name == "m.xdut.xshift.xm1.m" + NMOS
    assert nl.counts["capacitors"] == 2 and nl.counts["resistors"] == 1
    assert nl.skipped == [str(pdk / "models.spice")]
    assert "5 transistors" in nl.summary() and "1 kit model files" in nl.summary()


def test_run_folder_before_project_root_and_lib_sections(tmp_path):
    lib = ".lib other\nxbad a b nothing\n.endl other\n.lib mine\n" + SHIFT + ".endl mine\n"
    body = ".lib cells/lib.spice mine\nxdut a q vddh vfh shift\n"
    sdir, root, pdk = _layout(tmp_path, body, "", {"cells/lib.spice": lib})
    nl = read_netlist(sdir, root, pdk)
    assert len(nl.transistors) == 3
    # a file of the same name in the run folder wins over the project's
    (sdir / "cells").mkdir()
    (sdir / "cells" / "lib.spice").write_text(".lib mine\n.subckt shift a q vddh vfh\n"
                                              "xm1 q a 0 0 %s w=1 l=1\n.ends\n.endl\n" % NMOS)
    assert len(read_netlist(sdir, root, pdk).transistors) == 1


def test_bench_parts_are_not_the_ip(tmp_path):
    cells = (".subckt c a\nxm1 a a 0 0 %s w=1 l=1\nxcm a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n"
             ".subckt bench_receiver rx\nxmin d rx 0 0 %s w=1 l=1\n.ends\n") % (NMOS, NMOS)
    sdir, root, pdk = _layout(tmp_path, "xdut n1 c\nxrecv n1 bench_receiver\n", cells)
    nl = read_netlist(sdir, root, pdk)
    assert [t.name for t in nl.transistors] == ["xdut.xm1"]
    assert [(m.name, m.a, m.b) for m in nl.mims] == [("xdut.xcm", "n1", "xdut.b")]


def test_global_net_stays_bare(tmp_path):
    cells = ".global vsub\n.subckt c a\nxm1 a a vsub vsub %s w=1 l=1\n.ends\n" % NMOS
    sdir, root, pdk = _layout(tmp_path, "xdut n1 c\n", cells)
    (t,) = read_netlist(sdir, root, pdk).transistors
    assert (t.d, t.s) == ("n1", "vsub")


def test_real_run_of_the_toy_stage(driver_run):
    nl = read_netlist(driver_run, ".", os.environ["PDK_ROOT"])
    got = sorted((t.name, t.kind, t.d, t.g, t.s) for t in nl.transistors)
    assert got == [("xdut.xst.xm1", "n", "xdut.xst.hv", "0", "0"),
                   ("xdut.xst.xmn", "n", "out", "xdut.gn", "vl"),
                   ("xdut.xst.xmp", "p", "out", "xdut.gp", "vddh")]
    assert len(nl.skipped) == 13


@pytest.mark.parametrize("cells, body, msg", [
    ("", "xdut a b nosuch\n", "unknown subcircuit nosuch"),
    (".subckt c a\nq1 a a 0 npn\n.ends\n", "xdut a c\n", "unparsed line"),
    (".subckt c a\n.if (1)\n.endif\n.ends\n", "xdut a c\n", "unparsed line"),
    (".subckt c a b\n.ends\n", "xdut a c\n", "1 nodes; the subcircuit has 2 ports"),
    (".subckt c a\n.subckt d b\n.ends\n.ends\n", "xdut a c\n", "nested"),
    (".subckt c a\nxm1 a a 0 %s w=1\n.ends\n" % NMOS, "xdut a c\n", "3 terminals"),
    (".subckt c a\nm1 a a 0 0 nch w=1\n.ends\n", "xdut a c\n", "not a kit MOS"),
    (".subckt c a\n", "xdut a c\n", "no .ends"),
    ("+ w=1\n", "", "continuation line with nothing before"),
    ("", ".include nowhere.spice\n", "not found"),
    ("", ".control\nrun\n", ".control without .endc"),
])
def test_bad_netlists_fail(tmp_path, cells, body, msg):
    sdir, root, pdk = _layout(tmp_path, body, cells)
    with pytest.raises(MeasureError, match=msg):
        read_netlist(sdir, root, pdk)


def test_missing_run_sp_and_unknown_pdk_root_fail(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_netlist(tmp_path, tmp_path, None)
    sdir, root, pdk = _layout(tmp_path, "")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        read_netlist(sdir, root, None)
