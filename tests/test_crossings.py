"""mantx.crossings: figures read from the run folders, and each crossing's command."""

from mantx import crossings


def _run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_figures_over_samples_keep_least_and_largest(tmp_path):
    _run(tmp_path / "flip" / "ss_cold_sample_1", "post.log", "# note\nflip_slowest_ns = 5.4\nok = 1\n")
    _run(tmp_path / "flip" / "ss_cold_sample_2", "post.log", "flip_slowest_ns = 3.1\nok = 0\n")
    figures, runs = crossings.read_figures(str(tmp_path), "flip")
    assert runs == 2
    assert sorted(figures["flip_slowest_ns"]) == [3.1, 5.4]
    text = crossings.summary(figures)
    assert "flip_slowest_ns = 3.1..5.4 (2 runs)" in text
    assert "ok = 0..1 (2 runs)" in text


def test_command_bench_log_and_deck_log_are_both_read(tmp_path):
    _run(tmp_path / "sizing" / "ff", "command.log", "xlat_margin = 10.48\n")
    _run(tmp_path / "sizing" / "ff", "run.log", "hs_eq1_margin = 1.5e+01\ngarbled = 1.2.3\n")
    figures, _ = crossings.read_figures(str(tmp_path), "sizing")
    assert figures == {"xlat_margin": [10.48], "hs_eq1_margin": [15.0]}


def test_missing_bench_folder_gives_no_figure(tmp_path):
    assert crossings.read_figures(str(tmp_path), "pulse") == ({}, 0)


def test_command_sets_each_crossing_parameter():
    cmd = crossings.command("flip", "ss_cold", {"vl": 3.135, "vfloat": 3.465}, "out", 2)
    assert cmd[:5] == ["signoff", "sim", crossings.CONFIG, "flip", "--corner"]
    assert cmd[cmd.index("--corner") + 1] == "ss_cold"
    pairs = [cmd[i + 1] for i, word in enumerate(cmd) if word == "--at"]
    assert pairs == ["vl=3.135", "vfloat=3.465"]
