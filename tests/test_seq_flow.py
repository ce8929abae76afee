# ----------------------------------------------------------------------------
# test_seq_flow.py : reading the flow's route and slack metrics
# ----------------------------------------------------------------------------

import json

import pytest

from measure.data import MeasureError
from measure.seq_flow import corner_slacks, route_violations, worst


def write_metrics(folder, name, metrics):
    path = folder / name
    path.write_text(json.dumps(metrics))
    return path


def report(setup_slow=149.4, setup_fast=149.7, hold_slow=0.35, hold_fast=0.14):
    return {
        "finish__timing__setup__ws": min(setup_slow, setup_fast),
        "finish__timing__setup__ws__corner:slow": setup_slow,
        "finish__timing__setup__ws__corner:fast": setup_fast,
        "finish__timing__hold__ws__corner:slow": hold_slow,
        "finish__timing__hold__ws__corner:fast": hold_fast,
    }


# ------------------------------------------------------------------- routing --

def test_violations_read_from_last_pass(tmp_path):
    path = write_metrics(tmp_path, "5_2_route.json", {
        "detailedroute__route__drc_errors__iter:0": 11,
        "detailedroute__route__drc_errors__iter:1": 4,
        "detailedroute__route__drc_errors": 3,
    })
    assert route_violations(path) == 3


def test_clean_route_gives_zero(tmp_path):
    path = write_metrics(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors": 0})
    assert route_violations(path) == 0


def test_missing_violation_count_fails(tmp_path):
    path = write_metrics(tmp_path, "5_2_route.json", {"detailedroute__route__drc_errors__iter:0": 0})
    with pytest.raises(MeasureError, match="no detailedroute__route__drc_errors"):
        route_violations(path)


def test_missing_metrics_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        route_violations(tmp_path / "5_2_route.json")


def test_unreadable_metrics_file_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError):
        route_violations(path)


# --------------------------------------------------------------------- slack --

def test_worst_corner_taken_for_each_check(tmp_path):
    path = write_metrics(tmp_path, "6_report.json", report(setup_slow=149.4, setup_fast=149.7,
                                                           hold_slow=0.35, hold_fast=0.14))
    slacks = corner_slacks(path)
    assert worst(slacks, "setup") == pytest.approx(149.4)
    assert worst(slacks, "hold") == pytest.approx(0.14)


def test_negative_slack_at_one_corner_wins(tmp_path):
    path = write_metrics(tmp_path, "6_report.json", report(hold_slow=-0.02, hold_fast=0.14))
    assert worst(corner_slacks(path), "hold") == pytest.approx(-0.02)


def test_missing_corner_fails(tmp_path):
    metrics = report()
    del metrics["finish__timing__hold__ws__corner:fast"]
    path = write_metrics(tmp_path, "6_report.json", metrics)
    with pytest.raises(MeasureError, match="hold__ws__corner:fast"):
        corner_slacks(path)


def test_text_in_place_of_slack_fails(tmp_path):
    metrics = report()
    metrics["finish__timing__setup__ws__corner:slow"] = "ERR"
    path = write_metrics(tmp_path, "6_report.json", metrics)
    with pytest.raises(MeasureError, match="not a number"):
        corner_slacks(path)


def test_unconstrained_corner_fails(tmp_path):
    path = write_metrics(tmp_path, "6_report.json", report(setup_fast=1e30))
    with pytest.raises(MeasureError, match="no constrained setup path at fast"):
        corner_slacks(path)
