# ----------------------------------------------------------------------------
# test_seq_flow.py : flow metrics and the set-up behind them
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from flow import seq_flow
from flow.seq_flow import check_set_up, corner_libraries, corner_slacks, derates, route_violations, worst
from measure.data import MeasureError

REPORT_LOG   = Path(__file__).parent / "cases" / "flow_report.log"
SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIBERTY = "sg13g2_stdcell_fast_1p32V_m40C.lib"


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


def report_log(folder, edit=None):
    text = REPORT_LOG.read_text()
    path = folder / "6_report.log"
    path.write_text(edit(text) if edit else text)
    return path


def give_liberty(corner, library):
    def edit(text):
        line = next(line for line in text.splitlines() if line.startswith(f"read_liberty -corner {corner} "))
        return text.replace(line, f"{line.rsplit('/', 1)[0]}/{library}")
    return edit


def drop_derate(side):
    def edit(text):
        lines = [line for line in text.splitlines() if not line.endswith(f"-{side} {seq_flow.DERATES[side]:.4f}")]
        return "\n".join(lines).replace("wake_seq derates: 2", "wake_seq derates: 1") + "\n"
    return edit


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


# ------------------------------------------------------------------- set-up --

def test_recorded_set_up_passes(tmp_path):
    path = report_log(tmp_path)
    check_set_up(path)
    text = path.read_text()
    libraries = corner_libraries(text, path)
    assert {corner: [Path(name).name for name in names] for corner, names in libraries.items()} == {
        "slow": [SLOW_LIBERTY], "fast": [FAST_LIBERTY]}
    assert derates(text, path) == seq_flow.DERATES


def test_each_recorded_set_up_line_is_needed(tmp_path):
    lines = REPORT_LOG.read_text().splitlines()
    set_up = [line for line in lines if line.startswith(("read_liberty", "wake_seq derate"))]
    assert len(set_up) == 5
    for dropped in set_up:
        path = report_log(tmp_path, lambda text: "\n".join(line for line in lines if line != dropped) + "\n")
        with pytest.raises(MeasureError):
            check_set_up(path)


@pytest.mark.parametrize("corner, library", [("fast", SLOW_LIBERTY), ("slow", FAST_LIBERTY),
                                             ("slow", "sg13g2_stdcell_typ_1p20V_25C.lib")])
def test_corner_given_other_liberty_fails(tmp_path, corner, library):
    path = report_log(tmp_path, give_liberty(corner, library))
    with pytest.raises(MeasureError, match=f"the {corner} corner read {library}, which is not a {corner} library"):
        check_set_up(path)


@pytest.mark.parametrize("corner, library", [("slow", "sg13g2_stdcell_slow_1p35V_125C.lib"),
                                             ("fast", "sg13g2_stdcell_fast_1p65V_m40C.lib")])
def test_corner_at_other_supply_fails(tmp_path, corner, library):
    path = report_log(tmp_path, give_liberty(corner, library))
    with pytest.raises(MeasureError, match=f"the {corner} corner read {library}, not "):
        check_set_up(path)


def test_corner_without_liberty_fails(tmp_path):
    path = report_log(tmp_path, lambda text: text.replace("read_liberty -corner fast ", "read_liberty -corner typ "))
    with pytest.raises(MeasureError, match="no Liberty file read for the fast corner"):
        check_set_up(path)


@pytest.mark.parametrize("side", ["early", "late"])
def test_derate_removed_fails(tmp_path, side):
    path = report_log(tmp_path, drop_derate(side))
    with pytest.raises(MeasureError, match=f"no {side} derate in force"):
        check_set_up(path)


@pytest.mark.parametrize("line, match", [
    ("set_timing_derate -late 1.1000", "late derate is 1.1, not 1.05"),
    ("set_timing_derate -cell_delay -late 1.0500", "unparsed line"),
    ("set_timing_derate -late high", "'high' is not a derate"),
    ("set_timing_derate -early 0.9500", "a second early derate"),
])
def test_other_derate_fails(tmp_path, line, match):
    path = report_log(tmp_path, lambda text: text.replace("set_timing_derate -late 1.0500", line))
    with pytest.raises(MeasureError, match=match):
        check_set_up(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        check_set_up(tmp_path / "6_report.log")


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.rsplit("wake_seq derate:", 1)[0], "1 derate lines under a count of 2"),
    (lambda text: text.replace("wake_seq derates: 2", "wake_seq derates: two"), "no single count of derates"),
    (lambda text: text.split("read_liberty")[0], "no Liberty file read for the slow corner"),
    (lambda text: text.replace("-corner slow ", "-corner "), "unparsed line"),
    (lambda text: "", "no Liberty file"),
])
def test_garbled_log_fails(tmp_path, edit, match):
    with pytest.raises(MeasureError, match=match):
        check_set_up(report_log(tmp_path, edit))


def test_log_that_is_not_text_fails(tmp_path):
    path = tmp_path / "6_report.log"
    path.write_bytes(REPORT_LOG.read_bytes() + b"\xff\xfe\x00")
    with pytest.raises(MeasureError, match="not a text log"):
        check_set_up(path)


def test_wrong_set_up_prints_no_figure(tmp_path, monkeypatch, capsys):
    def run_flow():
        logs = tmp_path / "flow" / "logs" / seq_flow.PLATFORM / seq_flow.DESIGN / "base"
        logs.mkdir(parents=True)
        write_metrics(logs, "5_2_route.json", {"detailedroute__route__drc_errors": 0})
        write_metrics(logs, "6_report.json", report())
        report_log(logs, give_liberty("fast", SLOW_LIBERTY))

    monkeypatch.setattr(seq_flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(seq_flow, "run_flow", run_flow)
    with pytest.raises(MeasureError, match="not a fast library"):
        seq_flow.main()
    assert capsys.readouterr() == ("", "")
