import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import pll_flow
from pll_flow import FlowError


# ROUTING REPORT

def test_violations_counted_from_the_report():
    report = (CASES / "flow_route_drc.rpt").read_text()
    log = (CASES / "flow_route.log").read_text()
    assert pll_flow.route_violations(report, log) == 3


def test_clean_routing_gives_zero():
    assert pll_flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_report_disagreeing_with_the_router_fails():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(FlowError, match="counted 0"):
        pll_flow.route_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_report_fails():
    report = (CASES / "flow_route_drc.rpt").read_text().replace("violation type:", "violation tpye:", 1)
    with pytest.raises(FlowError, match="unexpected line"):
        pll_flow.route_violations(report, (CASES / "flow_route.log").read_text())


def test_router_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        pll_flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        pll_flow.read(tmp_path / "5_route_drc.rpt")


# TIMING LOG

def test_timing_figures():
    figures = pll_flow.timing_figures((CASES / "flow_timing_slow.log").read_text())
    assert figures == {"setup_slack_ns": pytest.approx(0.9753, abs=1e-6), "hold_slack_ns": pytest.approx(0.2148, abs=1e-6),
                       "cell_count": 1898, "core_area_um2": pytest.approx(72655.8)}


def test_negative_slack_keeps_its_sign():
    text = (CASES / "flow_timing_slow.log").read_text().replace("worst slack min 0.2148", "worst slack min -0.0312")
    assert pll_flow.timing_figures(text)["hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.9753\n", ""),
    ("worst slack max 0.9753", "worst slack max INF"),
    ("worst slack min 0.2148", "worst slack min 1e+30"),
    ("cell_count = 1898\n", "cell_count = 1898\ncell_count = 1898\n"),
    ("core_area_um2 = 72655.8", "core_area_um2 = nan"),
])
def test_garbled_timing_log_fails(old, new):
    text = (CASES / "flow_timing_slow.log").read_text()
    assert old in text
    with pytest.raises(FlowError):
        pll_flow.timing_figures(text.replace(old, new))
