"""mantx.array_model: options, the corner's header, folders, post.log and the comparison, record figures."""

import re

import numpy as np
import pytest

from conftest import ROOT
from mantx import array, array_model, waves
from mantx.raw import MeasureError

NS = 1e-9
HEADER = """* tt
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.option seed=1
.temp 27
.param vdd=1.8
.param vddh=9.0
.param vl=3.3
.param vfloat=3.3
"""
POST_LOG = """# array: 4 channels, output edges after 150 ns
delay_max_ns = 3.5597
skew_ns = 0.0241
# 12 events; worst dip on vddh4 - vfh4 at the event of 1725.2276 ns (3.3000 V before)
dip_mv = 127.8323
ok = 1
"""


def _settings(*argv):
    return array_model.settings(array_model.parser().parse_args(list(argv)))


def _fit(folder, header=HEADER):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "mantx_model.inc").write_text(".model mantx_model mantx_driver\n")
    (folder / "mantx_driver.osdi").write_bytes(b"\0")
    return folder


def _edges(starts, delay=3 * NS):
    """Output edges of one channel: a fall at each start and a rise 280 ns after it."""
    out = []
    for s in starts:
        out.append(waves.Edge("fall", s, s + delay, s + delay + NS, s + delay - NS))
        out.append(waves.Edge("rise", s + 280 * NS, s + 280 * NS + delay, s + 279 * NS + delay, s + 281 * NS + delay))
    return out


# options

def test_the_defaults_are_the_array_bench_windows():
    bursts, quiet, start = _settings()
    windows = [value for b in bursts for value in (b.t0, b.t1, b.step)]
    assert windows == pytest.approx([200 * NS, 800 * NS, 10 * NS, 820 * NS, 1250 * NS, 0, 2900 * NS, 3400 * NS, 0])
    assert quiet == (4, pytest.approx(2950 * NS), pytest.approx(3400 * NS))
    assert start == pytest.approx(150 * NS)


def test_given_windows_replace_the_defaults():
    bursts, quiet, _ = _settings("--burst", "0.3u:1u:5n", "--quiet", "2:1u:2u")
    assert len(bursts) == 1 and bursts[0].step == pytest.approx(5 * NS)
    assert quiet[0] == 2


def test_a_quiet_channel_beyond_the_four_is_refused():
    with pytest.raises(MeasureError, match="channel 5"):
        _settings("--quiet", "5:1u:2u")


def test_a_backward_window_is_refused():
    with pytest.raises(MeasureError):
        _settings("--burst", "1.4u:0.25u:10n")


def test_the_help_says_how_to_call_it():
    text = array_model.parser().format_help()
    assert "python3 -m mantx.array_model" in text and "--transistors" in text and "--fit" in text


# the corner's header

def test_the_header_gives_the_rails_and_the_corner_lines(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    lines = array_model.corner_lines(str(path), "tt")
    assert ".temp 27" in lines and not any(".include" in ln for ln in lines)
    assert array_model.corner_values(lines) == {"vdd": 1.8, "vddh": 9.0, "vl": 3.3}


def test_a_header_of_another_corner_is_refused(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("* tt", "* ff"))
    with pytest.raises(MeasureError, match="not the header of corner tt"):
        array_model.corner_lines(str(path), "tt")


def test_a_missing_rail_is_refused():
    with pytest.raises(MeasureError, match="vddh"):
        array_model.corner_values([".temp 27", ".param vdd=1.8 vl=3.3"])


# folders

def test_a_fit_is_found_in_its_run_folder_or_its_corner_folder(tmp_path):
    corner = _fit(tmp_path / "fit" / "spec" / "model" / "tt")
    assert array_model.fit_folder(str(tmp_path / "fit"), "tt") == str(corner)
    assert array_model.fit_folder(str(corner), "tt") == str(corner)


def test_a_fit_without_its_osdi_is_refused(tmp_path):
    corner = _fit(tmp_path / "fit")
    (corner / "mantx_driver.osdi").unlink()
    with pytest.raises(MeasureError, match="no model run"):
        array_model.fit_folder(str(corner), "tt")


def test_the_transistor_folder_needs_a_post_log(tmp_path):
    folder = tmp_path / "run" / "spec" / "array" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasureError, match="no post.log"):
        array_model.transistor_folder(str(tmp_path / "run"), "tt")
    (folder / "post.log").write_text(POST_LOG)
    assert array_model.transistor_folder(str(tmp_path / "run"), "tt") == str(folder)


def test_the_decks_name_the_wrappers_compiled_into_the_run_folder(tmp_path):
    for deck, wrapper in (("array.sp", "mantx_beam_array.vvp"), ("array_burst.sp", "mantx_beam_burst.vvp")):
        text = array_model.cosim_paths((ROOT / "benches" / "model" / deck).read_text(), str(tmp_path))
        assert 'sim_args=["%s"]' % (tmp_path / wrapper) in text


def _stimulus(path):
    """A deck's VDDH and VL feeds, rail segments, stimulus, bridges, CMUT and tran line, without comments
    and paths."""
    first = re.compile(r"V(vddh|vl|clk|gclk|rst|tx|arm|steer|quiet)|R(vddh|vl|b\w+|gclk|hs\d|ls\d)|A\w+|\+|\.model|\.param|"
                       r"\.subckt|C0|Rm|Lm|Cm|\.ends|Xload\d|tran", re.I)
    lines = [re.sub(r"sim_args=\S+", "", ln).strip() for ln in path.read_text().splitlines()]
    return [ln for ln in lines if ln and first.fullmatch(ln.split()[0])]


