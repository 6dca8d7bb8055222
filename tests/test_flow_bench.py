from pathlib import Path

import pytest

from nutap.benches import flow

CASES = Path(__file__).parent / "cases"


def sample(name):
    return (CASES / name).read_text()


def swapped(text):
    lines = text.splitlines()
    corners = [line for line in lines if line.startswith("corner ")]
    others = [line for line in lines if not line.startswith("corner ")]
    return "\n".join(others + corners[::-1]) + "\n"


def test_known_report():
    figures = flow.read_figures(sample("flow_figures.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.1524)
    assert figures["hold_slack_ns"] == pytest.approx(0.0087)
    assert figures["power_mw"] == pytest.approx(3.12)
    assert figures["area_um2"] == pytest.approx(3811.274)
    assert figures["cells"] == 21456


def test_worst_corner_in_either_order():
    text = sample("flow_figures.rpt")
    for report in (text, swapped(text)):
        figures = flow.read_figures(report)
        assert figures["setup_slack_ns"] == pytest.approx(-0.1524)
        assert figures["hold_slack_ns"] == pytest.approx(0.0087)


def test_worst_setup_at_the_fast_corner():
    text = sample("flow_figures.rpt").replace("setup_ps 410.2", "setup_ps -301.0")
    for report in (text, swapped(text)):
        assert flow.read_figures(report)["setup_slack_ns"] == pytest.approx(-0.301)


def test_missing_corner_fails():
    text = "\n".join(line for line in sample("flow_figures.rpt").splitlines() if "corner fast" not in line)
    with pytest.raises(flow.FlowError):
        flow.read_figures(text)


def test_repeated_corner_fails():
    text = sample("flow_figures.rpt") + "corner fast setup_ps 1.0 hold_ps 1.0 power_w 1e-3\n"
    with pytest.raises(flow.FlowError):
        flow.read_figures(text)


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures(sample("flow_figures_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.read_figures(sample("flow_figures.rpt") + "worst slack -0.2\n")


def test_zero_power_fails():
    text = sample("flow_figures.rpt").replace("power_w 3.12e-03", "power_w 0.00e+00")
    with pytest.raises(flow.FlowError):
        flow.read_figures(text)


def test_unconstrained_slack_fails():
    text = sample("flow_figures.rpt").replace("hold_ps 8.7", "hold_ps 1e+30")
    with pytest.raises(flow.FlowError):
        flow.read_figures(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_figures("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_file(tmp_path / "6_figures.rpt", "the figure report")


def test_route_violations():
    assert flow.read_violations(sample("flow_route.json")) == 0
    text = sample("flow_route.json").replace('"detailedroute__route__drc_errors": 0',
                                              '"detailedroute__route__drc_errors": 7')
    assert flow.read_violations(text) == 7


def test_route_metrics_without_count_fail():
    text = sample("flow_route.json").replace("detailedroute__route__drc_errors", "detailedroute__route__wirelength_other")
    with pytest.raises(flow.FlowError):
        flow.read_violations(text)


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError):
        flow.read_violations(sample("flow_route.json")[:40])
