"""mantx.raw: binary and ascii rawfiles, real and complex, several plots a file; names; bad files fail."""

import numpy as np
import pytest

from conftest import run_deck
from mantx.raw import MeasureError, canonical, find_plot, read_raw, transient, write_raw


def _plots():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    f = np.array([1e3, 1e6])
    return [("syn", "Transient Analysis", [("time", "time", t), ("v(out)", "voltage", [0.0, 1.0, -2.5, 9.0]),
                                            ("i(vvddh)", "current", [1e-6, -3e-6, 0.0, 2e-3])], False),
            ("probe x", "AC Analysis", [("frequency", "frequency", f),
                                        ("v(out)", "voltage", [1 + 2j, -3.5 - 0.25j])], True)]


@pytest.mark.parametrize("binary", [True, False])
def test_written_plots_read_back(tmp_path, binary):
    path = tmp_path / "x.raw"
    write_raw(path, _plots(), binary=binary)
    plots = read_raw(path)
    assert [p.plotname for p in plots] == ["Transient Analysis", "AC Analysis"]
    tr, ac = plots
    assert not tr.is_complex and ac.is_complex
    assert list(tr.vec("out")) == [0.0, 1.0, -2.5, 9.0]
    assert list(tr.vec("v(out)")) == [0.0, 1.0, -2.5, 9.0]
    assert list(tr.vec("vvddh#branch")) == [1e-6, -3e-6, 0.0, 2e-3]
    assert list(ac.vec("V(OUT)")) == [1 + 2j, -3.5 - 0.25j]
    assert ac.title == "probe x"
    assert find_plot(plots, "AC") is ac


def test_names_are_canonical():
    assert canonical("V(XDUT.GP)") == "xdut.gp"
    assert canonical("xdut.gp") == "xdut.gp"
    assert canonical("vvddh#branch") == canonical("I(vvddh)") == "i(vvddh)"


def test_ngspice_binary_and_ascii_agree_and_fit_the_rc(tmp_path):
    sdir = run_deck(tmp_path, "toy_formats.sp")
    b, a = read_raw(sdir / "rc_bin.raw"), read_raw(sdir / "rc_ascii.raw")
    assert [p.plotname for p in b] == [p.plotname for p in a] == ["Transient Analysis", "AC Analysis"]
    for pb, pa in zip(b, a):
        assert pb.names == pa.names
        for vb, va in zip(pb.data, pa.data):
            np.testing.assert_allclose(va, vb, rtol=1e-12, atol=1e-300)
    tr = transient(sdir / "rc_bin.raw")
    t = tr.vec("time")
    assert np.ptp(np.diff(t)) > 0                      # ngspice's steps are not uniform
    v = np.interp(2.001e-6, t, tr.vec("out"))           # 1 tau after the 1 us step (1 ns edge)
    assert v == pytest.approx(1 - np.exp(-(2.001e-6 - 1.0005e-6) / 1e-6), rel=2e-3)
    ac = b[1]
    f, h = ac.vec("frequency").real, ac.vec("out")
    np.testing.assert_allclose(h, 1 / (1 + 1j * f / (1 / (2 * np.pi * 1e-6))), rtol=1e-6)


def test_missing_vector_lists_what_there_is(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _plots())
    with pytest.raises(MeasureError, match=r"'v\(nope\)'.*it has: time, v\(out\), i\(vvddh\)"):
        read_raw(path)[0].vec("v(nope)")


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _plots())
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _plots()[:1], binary=False)
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_garbled_header_and_empty_file_fail(tmp_path):
    path = tmp_path / "x.raw"
    write_raw(path, _plots()[:1])
    data = path.read_bytes().replace(b"No. Points:", b"No Points?:")
    path.write_bytes(data)
    with pytest.raises(MeasureError, match="unparsed"):
        read_raw(path)
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="no plot"):
        read_raw(path)
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_transient_rejects_nan_and_time_going_back(tmp_path):
    path = tmp_path / "x.raw"
    t = np.array([0.0, 1e-9, 2e-9])
    write_raw(path, [("s", "Transient Analysis", [("time", "time", t), ("v(a)", "voltage", [0, np.nan, 1])], False)])
    with pytest.raises(MeasureError, match="nan"):
        transient(path)
    write_raw(path, [("s", "Transient Analysis", [("time", "time", t[::-1]), ("v(a)", "voltage", [0, 1, 1])], False)])
    with pytest.raises(MeasureError, match="does not rise"):
        transient(path)
