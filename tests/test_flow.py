# ============================================================================
# test_flow.py
# Violations and slack read from the flow's reports
# ============================================================================

import os
from pathlib import Path

import pytest

from rembric import flow

CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------


def test_last_pass_is_taken():
    assert flow.route_violations((CASES / "route_passes.log").read_text(), "") == 0


def test_last_pass_is_taken_when_it_is_the_larger():
    log = (CASES / "route_left.log").read_text()
    assert flow.route_violations(log, (CASES / "route_two.rpt").read_text()) == 2


def test_report_that_disagrees_fails():
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations((CASES / "route_passes.log").read_text(), (CASES / "route_two.rpt").read_text())


def test_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_garbled_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------


SLACK_LOG = ("[INFO ODB-0227] LEF file\nsetup_slack_ns = 19.9814\nhold_slack_ns = -0.0412\n"
             "recovery_slack_ns = 499.5684\nremoval_slack_ns = 0.3884\nreset_bound_slack_ns = 19.9814\n")


def test_slack_known_answer():
    assert flow.slacks(SLACK_LOG) == {"setup_slack_ns": 19.9814, "hold_slack_ns": -0.0412,
                                      "recovery_slack_ns": 499.5684, "removal_slack_ns": 0.3884,
                                      "reset_bound_slack_ns": 19.9814}


@pytest.mark.parametrize("name", flow.SLACKS)
def test_missing_slack_fails(name):
    text = "\n".join(line for line in SLACK_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(flow.FlowError, match=name):
        flow.slacks(text)


@pytest.mark.parametrize("value", ["nan", "inf", "-INF", "1e30", "x", "none"])
def test_untimed_or_garbled_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.slacks(SLACK_LOG.replace("removal_slack_ns = 0.3884", f"removal_slack_ns = {value}"))


def test_slack_printed_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.slacks(SLACK_LOG + "hold_slack_ns = 0.1\n")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------


def test_corners_take_their_own_liberty():
    files = flow.liberty_files(dict(os.environ))
    assert Path(files["slow"]).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    assert Path(files["fast"]).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
