# ----------------------------------------------------------------------------
# test_crossings.py : table of the crossing runs
# ----------------------------------------------------------------------------

import textwrap
from pathlib import Path

import pytest

from measure.crossings import CONFIG, CrossingError, collect, load_plan, main, read_values, rst_table

ROOT = Path(__file__).resolve().parents[1]

PLAN = """
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 3.6
temp    = -40

[[corner]]
name    = "hot"
process = "ff"
vdd     = 3.0
temp    = 85

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 55
unit   = "deg"
at     = {code = [0, 255]}

[[spec]]
name   = "wake"
figure = "wake.t_wake_us"
max    = 4
unit   = "us"
"""

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, corner, bench, values, printed, status=0):
    """One run as the Makefile leaves it: CORNER.BENCH/spec/values.csv, .log and .rc."""
    spec = folder / f"{corner}.{bench}" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    (folder / f"{corner}.{bench}.log").write_text("\n".join(printed) + "\n")
    (folder / f"{corner}.{bench}.rc").write_text(f"{status}\n")


def write_clean_runs(folder):
    for corner, margins, wake in (("cold", (92.1, 81.5), 1.39), ("hot", (88.0, 74.8), 1.61)):
        rows = "".join(f"phase_margin,{corner} code={code},{margin},deg,layout\n" for code, margin in zip((0, 255), margins))
        write_run(folder, corner, "loop", HEADER + rows,
                  [f"loop {corner} code={code}: pm_deg={margin}, ugf_mhz=1.8" for code, margin in zip((0, 255), margins)])
        write_run(folder, corner, "wake", HEADER + f"wake,{corner},{wake},us,layout\n",
                  [f"wake {corner}: t_wake_us={wake}, en_req_phase_ns=10"])


@pytest.fixture
def plan(tmp_path):
    path = tmp_path / "plan.toml"
    path.write_text(PLAN)
    return path


def verdicts(entries):
    return [(entry.corner, entry.row.name, entry.conditions, entry.value, entry.verdict) for entry in entries]


# ------------------------------------------------------------- clean runs --

def test_known_table(tmp_path, plan):
    write_clean_runs(tmp_path)
    assert rst_table(collect(tmp_path, load_plan(plan))) == textwrap.dedent("""\
        ========  =====  ============  ==========  =====  ====  =====  =======
        Crossing  Bench  Row           Conditions  Value  Unit  Limit  Verdict
        ========  =====  ============  ==========  =====  ====  =====  =======
        cold      loop   phase_margin  code=0      92.1   deg   >= 55  met
        cold      loop   phase_margin  code=255    81.5   deg   >= 55  met
        cold      wake   wake                      1.39   us    <= 4   met
        hot       loop   phase_margin  code=0      88     deg   >= 55  met
        hot       loop   phase_margin  code=255    74.8   deg   >= 55  met
        hot       wake   wake                      1.61   us    <= 4   met
        ========  =====  ============  ==========  =====  ====  =====  =======""")
    assert main([str(tmp_path), "--config", str(plan)]) == 0
    assert "6 figures: 6 met, 0 missed, 0 without a figure." in (tmp_path / "table.rst").read_text()
    assert "| hot | wake | wake |  | 1.61 | us | <= 4 | met |" in (tmp_path / "table.md").read_text()


def test_project_plan_expects_every_crossing():
    plan = load_plan(ROOT / CONFIG)
    assert len(plan.corners) == 10
    assert plan.benches == ["loop", "function", "wake", "linearity", "supplies"]
    labels = [where for row in plan.rows for where in row.points("ss_hot")]
    assert "ss_hot bias_scale=0.2 code=0" in labels
    assert "ss_hot case=4" in labels
    assert len(labels) == 27


# ---------------------------------------------------------------- misses --

def test_missed_figure_is_listed_as_missed(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "hot.wake" / "spec" / "values.csv").write_text(HEADER + "wake,hot,4.2,us,layout\n")
    (tmp_path / "hot.wake.log").write_text("wake hot: t_wake_us=4.2\n")
    (tmp_path / "hot.wake.rc").write_text("1\n")
    found = verdicts(collect(tmp_path, load_plan(plan)))
    assert ("hot", "wake", "", 4.2, "missed") in found
    assert [verdict for *_, verdict in found].count("met") == 5
    assert main([str(tmp_path), "--config", str(plan)]) == 0
    assert "6 figures: 5 met, 1 missed, 0 without a figure." in (tmp_path / "table.rst").read_text()


