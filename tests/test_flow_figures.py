# ------------------------------------------------------------------
# test_flow_figures.py  Known answers for the flow bench's figures
# ------------------------------------------------------------------

import json
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


def corner(name, setup, hold):
    return {"corner": name, "setup_ws": setup, "hold_ws": hold}


def known_figures():
    return flow_figures.figures(
        flow_figures.load(case("flow_metrics_route.json")),
        flow_figures.load(case("flow_metrics_final.json")),
        [flow_figures.load(case("flow_corner_slow.json")),
         flow_figures.load(case("flow_corner_fast.json"))])


def test_known_metrics():
    result = known_figures()
    assert result["setup_slack_ns"] == pytest.approx(0.0875, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1383, abs=1e-6)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.0489, abs=1e-6)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.2081, abs=1e-6)
    assert result["violations"] == 2 + 1 + 4 + 8
    assert result["route_drc"] == 2
    assert result["core_area_um2"] == pytest.approx(2477.38)
    assert result["die_area_um2"] == pytest.approx(2836.63)
    assert result["std_cell_area_um2"] == pytest.approx(694.416)
    assert result["cell_count"] == 100


def test_printed_lines(capsys):
    code = flow_figures.main([
        "--route", case("flow_metrics_route.json"),
        "--final", case("flow_metrics_final.json"),
        "--corner", case("flow_corner_slow.json"),
        "--corner", case("flow_corner_fast.json")])
    assert code == 0
    printed = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.0875" in printed
    assert "hold_slack_ns = 0.1383" in printed
    assert "violations = 15" in printed
    assert "core_area_um2 = 2477.3800" in printed


def test_worst_corner_in_either_order():
    route = {"detailedroute__route__drc_errors": 0}
    final = flow_figures.load(case("flow_metrics_final.json"))

    slow_worse = [corner("slow", -0.020, 0.300), corner("fast", 0.900, 0.050)]
    result = flow_figures.figures(route, final, slow_worse)
    assert result["setup_slack_ns"] == pytest.approx(-0.020)
    assert result["hold_slack_ns"] == pytest.approx(0.050)

    fast_worse = [corner("slow", 0.400, -0.010), corner("fast", 0.150, 0.200)]
    result = flow_figures.figures(route, final, fast_worse)
    assert result["setup_slack_ns"] == pytest.approx(0.150)
    assert result["hold_slack_ns"] == pytest.approx(-0.010)

    result = flow_figures.figures(route, final, list(reversed(fast_worse)))
    assert result["setup_slack_ns"] == pytest.approx(0.150)
    assert result["hold_slack_ns"] == pytest.approx(-0.010)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.load(str(tmp_path / "absent.json"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.load(case("flow_corner_garbled.json"))
    code = flow_figures.main([
        "--route", case("flow_metrics_route.json"),
        "--final", case("flow_metrics_final.json"),
        "--corner", case("flow_corner_garbled.json")])
    assert code != 0


@pytest.mark.parametrize("value", [None, "N/A", "0.1", float("nan"), 1e30, True])
def test_unreadable_slack_fails(value):
    route = {"detailedroute__route__drc_errors": 0}
    final = flow_figures.load(case("flow_metrics_final.json"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route, final, [corner("slow", value, 0.1)])


@pytest.mark.parametrize("key", ["finish__timing__drv__max_cap",
                                 "finish__design__core__area"])
def test_missing_metric_fails(tmp_path, key):
    final = flow_figures.load(case("flow_metrics_final.json"))
    del final[key]
    path = tmp_path / "final.json"
    path.write_text(json.dumps(final))
    code = flow_figures.main([
        "--route", case("flow_metrics_route.json"),
        "--final", str(path),
        "--corner", case("flow_corner_slow.json")])
    assert code != 0


def test_corners_are_needed_and_named_once():
    route = {"detailedroute__route__drc_errors": 0}
    final = flow_figures.load(case("flow_metrics_final.json"))
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route, final, [])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures(route, final, [corner("slow", 0.1, 0.1),
                                            corner("slow", 0.2, 0.2)])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.figures({"detailedroute__route__drc_errors": -1}, final,
                             [corner("slow", 0.1, 0.1)])
