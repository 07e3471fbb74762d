import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net:_1203_ net:_1388_
\tbbox = ( 12.3, 4.05 ) - ( 12.34, 4.068 ) on Layer M2
"""


@pytest.fixture
def report():
    return (CASES / "flow_sta_slow.rpt").read_text()


@pytest.fixture
def route_log():
    return (CASES / "flow_route.log").read_text()


# CORNER REPORT

def test_slacks_in_ns_from_ps(report):
    figures = flow.read_corner(report, "slow")
    assert figures["setup"] == pytest.approx(0.029588, abs=1e-9)
    assert figures["hold"] == pytest.approx(0.059989, abs=1e-9)
    assert figures["cells"] == 4498
    assert figures["cell_area"] == pytest.approx(514.38)
    assert figures["core_area"] == pytest.approx(1338.44)
    assert figures["electrical"] == 0


def test_negative_slack_keeps_its_sign(report):
    figures = flow.read_corner(report.replace("setup_slack 29.588", "setup_slack -13.500"), "slow")
    assert figures["setup"] == pytest.approx(-0.0135, abs=1e-9)


def test_time_unit_scales_the_slack(report):
    text = report.replace("time_unit_s 9.999999960041972e-13", "time_unit_s 1e-09")
    assert flow.read_corner(text, "slow")["setup"] == pytest.approx(29.588)


def test_electrical_violations_are_counted(report):
    lines = ("max slew\n\nPin   Limit   Slew   Slack\n"
             "_0412_/Y   320.00   344.10   -24.10 (VIOLATED)\n"
             "_0977_/Y   320.00   331.70   -11.70 (VIOLATED)\n")
    text = report.replace("== electrical\n", "== electrical\n" + lines)
    assert flow.read_corner(text, "slow")["electrical"] == 2


def test_report_of_the_other_corner_fails(report):
    with pytest.raises(flow.FlowError, match="written for corner slow"):
        flow.read_corner(report, "fast")


@pytest.mark.parametrize("section", ["check_setup", "setup", "hold", "electrical", "figures"])
def test_missing_section_fails(report, section):
    with pytest.raises(flow.FlowError, match=f"no {section} section"):
        flow.read_corner(report.replace(f"== {section}\n", ""), "slow")


def test_repeated_section_fails(report):
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_corner(report + "== hold\n", "slow")


def test_constraint_warning_fails(report):
    text = report.replace("== check_setup\n", "== check_setup\nWarning: There are 2 unclocked register/latch pins.\n")
    with pytest.raises(flow.FlowError, match="not clean"):
        flow.read_corner(text, "slow")


@pytest.mark.parametrize("old, new", [
    ("setup_slack 29.588", "setup_slack 29.5x8"),
    ("hold_slack 59.989", "hold_slack"),
    ("cells 4498", "cells 4498 4498"),
    ("cells 4498", "cells 4498.5"),
])
def test_garbled_figure_fails(report, old, new):
    with pytest.raises(flow.FlowError):
        flow.read_corner(report.replace(old, new), "slow")


def test_missing_figure_fails(report):
    with pytest.raises(flow.FlowError, match="lacks hold_slack"):
        flow.read_corner(report.replace("hold_slack 59.989\n", ""), "slow")


def test_repeated_figure_fails(report):
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.read_corner(report + "cells 12\n", "slow")


@pytest.mark.parametrize("slack", ["INF", "-inf", "1e+30"])
def test_untimed_design_fails(report, slack):
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.read_corner(report.replace("setup_slack 29.588", f"setup_slack {slack}"), "slow")


def test_cells_outside_the_core_fail(report):
    with pytest.raises(flow.FlowError, match="in a core of"):
        flow.read_corner(report.replace("core_area_um2 1338.44", "core_area_um2 400.00"), "slow")


# WORST OF THE CORNERS

def test_worst_slack_in_both_orders():
    slow = {"setup": 0.030, "hold": 0.060}
    fast = {"setup": 0.231, "hold": 0.022}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(corners) == {"setup": 0.030, "hold": 0.022}


def test_worst_keeps_a_negative_slack():
    corners = {"slow": {"setup": -0.012, "hold": 0.060}, "fast": {"setup": 0.231, "hold": -0.004}}
    assert flow.worst(corners) == {"setup": -0.012, "hold": -0.004}


# ROUTE VIOLATIONS

def test_clean_route_has_no_violation(route_log):
    assert flow.read_violations(route_log, "") == 0


def test_last_pass_count_is_taken(route_log):
    stopped = route_log.split("[INFO DRT-0195] Start 1st")[0] + "[INFO DRT-0198] Complete detail routing.\n"
    assert "Number of violations = 481." in stopped
    assert flow.read_violations(stopped, VIOLATION * 481) == 481


def test_log_without_a_count_fails(route_log):
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.read_violations(route_log.replace("DRT-0199", "DRT-0000"), "")


def test_unfinished_route_fails(route_log):
    with pytest.raises(flow.FlowError, match="routing complete"):
        flow.read_violations(route_log.replace("[INFO DRT-0198] Complete detail routing.", ""), "")


def test_log_and_report_must_agree(route_log):
    with pytest.raises(flow.FlowError, match="logged 0 violations and reported 2"):
        flow.read_violations(route_log, VIOLATION * 2)