def test_the_model_deck_has_the_array_bench_stimulus():
    assert _stimulus(ROOT / "benches" / "model" / "array.sp") == _stimulus(ROOT / "benches" / "array.sp")


def test_a_deck_without_its_wrapper_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="d_cosim wrapper"):
        array_model.cosim_paths('sim_args=["$ROOT/build/cosim/x.vvp"]', str(tmp_path))


# post.log and the comparison

def test_post_log_figures_are_read(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST_LOG)
    figures = array_model.read_figures(str(path))
    assert array_model.figure(figures, "skew_ns", "post.log") == pytest.approx(0.0241)
    assert "# array" not in "".join(figures)


def test_a_post_log_without_skew_stops(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(POST_LOG.replace("skew_ns", "spread_ns"))
    with pytest.raises(MeasureError, match="prints no skew_ns"):
        array_model.figure(array_model.read_figures(str(path)), "skew_ns", str(path))


def test_a_skew_that_is_not_a_number_stops():
    for value in ("nan", "n/a"):
        with pytest.raises(MeasureError):
            array_model.figure({"skew_ns": value}, "skew_ns", "post.log")


def test_the_comparison_is_model_less_transistors_in_ns():
    model, transistors, difference = array_model.compare(0.0089 * NS, 0.0241)
    assert model == pytest.approx(0.0089) and transistors == pytest.approx(0.0241)
    assert difference == pytest.approx(-0.0152)


def test_a_negative_transistor_skew_is_refused():
    with pytest.raises(MeasureError):
        array_model.compare(0.01 * NS, -0.01)


def _main(tmp_path, monkeypatch, *argv):
    """main() on a stand-in fit, with the compiles and the runs replaced by fixed figures."""
    _fit(tmp_path / "fit")
    monkeypatch.setattr(array_model, "compile_cosim", lambda root, out: None)

    def array_run(run, out, bursts, quiet, start):
        out.fig("skew_ns", 0.0089)
        return 0.0089 * NS

    monkeypatch.setattr(array_model, "array_run", array_run)
    monkeypatch.setattr(array_model, "record_run", lambda run, out, start: out.fig("record_skew_ns", 0.0091))
    return array_model.main(["--fit", str(tmp_path / "fit"), "--out", str(tmp_path / "out"), "--root", str(ROOT)]
                            + list(argv))


def test_without_transistors_the_comparison_is_said_not_made(tmp_path, monkeypatch, capsys):
    assert _main(tmp_path, monkeypatch) == 0
    text = capsys.readouterr().out
    assert "comparison with the transistors not made" in text
    assert "transistor_skew_ns" not in text and "skew_difference_ns" not in text
    assert "record_skew_ns = 0.0091" in (tmp_path / "out" / "run.log").read_text()


def test_with_transistors_both_skews_and_their_difference_are_printed(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "arr" / "spec" / "array" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(POST_LOG)
    assert _main(tmp_path, monkeypatch, "--transistors", str(tmp_path / "arr")) == 0
    text = capsys.readouterr().out
    assert "skew_ns = 0.0089" in text and "transistor_skew_ns = 0.0241" in text
    assert "skew_difference_ns = -0.0152" in text


def test_a_missing_fit_stops_the_run(tmp_path, capsys):
    code = array_model.main(["--fit", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--root", str(ROOT)])
    assert code == 1
    assert "no model run" in capsys.readouterr().err


def test_a_missing_transistor_folder_stops_the_run_before_any_fit(tmp_path, capsys):
    code = array_model.main(["--transistors", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                             "--root", str(ROOT)])
    assert code == 1
    assert "no post.log" in capsys.readouterr().err


# record figures

def test_channel_skew_is_the_spacing_against_the_step():
    starts = [1000 * NS + k * 1120 * NS for k in range(3)]
    edges = {k: _edges([s + 10 * NS * (k - 1) for s in starts]) for k in range(1, 5)}
    edges[3][4].t50 += 0.2 * NS
    assert array_model.channel_skew(edges, 3, 1, 10 * NS) == pytest.approx(0.2 * NS)
    assert array_model.channel_skew(edges, 2, 1, 10 * NS) == pytest.approx(0.0, abs=1e-15)
    worst, faults = array.skew(edges, [array.Burst(900 * NS, 5000 * NS, 10 * NS)], None, 4)
    assert faults == [] and worst == pytest.approx(0.2 * NS)


def test_channel_skew_needs_equal_edge_counts():
    edges = {1: _edges([1000 * NS, 2120 * NS]), 2: _edges([1010 * NS])}
    with pytest.raises(MeasureError, match="output edges"):
        array_model.channel_skew(edges, 2, 1, 10 * NS)


def test_excursion_is_read_from_the_rail_value_before_the_burst():
    t = np.linspace(0, 1000 * NS, 1001)
    v = np.full_like(t, 9.0)
    v[(t > 400 * NS) & (t < 410 * NS)] = 8.96
    v[(t > 600 * NS) & (t < 610 * NS)] = 9.002
    droop, lift = array_model.excursion(t, v, 300 * NS)
    assert droop == pytest.approx(0.04) and lift == pytest.approx(0.002)
