# ---------------------------------------------------------------------------
# test_flow_reports.py    Slack and violation counts of the decimator flow
# ---------------------------------------------------------------------------

import pytest

from vensig.bench.flow import route_violations, worst_slack
from vensig.wrdata import MeasureError

SLACK_LOG = """\
OpenROAD v2.0
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef
endpoints = 367
setup_slack_ns = 19.14136814341506
hold_slack_ns = 0.8719444302274214
Startpoint: q_low (input port clocked by clk_bit)
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def test_worst_slack_is_the_worse_of_setup_and_hold():
    assert worst_slack(SLACK_LOG) == pytest.approx(0.8719444)


def test_worst_slack_picks_setup_when_setup_is_worse():
    text = SLACK_LOG.replace("19.14136814341506", "0.25")
    assert worst_slack(text) == pytest.approx(0.25)


def test_negative_slack_keeps_its_sign():
    text = SLACK_LOG.replace("0.8719444302274214", "-0.125")
    assert worst_slack(text) == pytest.approx(-0.125)
    text = SLACK_LOG.replace("19.14136814341506", "-2.5")
    assert worst_slack(text) == pytest.approx(-2.5)


def test_unconstrained_slack_raises():
    text = SLACK_LOG.replace("19.14136814341506", "1e+30")
    with pytest.raises(MeasureError, match="no constrained path"):
        worst_slack(text)
    with pytest.raises(MeasureError, match="no constrained path"):
        worst_slack(SLACK_LOG.replace("0.8719444302274214", "inf"))


@pytest.mark.parametrize("text, message", [
    ("", "0 'endpoints' lines"),
    (SLACK_LOG.replace("hold_slack_ns = 0.8719444302274214\n", ""), "0 'hold_slack_ns'"),
    (SLACK_LOG + "setup_slack_ns = 3.0\n", "2 'setup_slack_ns'"),
    (SLACK_LOG.replace("19.14136814341506", "NaN ns"), "0 'setup_slack_ns'"),
    (SLACK_LOG.replace("19.14136814341506", "abc"), "setup_slack_ns reads 'abc'"),
    (SLACK_LOG.replace("endpoints = 367", "endpoints = 0"), "no timing endpoint"),
])
def test_garbled_or_missing_slack_raises(text, message):
    with pytest.raises(MeasureError, match=message):
        worst_slack(text)


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_last_violation_count_is_taken():
    assert route_violations(ROUTE_LOG) == 0
    assert route_violations(ROUTE_LOG.replace("= 0.", "= 7.")) == 7


def test_route_log_without_count_or_end_raises():
    with pytest.raises(MeasureError, match="no count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError, match="does not reach the end"):
        route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(MeasureError, match="no count"):
        route_violations("")