def test_row_left_out_of_values_is_read_from_the_log(tmp_path, plan):
    write_run(tmp_path, "cold", "loop", HEADER,
              ["loop cold code=0: pm_deg=92.1, ugf_mhz=1.8",
               "loop cold code=255: ngspice: timestep too small; see build/x/run.log",
               "row phase_margin, not measured: ngspice: timestep too small"], status=1)
    entries = [entry for entry in collect(tmp_path, load_plan(plan)) if entry.corner == "cold" and entry.bench == "loop"]
    assert verdicts(entries) == [("cold", "phase_margin", "code=0", 92.1, "met"),
                                 ("cold", "phase_margin", "code=255", None, "failed")]
    assert "timestep too small" in entries[1].reason


# ----------------------------------------------------- missing or garbled --

def test_missing_run_fails(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "hot.loop.rc").unlink()
    failed = [entry for entry in collect(tmp_path, load_plan(plan)) if entry.verdict == "failed"]
    assert [(entry.corner, entry.bench) for entry in failed] == [("hot", "loop"), ("hot", "loop")]
    assert "did not finish" in failed[0].reason
    assert main([str(tmp_path), "--config", str(plan)]) == 1
    assert "Failed runs" in (tmp_path / "table.rst").read_text()


def test_run_without_figure_fails(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "cold.wake" / "spec" / "values.csv").write_text(HEADER)
    (tmp_path / "cold.wake.log").write_text("wake cold: no line 'name = number' was printed\n")
    (tmp_path / "cold.wake.rc").write_text("1\n")
    entry = next(entry for entry in collect(tmp_path, load_plan(plan)) if entry.bench == "wake" and entry.corner == "cold")
    assert entry.verdict == "failed"
    assert "no line" in entry.reason
    assert main([str(tmp_path), "--config", str(plan)]) == 1


@pytest.mark.parametrize("text", [
    "row,where,value\nwake,cold,1.39\n",
    HEADER + "wake,cold,fast,us,layout\n",
    HEADER + "wake,cold,nan,us,layout\n",
    HEADER + "wake,cold,1.39,us\n",
])
def test_garbled_values_fail(tmp_path, plan, text):
    write_clean_runs(tmp_path)
    (tmp_path / "cold.wake" / "spec" / "values.csv").write_text(text)
    with pytest.raises(CrossingError):
        read_values(tmp_path / "cold.wake" / "spec" / "values.csv")
    entry = next(entry for entry in collect(tmp_path, load_plan(plan)) if entry.bench == "wake" and entry.corner == "cold")
    assert entry.verdict == "failed"
    assert main([str(tmp_path), "--config", str(plan)]) == 1


def test_garbled_status_fails(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "cold.loop.rc").write_text("Killed\n")
    assert main([str(tmp_path), "--config", str(plan)]) == 1


def test_error_exit_with_every_figure_met_fails(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "hot.wake.rc").write_text("2\n")
    entry = next(entry for entry in collect(tmp_path, load_plan(plan)) if entry.bench == "wake" and entry.corner == "hot")
    assert entry.verdict == "failed"
    assert "exited 2" in entry.reason


def test_signoff_error_fails_every_figure(tmp_path, plan):
    write_clean_runs(tmp_path)
    (tmp_path / "cold.loop.log").write_text("SIGNOFF ERROR: another run is using build/crossings/cold.loop; give another --out\n")
    (tmp_path / "cold.loop.rc").write_text("2\n")
    failed = [entry for entry in collect(tmp_path, load_plan(plan)) if entry.verdict == "failed"]
    assert len(failed) == 2
    assert all("another run" in entry.reason for entry in failed)


def test_unreadable_plan_stops(tmp_path):
    (tmp_path / "plan.toml").write_text("[[spec]\n")
    assert main([str(tmp_path), "--config", str(tmp_path / "plan.toml")]) == 2


def test_missing_folder_stops(tmp_path, plan):
    assert main([str(tmp_path / "crossings"), "--config", str(plan)]) == 2
