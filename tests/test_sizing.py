"""Tests of mantx/sizing.py: the latch-flip equations on hand-worked numbers, the threshold and Kp
fits on curves with a known answer, the cell reader on the case files in tests/cases/sizing/ (and on
garbled ones, which must fail), and one real extraction at tt by ngspice on the kit under $PDK_ROOT."""

import math
import os

import numpy as np
import pytest

from mantx import sizing
from mantx.sizing import SizingError

CASES = os.path.join(os.path.dirname(__file__), "cases", "sizing")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


# ---- equations: hand-worked answers, unequal values so that a swapped Kp or Vth or a factor 2 shows

def test_eq1_known_answer():
    # 2 * 20u * (3.0 - 0.9) * 1.2 / [40u * (3.0 - 1.2 - 1.0)^2] = 100.8 / 25.6
    assert sizing.eq1_least(20e-6, 0.9, 1.2, 40e-6, 1.0, 3.0) == pytest.approx(3.9375, rel=1e-12)
    # Vth5 and Vth6 swapped: 2 * 20u * 1.8 * 0.9 / [40u * 1.1^2] = 64.8 / 48.4
    assert sizing.eq1_least(20e-6, 1.2, 0.9, 40e-6, 1.0, 3.0) == pytest.approx(64.8 / 48.4, rel=1e-12)
    # Kp3 and Kp5 swapped: four times the first answer
    assert sizing.eq1_least(40e-6, 0.9, 1.2, 20e-6, 1.0, 3.0) == pytest.approx(4 * 3.9375, rel=1e-12)


def test_eq2_known_answer():
    # 2 * 20u * (3.0 - 0.9) * 1.2 / [80u * (3.3 - 0.8)^2] = 100.8 / 500
    assert sizing.eq2_least(20e-6, 0.9, 1.2, 80e-6, 0.8, 3.0, 3.3) == pytest.approx(0.2016, rel=1e-12)
    # Vin and the swing swapped: 2 * 20u * 2.4 * 1.2 / [80u * 2.2^2] = 115.2 / 387.2
    assert sizing.eq2_least(20e-6, 0.9, 1.2, 80e-6, 0.8, 3.3, 3.0) == pytest.approx(115.2 / 387.2, rel=1e-12)


def test_no_overdrive_gives_no_size():
    assert math.isinf(sizing.eq1_least(20e-6, 0.9, 1.5, 40e-6, 1.5, 3.0))   # 3.0 - 1.5 - 1.5 = 0
    assert math.isinf(sizing.eq2_least(20e-6, 0.9, 1.2, 80e-6, 0.8, 3.0, 0.7))
    assert sizing.margin(4.0, math.inf) == 0.0
    assert sizing.margin(4.0, 0.5) == pytest.approx(8.0)
    with pytest.raises(SizingError):
        sizing.margin(4.0, float("nan"))


def test_reset_margin_known_answer():
    # M6: 30u * 2 * (9 - 7 - 0.9)^2 = 72.6u ; M8: 100u * 0.42 * (7 - 5.7 - 0.8)^2 = 10.5u
    m = sizing.reset_margin(30e-6, 2.0, 0.9, 100e-6, 0.42, 0.8, 9.0, 5.7, 7.0)
    assert m == pytest.approx(72.6 / 10.5, rel=1e-12)
    # Vth6 and Vth8 swapped: 30u * 2 * 1.2^2 / [100u * 0.42 * 0.4^2] = 86.4 / 6.72
    assert sizing.reset_margin(30e-6, 2.0, 0.8, 100e-6, 0.42, 0.9, 9.0, 5.7, 7.0) == pytest.approx(86.4 / 6.72, rel=1e-12)
    assert sizing.reset_margin(30e-6, 2.0, 0.9, 100e-6, 0.42, 0.8, 9.0, 5.7, 8.2) == 0.0   # M6 off at VT


