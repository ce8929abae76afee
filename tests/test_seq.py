# ----------------------------------------------------------------------------
# test_seq.py : sequencer bench and reset test, with the planted fault
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.data import MeasureError
from measure.seq_tb import count

ROOT  = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sequencer_early_ready.patch"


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


@pytest.mark.parametrize("script, line", [("seq_tb", "failures = 0"), ("seq_reset", "unknown_outputs = 0")])
def test_project_passes(tmp_path, script, line):
    result = run(script, ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [line]


def test_early_ready_fault(tmp_path):
    root = project_copy(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True, capture_output=True)
    result = run("seq_tb", root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split(" = ")
    assert name == "failures" and int(value) > 0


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
