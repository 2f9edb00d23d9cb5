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