# ---- fits on curves with a known answer

def test_vth_max_gm_on_gaussian_gm():
    # gm = G exp(-((v - vm)/s)^2): max at vm, Id(vm) = G s sqrt(pi)/2 erf(vm/s),
    # so Vth = vm - Id(vm)/G - VDS/2 = 1.5 - 0.4 sqrt(pi)/2 erf(3.75) - 0.025
    vgs = np.round(np.arange(0, 3.6 + 1e-9, 0.01), 10)
    g, vm, s = 1e-4, 1.5, 0.4
    ids = np.array([g * s * math.sqrt(math.pi) / 2 * (math.erf((v - vm) / s) + math.erf(vm / s)) for v in vgs])
    want = vm - s * math.sqrt(math.pi) / 2 * math.erf(vm / s) - 0.025
    assert sizing.vth_max_gm(vgs, ids, 0.05, "gauss") == pytest.approx(want, abs=2e-3)


def test_vth_max_gm_without_interior_maximum_fails():
    vgs = np.arange(0, 3.61, 0.01)
    with pytest.raises(SizingError, match="no threshold"):
        sizing.vth_max_gm(vgs, 1e-5 * vgs ** 2, 0.05, "parabola")


def test_kp_fits_recover_square_law_and_triode():
    vgs = np.arange(0, 3.61, 0.01)
    kp, vth, wl = 37e-6, 0.9, 16.0
    sat = np.where(vgs > vth, kp / 2 * wl * (vgs - vth) ** 2, 1e-12)
    k, err = sizing.kp_sat(vgs, sat, vth, wl, 3.135, 3.465, "sat")
    assert k == pytest.approx(kp, rel=1e-9) and err < 1e-9
    vds = 0.85
    tri = np.where(vgs - vth > vds, kp * wl * ((vgs - vth) * vds - vds ** 2 / 2), 1e-12)
    k, err = sizing.kp_tri(vgs, tri, vth, vds, wl, 3.135, 3.465, "tri")
    assert k == pytest.approx(kp, rel=1e-9) and err < 1e-9
    # a window below threshold, or not in triode, can't be fitted
    with pytest.raises(SizingError, match="below threshold"):
        sizing.kp_sat(vgs, sat + 1e-12, 1.2, wl, 1.0, 1.3, "sat")
    with pytest.raises(SizingError, match="triode"):
        sizing.kp_tri(vgs, tri + 1e-12, vth, vds, wl, 1.0, 1.5, "tri")


# ---- cell reader

def test_read_shifter_case():
    sh = sizing.read_shifter("hs", case("mantx_hs_shift.spice"), "mantx_hs_shift")
    assert (sh.top, sh.bot, sh.vss) == ("vddh", "vfh", "vss")
    left, right = sh.sides
    assert [f.name for f in (left.pd, left.pr, left.hold, left.on, left.rst)] == ["xm1", "xm3", "xm5", "xm6", "xm8"]
    assert [f.name for f in (right.pd, right.pr, right.hold, right.on, right.rst)] == ["xm2", "xm4", "xm6", "xm5", "xm7"]
    assert left.pd.wl == pytest.approx(12.0) and right.pd.wl == pytest.approx(16.0)
    assert left.pr.wl == pytest.approx(24.0) and left.hold.wl == pytest.approx(2.0)
    assert left.rst.wl == pytest.approx(0.42)   # XM8, written with a continuation and spaces round '='
    assert left.rst.p("ad") == pytest.approx(0.21)
    assert not left.pr_body_top and not right.pr_body_top
    well = sizing.read_shifter("hs", case("hs_well_at_vddh.spice"), "mantx_hs_shift")
    assert well.sides[0].pr_body_top and well.sides[1].pr_body_top


