# ------------------------------------------------------------------------------
# test_encoder_flow.py
# Figures of the encoder flow's reports
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import encoder_flow  # noqa: E402
from eda import ToolError  # noqa: E402

CASES     = Path(__file__).resolve().parent / "cases"
REPORT    = (CASES / "encoder_flow_report.txt").read_text()
ROUTE_LOG = (CASES / "encoder_route.log").read_text()


def report(setup_slow="0.3827", hold_slow="0.2577", setup_fast="1.4599", hold_fast="0.1601", markers="0"):
    return (REPORT.replace("slack setup slow 0.3827", f"slack setup slow {setup_slow}")
                  .replace("slack hold slow 0.2577", f"slack hold slow {hold_slow}")
                  .replace("slack setup fast 1.4599", f"slack setup fast {setup_fast}")
                  .replace("slack hold fast 0.1601", f"slack hold fast {hold_fast}")
                  .replace("markers 0", f"markers {markers}"))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_recorded_run():
    result = encoder_flow.figures(REPORT, ROUTE_LOG)
    assert result["setup_slack_ns"] == 0.3827
    assert result["hold_slack_ns"] == 0.1601
    assert result["route_violations"] == 0
    assert result["setup_slack_fast_ns"] == 1.4599
    assert result["hold_slack_slow_ns"] == 0.2577


def test_last_router_iteration_counts():
    # 8 and 4 violations in earlier iterations, none at the end
    assert encoder_flow.route_violations(ROUTE_LOG) == 0
    assert encoder_flow.route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n") == 2


def test_negative_slack_is_kept():
    result = encoder_flow.figures(report(setup_slow="-0.2500", hold_fast="-0.0100"), ROUTE_LOG)
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.01


# ------------------------------------------------------------------------------
# Worst of unequal values, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst", [("0.2", "0.7", 0.2), ("0.7", "0.2", 0.2)])
def test_worst_setup_corner(slow, fast, worst):
    result = encoder_flow.figures(report(setup_slow=slow, setup_fast=fast), ROUTE_LOG)
    assert result["setup_slack_ns"] == worst


@pytest.mark.parametrize("slow, fast, worst", [("0.05", "0.3", 0.05), ("0.3", "0.05", 0.05)])
def test_worst_hold_corner(slow, fast, worst):
    result = encoder_flow.figures(report(hold_slow=slow, hold_fast=fast), ROUTE_LOG)
    assert result["hold_slack_ns"] == worst


@pytest.mark.parametrize("markers, last, worst", [(3, 0, 3), (0, 3, 3)])
def test_markers_against_router_log(markers, last, worst):
    log = ROUTE_LOG + f"[INFO DRT-0199]   Number of violations = {last}.\n"
    assert encoder_flow.figures(report(markers=markers), log)["route_violations"] == worst


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["slack setup slow", "slack hold fast", "markers"])
def test_missing_line(line):
    text = "\n".join(row for row in REPORT.splitlines() if not row.startswith(line))
    with pytest.raises(ToolError):
        encoder_flow.figures(text, ROUTE_LOG)


@pytest.mark.parametrize("changes", [{"setup_slow": "abc"}, {"hold_fast": "nan"}, {"setup_fast": "1e+30"},
                                     {"hold_slow": "INF"}, {"markers": "-1"}, {"markers": "two"}])
def test_garbled_value(changes):
    with pytest.raises(ToolError):
        encoder_flow.figures(report(**changes), ROUTE_LOG)


def test_repeated_line():
    with pytest.raises(ToolError):
        encoder_flow.figures(REPORT + "slack setup slow 0.5000\n", ROUTE_LOG)


def test_unknown_corner():
    with pytest.raises(ToolError):
        encoder_flow.figures(REPORT + "slack setup typical 0.5000\n", ROUTE_LOG)


def test_route_log_without_count():
    log = "\n".join(row for row in ROUTE_LOG.splitlines() if "DRT-0199" not in row)
    with pytest.raises(ToolError):
        encoder_flow.figures(REPORT, log)


def test_empty_report():
    with pytest.raises(ToolError):
        encoder_flow.figures("", ROUTE_LOG)
