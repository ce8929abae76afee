# ----------------------------------------------------------------------------
# test_seq.py : sequencer bench, reset test, planted faults and macro wake
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import seq_tb
from measure.data import MeasureError
from measure.seq_macro import include_text
from measure.seq_tb import count

ROOT    = Path(__file__).resolve().parents[1]
FAULTS  = ROOT / "tests" / "faults"
RECORD  = ROOT / "doc" / "records" / "wake_boost.csv"
INCLUDE = ROOT / "tests" / "seq" / "dac_wake_runs.svh"


def run(script, root, folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", f"measure.{script}"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=600)


def project_copy(folder):
    for part in ("rtl", "measure", "tests/seq"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_project_passes(tmp_path):
    result = run("seq_tb", ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["failures", "max_clock_mhz"]
    found = figures(result.stdout)
    assert found["failures"] == 0
    assert seq_tb.NOMINAL_MHZ <= found["max_clock_mhz"] < seq_tb.CLOCKS_MHZ[-1]
    wakes = [line.split() for line in result.stderr.splitlines() if line.startswith("wake ")]
    lengths = {(words[3], words[4]) for words in wakes if words[2] == "boost"}
    assert lengths == {(str(cycles), phase) for cycles in range(16) for phase in ("+10.00", "-10.00")}


def test_reset_passes(tmp_path):
    result = run("seq_reset", ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"]


@pytest.mark.parametrize("fault", ["sequencer_early_ready", "ready_counter_wraps"])
def test_planted_fault_fails_bench(tmp_path, fault):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    root = project_copy(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True, capture_output=True)
    result = run("seq_tb", root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["failures"] > 0
    assert found["max_clock_mhz"] == 0


def test_wrapping_counter_makes_ready_late(tmp_path):
    root = project_copy(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "ready_counter_wraps.patch")], cwd=root, check=True,
                   capture_output=True)
    result = run("seq_tb", root, tmp_path / "run")
    late = [line for line in result.stderr.splitlines() if line.startswith("FAIL ready_count")]
    assert any("boost 4 " in line and "rose 10 edges" in line and "expected 7" in line for line in late)
    assert not any(f"boost {cycles} " in line for line in late for cycles in (0, 1, 2, 3, 7, 11, 15))


@pytest.mark.parametrize("script", ["seq_tb", "seq_reset"])
def test_broken_rtl_fails(tmp_path, script):
    root = project_copy(tmp_path / "project")
    rtl = root / "rtl" / "wake_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run(script, root, tmp_path / "run")
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_icarus_fails(tmp_path):
    result = run("seq_tb", ROOT, tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog" in result.stderr


@pytest.mark.parametrize("stdout", [
    "wake 0\n",
    "failures = 0\nfailures = 0\n",
    "failures = none\n",
    "failures = -1\n",
    "FAIL ready_count\nfailures = 0\n",
])
def test_count_line_must_stand(stdout):
    with pytest.raises(MeasureError):
        count(stdout, "failures")


def test_count_line_read():
    assert count("FAIL ready_count\nFAIL ready_in_boost\nfailures = 2\n", "failures") == 2


# ------------------------------------------------------------------- clock --

def sweep(monkeypatch, limit_mhz):
    """Stand-in for the bench: it fails above limit_mhz, and logs each clock it runs."""
    runs = []

    def bench_failures(mhz, echo):
        runs.append(mhz)
        return 0 if mhz <= limit_mhz + 1e-9 else 3
    monkeypatch.setattr(seq_tb, "bench_failures", bench_failures)
    return runs


def test_clock_limit_climbs_to_first_failure(monkeypatch):
    runs = sweep(monkeypatch, 4.5)
    assert seq_tb.clock_limit(0) == 4.5
    assert runs == [4.1, 4.2, 4.3, 4.4, 4.5, 4.6]


def test_clock_limit_descends_when_nominal_fails(monkeypatch):
    runs = sweep(monkeypatch, 3.7)
    assert seq_tb.clock_limit(3) == 3.7
    assert runs == [3.9, 3.8, 3.7]


def test_clock_limit_zero_when_no_clock_passes(monkeypatch):
    runs = sweep(monkeypatch, 0.5)
    assert seq_tb.clock_limit(3) == 0
    assert len(runs) == seq_tb.CLOCKS_MHZ.index(seq_tb.NOMINAL_MHZ)


def test_clock_limit_above_list_fails(monkeypatch):
    sweep(monkeypatch, 100)
    with pytest.raises(MeasureError, match="top of the list"):
        seq_tb.clock_limit(0)


def test_period_override_reaches_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_tb.bench_failures(8.0, echo=False) > 0
    assert "clock period 125.000 ns" in (tmp_path / "seq_tb_8MHz.log").read_text()


# -------------------------------------------------------------- macro wake --

HEADER = ("corner,code,boost_cycles,t_wake_us,overshoot_lsb,t_boost_fall_us,t_ready_rise_us,ready_error_lsb,"
          "en_req_phase_ns")
RUN    = "# Run: make wake-boost at commit 1234abc; extracted buffer, other blocks as schematics"


def write_record(folder, rows, run=RUN):
    path = folder / "wake_boost.csv"
    lines = ["# Generated by measure/wake_boost.py from make wake-boost; do not edit", run, HEADER]
    lines += [f"{corner},{code},{boost},{wake},0.1,0.49,1.492,0.1,{phase}" for corner, code, boost, wake, phase in rows]
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")
    return path


def generate(record, folder):
    include = folder / INCLUDE.name
    return subprocess.run([sys.executable, "-m", "measure.seq_macro", str(record), str(include)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60), include


def test_include_matches_record(tmp_path):
    result, include = generate(RECORD, tmp_path)
    assert result.returncode == 0, result.stderr
    assert INCLUDE.read_text() == include.read_text(), f"{INCLUDE.name} is stale: python3 -m measure.seq_macro"


def test_include_names_its_run():
    text = INCLUDE.read_text().splitlines()
    run = next(line for line in RECORD.read_text().splitlines() if line.startswith("# Run:"))
    assert text[3].startswith("// Generated by measure/seq_macro.py")
    assert text[4] == f"// {run[2:]}"


def test_slowest_wake_over_macro_codes(tmp_path):
    record = write_record(tmp_path, [
        ("tt",     128, 0, 0.256, 10),
        ("sf_cold",  0, 7, 0.7912, 240),
        ("ss_hot", 255, 15, 0.7, 10),
        ("slow",    64, 2, 2.5, 10),
    ])
    result, include = generate(record, tmp_path)
    assert result.returncode == 0, result.stderr
    text = include.read_text()
    assert "localparam realtime SLOWEST_WAKE  = 791.200ns;" in text
    assert "localparam realtime RECORD_PERIOD = 250.000ns;" in text
    assert "localparam int      RUNS          = 3;" in text
    assert 'SLOWEST_RUN   = "sf_cold, code 0, boost_cycles 7, EN_REQ 240 ns after a clock edge"' in text
    assert 'RUN_NAME      = "make wake-boost at commit 1234abc"' in text


@pytest.mark.parametrize("run, match", [
    (None, "0 run lines"),
    ("# Run: make wake-boost", "names no command and commit"),
    ("# Run: at commit 1234abc", "names no command and commit"),
    ("# Run:  at commit 1234abc", "names no command and commit"),
    ("# Run: make wake-boost at commit", "names no command and commit"),
])
def test_record_without_run_fails(tmp_path, run, match):
    record = write_record(tmp_path, [("tt", 128, 0, 0.256, 10)], run=run)
    with pytest.raises(MeasureError, match=match):
        include_text(record, tmp_path / INCLUDE.name)


@pytest.mark.parametrize("rows, match", [
    ([], "no rows"),
    ([("tt", 64, 0, 0.3, 10)], "no rows at codes 0, 128, 255"),
    ([("tt", 128, 0, "nan", 10)], "not finite"),
    ([("tt", 128, 0, "", 10)], "is not a number"),
    ([("tt", 128, 0, 0, 10)], "is not a wake"),
])
def test_record_without_usable_rows_fails(tmp_path, rows, match):
    with pytest.raises(MeasureError, match=match):
        include_text(write_record(tmp_path, rows), tmp_path / INCLUDE.name)


def test_missing_record_fails(tmp_path):
    result, include = generate(tmp_path / "wake_boost.csv", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not include.exists()


def test_slower_record_fails_bench(tmp_path):
    root = project_copy(tmp_path / "project")
    record = write_record(tmp_path, [("ss_hot", 255, 0, 1.2, 240), ("tt", 128, 2, 0.3, 10)])
    result, _ = generate(record, root / "tests" / "seq")
    assert result.returncode == 0, result.stderr
    result = run("seq_tb", root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0
    assert "FAIL ready_before_settled" in result.stderr