def test_read_xlat_case():
    pairs, keeper = sizing.read_xlat(case("mantx_xlat.spice"))
    assert [(p.pd.name, p.hold.name, p.on.name) for p in pairs] == [("xmn1", "xmp1", "xmp2"), ("xmn2", "xmp2", "xmp1")]
    assert (keeper.pd.name, keeper.hold.name, keeper.on.name) == ("xmd1", "xmk", "xmep")
    assert keeper.hold.wl == pytest.approx(0.105)


@pytest.mark.parametrize("cell, says", [
    ("cut_line", "has 3 nodes"),
    ("no_ad", "has no ad"),
    ("micron_suffix", "not a plain number"),
    ("no_m5", "no transistor XM5"),
    ("well_at_vss", "body is at vss"),
    ("not_crossed", "not cross-coupled"),
    ("no_ends", "no .ends"),
    ("absent", "no .subckt absent"),
])
def test_garbled_cells_fail(cell, says):
    with pytest.raises(SizingError, match=says):
        sizing.read_shifter("hs", case("garbled.spice"), cell)


def test_missing_cell_file_fails():
    with pytest.raises(SizingError, match="can't read"):
        sizing.read_cell(case("nofile.spice"), "mantx_hs_shift")


def test_project_cells_read():
    """The project's own cells carry every device the sizing reads."""
    sizing.read_shifter("hs", os.path.join(ROOT, "cells", "mantx_hs_shift.spice"), "mantx_hs_shift")
    sizing.read_shifter("ls", os.path.join(ROOT, "cells", "mantx_ls_shift.spice"), "mantx_ls_shift")
    sizing.read_xlat(os.path.join(ROOT, "cells", "mantx_xlat.spice"))


# ---- real extraction at tt on the kit

TT_RAILS = {"corner": "tt", "temp": "27", "vdd": 1.8, "vddh": 9.0, "vl": 3.3, "swing": 3.3}


