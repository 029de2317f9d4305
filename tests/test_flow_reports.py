import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow_reports  # noqa: E402
from flow_reports import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def without_section(text, name):
    start = text.index(f"== {name} ==")
    end = text.find("\n== ", start + 1)
    return text[:start] + ("" if end < 0 else text[end + 1:])


# slack

def test_setup_and_hold_slack_read_exactly():
    slow = case("flow_timing_slow.log")
    assert flow_reports.worst_slack(slow, "setup") == 0.3817
    assert flow_reports.worst_slack(slow, "hold") == 0.3069
    fast = case("flow_timing_fast.log")
    assert flow_reports.worst_slack(fast, "setup") == 1.8791
    assert flow_reports.worst_slack(fast, "hold") == 0.0941


def test_negative_slack_stays_negative():
    assert flow_reports.worst_slack(case("flow_timing_negative.log"), "setup") == -0.6483


def test_setup_is_not_read_from_the_hold_section():
    text = case("flow_timing_slow.log").replace("worst slack max 0.3817", "")
    with pytest.raises(ReportError, match="setup"):
        flow_reports.worst_slack(text, "setup")


@pytest.mark.parametrize("name", ["setup", "hold", "cells"])
def test_missing_section_fails(name):
    text = without_section(case("flow_timing_slow.log"), name)
    with pytest.raises(ReportError, match=name):
        if name == "cells":
            flow_reports.cell_usage(text)
        else:
            flow_reports.worst_slack(text, name)


@pytest.mark.parametrize("garbled", ["0.38l7", "--0.3817", "nan", "INF", ""])
def test_garbled_slack_fails(garbled):
    text = case("flow_timing_slow.log").replace("worst slack max 0.3817", f"worst slack max {garbled}")
    with pytest.raises(ReportError):
        flow_reports.worst_slack(text, "setup")


# worst of the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    slack = {"slow": flow_reports.worst_slack(case("flow_timing_slow.log"), "hold"),
             "fast": flow_reports.worst_slack(case("flow_timing_fast.log"), "hold")}
    assert flow_reports.worst({corner: slack[corner] for corner in order}) == ("fast", 0.0941)
    setup = {"slow": flow_reports.worst_slack(case("flow_timing_negative.log"), "setup"),
             "fast": flow_reports.worst_slack(case("flow_timing_fast.log"), "setup")}
    assert flow_reports.worst({corner: setup[corner] for corner in order}) == ("slow", -0.6483)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_reports.worst({})


# constraints

def test_clean_constraints_have_no_warnings():
    assert flow_reports.constraint_warnings(case("flow_timing_slow.log")) == []


def test_unconstrained_endpoint_is_reported():
    warnings = flow_reports.constraint_warnings(case("flow_timing_unconstrained.log"))
    assert "Warning: There is 1 unconstrained endpoint." in warnings


# cells

def test_cells_and_area_leave_fill_out():
    cells, area = flow_reports.cell_usage(case("flow_timing_slow.log"))
    assert cells == 7019 - 5930
    assert area == pytest.approx(37568.97 - 20905.52, abs=1e-6)
    assert flow_reports.utilisation(case("flow_timing_slow.log")) == 44


def test_garbled_cell_count_fails():
    text = case("flow_timing_slow.log").replace("Fill cell                              5930", "Fill cell                              59x0")
    with pytest.raises(ReportError):
        flow_reports.cell_usage(text)


def test_missing_total_fails():
    text = "\n".join(line for line in case("flow_timing_slow.log").splitlines() if "Total" not in line)
    with pytest.raises(ReportError, match="Total"):
        flow_reports.cell_usage(text)


# routing

def test_clean_route_reads_the_last_count():
    assert flow_reports.route_violations(case("flow_route_clean.log")) == 0


def test_route_with_violations_left():
    assert flow_reports.route_violations(case("flow_route_violations.log")) == 126


def test_unfinished_route_fails():
    text = case("flow_route_violations.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ReportError, match="never completed"):
        flow_reports.route_violations(text)


def test_garbled_violation_count_fails():
    text = case("flow_route_violations.log").replace("Number of violations = 126.", "Number of violations = 1z6.")
    with pytest.raises(ReportError):
        flow_reports.route_violations(text)


def test_route_without_counts_fails():
    text = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no violation count"):
        flow_reports.route_violations(text)
