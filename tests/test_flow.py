"""mantx.flow: the four slacks and the router's last violation count; missing or garbled lines fail."""

import pytest

from mantx import flow

SLACK_LOG = """read_db 6_final.odb
setup_slack_slow_ns = 5.9081
hold_slack_slow_ns = 0.6290
setup_slack_fast_ns = 7.1594
hold_slack_fast_ns = -0.0150
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
"""


def test_slacks_read_by_corner():
    slacks = flow.read_slacks(SLACK_LOG)
    assert slacks == {"setup_slack_slow_ns": 5.9081, "hold_slack_slow_ns": 0.629,
                      "setup_slack_fast_ns": 7.1594, "hold_slack_fast_ns": -0.015}


def test_missing_slack_fails():
    for name in ("setup_slack_slow_ns", "hold_slack_fast_ns"):
        text = "\n".join(l for l in SLACK_LOG.splitlines() if not l.startswith(name))
        with pytest.raises(flow.FlowError, match="%s missing" % name):
            flow.read_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.read_slacks(SLACK_LOG.replace("0.6290", "INF?"))
    # an unconstrained check reads as a huge slack, not a met one
    with pytest.raises(flow.FlowError, match="not a slack"):
        flow.read_slacks(SLACK_LOG.replace("0.6290", "1.0e30"))


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_slacks(SLACK_LOG + "hold_slack_slow_ns = 0.7\n")


def test_last_violation_count_taken():
    assert flow.read_violations(ROUTE_LOG) == 0
    assert flow.read_violations(ROUTE_LOG.rsplit("[INFO DRT-0195]", 1)[0]) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_every_design_configured():
    for design, files in flow.DESIGNS.items():
        assert files["config"].is_file() and files["sdc"].is_file(), design
        config = files["config"].read_text()
        assert "DESIGN_NAME     = %s" % files["name"] in config
        # the flow and the slack session time the same constraints
        assert "$(MANTX_ROOT)/%s" % files["sdc"].relative_to(flow.ROOT) in config


def test_work_folder_per_design():
    assert flow.work_folder("seq") == flow.ROOT / "build" / "flow" / "mantx_seq"
    assert flow.work_folder("beam") == flow.ROOT / "build" / "flow" / "mantx_beam"


def test_slack_script_reads_the_design_constraints():
    assert "read_sdc $::env(MANTX_SDC)" in flow.SLACK_SCRIPT.read_text()


def test_beam_constraints_as_the_sequencer():
    seq_sdc = flow.DESIGNS["seq"]["sdc"].read_text()
    beam_sdc = flow.DESIGNS["beam"]["sdc"].read_text()
    for line in seq_sdc.splitlines():
        if line.startswith(("create_clock", "set_clock_uncertainty", "set_timing_derate", "set_load",
                            "set_output_delay", "set_input_delay", "set_max_delay", "set_false_path")):
            assert line in beam_sdc, line


def test_seq_is_the_default_design(monkeypatch):
    chosen = []
    monkeypatch.setattr(flow, "run", lambda design="seq": chosen.append(design))
    flow.main([])
    flow.main(["--design", "beam"])
    assert chosen == ["seq", "beam"]


def test_unknown_design_refused():
    with pytest.raises(SystemExit) as stop:
        flow.main(["--design", "array"])
    assert stop.value.code == 2


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME is not set"):
        flow.run("beam")