@pytest.fixture(scope="module")
def tt_header(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the extraction test needs the kit"
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    files = [f"continuous/{n}.spice" for n in (
        "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
        "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    files += ["corners/tt.spice", "corners/tt/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* header for the sizing test: the kit at tt, 27 C"]
    lines += [f".param {p}=1" for p in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    for f in files:
        path = os.path.join(lib, f)
        assert os.path.isfile(path), f"kit file missing: {path}"
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27"]
    hdr = tmp_path_factory.mktemp("hdr") / "header.spice"
    hdr.write_text("\n".join(lines) + "\n")
    return str(hdr)


def _bench(hs, header, workdir):
    b = sizing.Bench(case(hs), case("mantx_ls_shift.spice"), case("mantx_xlat.spice"),
                     header, str(workdir), dict(TT_RAILS))
    b.extract()
    return b


@pytest.fixture(scope="module")
def tt_bench(tt_header, tmp_path_factory):
    return _bench("mantx_hs_shift.spice", tt_header, tmp_path_factory.mktemp("tt"))


def test_extraction_at_tt(tt_bench):
    devrows, rows, figures = tt_bench.evaluate()
    assert len(devrows) == 23
    for key, f, vbs, vth, kp, err, how in devrows:
        assert 0.4 <= vth <= 1.2, (key, vth)
        assert kp is None or kp > 0, (key, kp)
    fig = {n: v for n, v, _ in figures}
    assert len(fig) == 16 and all(math.isfinite(v) and v > 0 for v in fig.values())
    # each cross margin is the least over the corners of the rail ranges, which hold the corner's rails
    for name in [n for n in fig if not n.endswith("_cross_margin")]:
        assert fig[name.replace("_margin", "_cross_margin")] <= fig[name] + 1e-12


def test_worst_side_both_orders(tt_bench):
    """hs: XM1 narrower, so the left flip sets eq (2); ls: XM2 narrower, so the right one does."""
    _, rows, figures = tt_bench.evaluate()
    fig = {n: v for n, v, _ in figures}
    corner = {p: sides for p, label, _, sides in rows if label == "corner"}
    hs_l, hs_r = (s["eq2"][2] for s in corner["hs"])
    ls_l, ls_r = (s["eq2"][2] for s in corner["ls"])
    assert hs_l < hs_r and ls_r < ls_l
    # the same devices but for W: the margin follows W/L, apart from the kit's width dependence of Kp, Vth
    assert hs_l / hs_r == pytest.approx(6 / 8, rel=0.02)
    assert fig["hs_eq2_margin"] == hs_l and fig["ls_eq2_margin"] == ls_r


def test_well_at_vddh_raises_m3_threshold(tt_bench, tt_header, tmp_path):
    """R3: with M3/M4 in a well at VDDH their threshold at the flip point is higher, eq (1) needs more."""
    well = _bench("hs_well_at_vddh.spice", tt_header, tmp_path)
    assert well.vbs["hs_m3"] == pytest.approx(tt_bench.vth["hs_m6"], abs=1e-9)
    assert well.vth["hs_m3"] > tt_bench.vth["hs_m3"] + 0.1
    f0 = {n: v for n, v, _ in tt_bench.evaluate()[2]}
    f1 = {n: v for n, v, _ in well.evaluate()[2]}
    assert f1["hs_eq1_margin"] < 0.9 * f0["hs_eq1_margin"]
    assert f1["ls_eq1_margin"] == pytest.approx(f0["ls_eq1_margin"], rel=1e-9)


# ---- the command

def _env(monkeypatch, header, workdir):
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_DIR": str(workdir), "SIGNOFF_CORNER": "tt",
                 "SIGNOFF_VDD": "1.8", "SIGNOFF_VDDH": "9.0", "SIGNOFF_VL": "3.3", "SIGNOFF_VFLOAT": "3.3",
                 "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(k, v)


def test_command_prints_figures(tt_header, tmp_path, monkeypatch, capsys):
    _env(monkeypatch, tt_header, tmp_path)
    assert sizing.main(["--cells", CASES]) == 0
    out = capsys.readouterr().out.splitlines()
    figs = [ln for ln in out if not ln.startswith("# ")]
    assert all(" = " in ln and math.isfinite(float(ln.split(" = ")[1])) for ln in figs)
    assert {ln.split(" = ")[0] for ln in figs} >= {"hs_eq1_margin", "hs_eq2_cross_margin", "ls_reset_margin",
                                                   "xlat_margin", "xlat_cross_margin"}


def test_command_fails_without_rails(tt_header, tmp_path, monkeypatch, capsys):
    _env(monkeypatch, tt_header, tmp_path)
    monkeypatch.delenv("SIGNOFF_VFLOAT")
    assert sizing.main(["--cells", CASES]) == 1
    assert "SIGNOFF_VFLOAT" in capsys.readouterr().err


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    _env(monkeypatch, case("nokit_header.spice"), tmp_path)
    assert sizing.main(["--cells", CASES]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_command_fails_on_missing_cells(tt_header, tmp_path, monkeypatch, capsys):
    _env(monkeypatch, tt_header, tmp_path)
    assert sizing.main(["--cells", case("nofolder")]) == 1
    assert "can't read cell file" in capsys.readouterr().err


def test_command_reads_signoff_netlist(tt_header, tmp_path, monkeypatch, capsys):
    """Without --cells the sizes come from $SIGNOFF_NETLIST, which must hold all three subcircuits."""
    _env(monkeypatch, tt_header, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert sizing.main([]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_NETLIST", case("mantx_hs_shift.spice"))
    assert sizing.main([]) == 1
    assert "no .subckt mantx_ls_shift" in capsys.readouterr().err


def test_cell_file_takes_a_drawn_cell_from_its_schematic(tt_header, tmp_path, monkeypatch, capsys):
    """A netlist without mantx_hs_shift (the core is extracted) passes with that cell from its file."""
    _env(monkeypatch, tt_header, tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(open(case("mantx_ls_shift.spice")).read() + open(case("mantx_xlat.spice")).read())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert sizing.main([]) == 1
    assert "no .subckt mantx_hs_shift" in capsys.readouterr().err
    assert sizing.main(["--cell-file", "mantx_hs_shift=" + case("mantx_hs_shift.spice")]) == 0
    assert "hs_eq1_margin = " in capsys.readouterr().out


@pytest.mark.parametrize("item", ["mantx_hs_shift", "mantx_out=cells/mantx_out.spice", "mantx_hs_shift="])
def test_garbled_cell_file_fails(tt_header, tmp_path, monkeypatch, capsys, item):
    _env(monkeypatch, tt_header, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", case("mantx_hs_shift.spice"))
    assert sizing.main(["--cell-file", item]) == 1
    assert "--cell-file takes CELL=FILE" in capsys.readouterr().err


# an extraction of a drawn core: M1 and M3 in two fingers each, extractor names, a shorted dummy, the
# pre-driver's first stage on q
def _drawn_core(m5_gate="qb"):
    p = "sky130_fd_pr__pfet_g5v0d10v5"
    n = "sky130_fd_pr__nfet_g5v0d10v5"
    j = "ad=1 as=1 pd=5 ps=5"
    return f""".subckt mantx_ls_core a ab gn vfl vl vss
X0 xshift_nl1 a vss vss {n} w=4 l=0.5 {j}
X1 vss a xshift_nl1 vss {n} w=4 l=0.5 {j}
X2 xshift_nr1 ab vss vss {n} w=8 l=0.5 {j}
X3 q vl xshift_nl1 q {p} w=8 l=0.5 {j}
X4 xshift_nl1 vl q q {p} w=8 l=0.5 {j}
X5 xshift_nr1 vl qb qb {p} w=16 l=0.5 {j}
X6 q {m5_gate} vfl vfl {p} w=3 l=0.5 {j}
X7 vfl q qb vfl {p} w=3 l=0.5 {j}
X8 vl qb q vl {n} w=0.42 l=1 {j}
X9 qb q vl vl {n} w=0.42 l=1 {j}
X10 vss vss vss vss {n} w=4 l=0.5 {j}
X11 xdrv_n1 q vfl vfl {p} w=6 l=0.5 {j}
X12 q vfl sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends
"""


def test_drawn_shifter_found_by_connections(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(_drawn_core())
    sh = sizing.read_drawn_shifter("ls", str(path), "mantx_ls_core")
    left, right = sh.sides
    assert (left.pd.p("w"), left.pr.p("w"), left.hold.p("w")) == (8, 16, 3)
    assert (right.pd.p("w"), right.pr.p("w")) == (8, 16)
    assert left.pd.p("ad") == 2 and left.pr.s == "q" and left.hold.d == "q"
    assert not left.pr_body_top
    assert (sh.top, sh.bot, sh.vss) == ("vfl", "vl", "vss")


def test_drawn_shifter_with_a_miswired_latch_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(_drawn_core(m5_gate="vl"))
    with pytest.raises(sizing.SizingError):
        sizing.read_drawn_shifter("ls", str(path), "mantx_ls_core")


def test_drawn_translator_matches_its_schematic(tmp_path):
    lines = open(case("mantx_xlat.spice")).read().splitlines()
    renamed = ["X%d %s" % (k, ln.split(None, 1)[1]) if ln.startswith("XM") else ln for k, ln in enumerate(lines)]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(renamed) + "\n")
    pairs, keeper = sizing.read_drawn_xlat(str(path))
    want_pairs, want_keeper = sizing.read_xlat(case("mantx_xlat.spice"))
    for got, want in zip(list(pairs) + [keeper], list(want_pairs) + [want_keeper]):
        assert (got.pd.wl, got.hold.wl, got.on.wl) == (want.pd.wl, want.hold.wl, want.on.wl)
