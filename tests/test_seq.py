"""mantx.seq: figure lines read once each as counts; missing, garbled and tool errors fail."""

from pathlib import Path

import pytest

from mantx import seq

RUN = """seq_bench: mantx_seq against its reference model, seed 1801
seq_bench: random: 1022317 checks, 3 failures so far
checks = 1022326
failures = 3
benches/seq/mantx_seq_tb.sv:318: $finish called at 1512787500 (1ps)
"""


def test_counts_read():
    assert seq.read_figures(RUN, ["checks", "failures"]) == {"checks": 1022326, "failures": 3}


def test_missing_figure_fails():
    with pytest.raises(seq.SeqError, match="failures missing"):
        seq.read_figures(RUN.replace("failures = 3\n", ""), ["checks", "failures"])


def test_garbled_figure_fails():
    for bad in ("failures = x", "failures = 3.5", "failures = -1", "failures = "):
        with pytest.raises(seq.SeqError, match="not a count"):
            seq.read_figures(RUN.replace("failures = 3", bad), ["checks", "failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(seq.SeqError, match="twice"):
        seq.read_figures(RUN + "failures = 0\n", ["checks", "failures"])


def test_simulator_error_fails():
    with pytest.raises(seq.SeqError, match="simulator error"):
        seq.read_figures("VVP error: out of memory\n" + RUN, ["checks", "failures"])


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    monkeypatch.setattr(seq, "ROOT", Path("/"))
    with pytest.raises(seq.SeqError, match="iverilog failed"):
        seq.simulate("broken", [str(broken)], tmp_path)


BEAM_RUN = """beam_bench: mantx_beam (N = 4) against its reference model, seed 2207
beam_bench: random steps: 3251477 checks, 0 failures so far
checks = 3251484
failures = 0
"""

BEAM_RESET = """beam_reset: mantx_beam (N = 4) from power-up, every flip-flop and input unknown
beam_reset: 517 checks
reset_unknowns = 0
"""


def fake_runs(monkeypatch, outputs):
    """Stand in for Icarus: each run's name gives its output; returns the names and sources run."""
    calls = []

    def simulate(name, sources, work):
        calls.append((name, list(sources)))
        return outputs[name]

    monkeypatch.setattr(seq, "simulate", simulate)
    return calls


def test_every_design_source_exists():
    for design, sources in seq.DESIGNS.items():
        for path in sources["rtl"] + sources["bench"] + sources["reset_test"]:
            assert (seq.ROOT / path).is_file(), "%s: %s missing" % (design, path)


def test_beam_runs_its_own_benches_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    calls = fake_runs(monkeypatch, {"beam_bench": BEAM_RUN, "beam_reset": BEAM_RESET})
    seq.run("beam")
    assert [name for name, _ in calls] == ["beam_bench", "beam_reset"]
    assert "rtl/mantx_beam.sv" in calls[0][1] and "benches/beam/mantx_beam_tb.sv" in calls[0][1]
    assert "benches/beam/mantx_beam_reset_tb.sv" in calls[1][1]
    out = capsys.readouterr().out
    assert "# beam_bench: random steps: 3251477 checks, 0 failures so far" in out
    assert out.splitlines()[-3:] == ["failures = 0", "checks = 3251484", "reset_unknowns = 0"]


def test_seq_is_the_default_design(monkeypatch):
    chosen = []
    monkeypatch.setattr(seq, "run", lambda design="seq": chosen.append(design))
    seq.main([])
    seq.main(["--design", "beam"])
    assert chosen == ["seq", "beam"]


def test_unknown_design_refused():
    with pytest.raises(SystemExit) as stop:
        seq.main(["--design", "array"])
    assert stop.value.code == 2


def test_beam_bench_with_too_few_checks_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # enough for the sequencer's bench, too few for the beamformer's
    short = BEAM_RUN.replace("checks = 3251484", "checks = 200000")
    fake_runs(monkeypatch, {"beam_bench": short, "beam_reset": BEAM_RESET})
    with pytest.raises(seq.SeqError, match="beam_bench made only 200000 checks"):
        seq.run("beam")


def test_beam_reset_without_its_check_count_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the sequencer's count line does not stand for the beamformer's
    fake_runs(monkeypatch, {"beam_bench": BEAM_RUN,
                            "beam_reset": BEAM_RESET.replace("beam_reset: 517", "seq_reset: 517")})
    with pytest.raises(seq.SeqError, match="beam_reset made too few checks"):
        seq.run("beam")


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {"beam_bench": BEAM_RUN.replace("failures = 0\n", ""), "beam_reset": BEAM_RESET})
    with pytest.raises(SystemExit) as stop:
        seq.main(["--design", "beam"])
    assert stop.value.code == 1
    assert "beam: failures missing" in capsys.readouterr().err
