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
