# ----------------------------------------------------------------------------
# test_layout.py : drawn buffer against LU.b, with its planted fault
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rule_check import farthest, load, segments, substrate

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "layout_far_substrate_tie.patch"

# Second stage: 16 fingers of 10 um at 1 um, 22.38 um by 10 um of active
SECOND_STAGE_AREA = 223.8


def drawn_copy(folder, patch=None):
    for part in ("layout", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPYCACHEPREFIX=str(folder / "pycache"))
    subprocess.run([sys.executable, "-m", "layout.buffer"], cwd=folder, env=environment,
                   check=True, capture_output=True)
    return folder / "build" / "gds" / "buffer.gds"


def second_stage_reach(gds):
    """Largest distance from the second-stage NMOS to a substrate tie, in um."""
    layout, cell = load(gds, "buffer")
    nplus, ties = substrate(layout, cell)
    largest = max(nplus.each(), key=lambda polygon: polygon.area())
    area = largest.area() * layout.dbu ** 2
    assert area == pytest.approx(SECOND_STAGE_AREA, rel=1e-3)
    distance, _ = farthest(db.Region(largest), ties, segments(ties))
    return distance * layout.dbu


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawn_copy(tmp_path_factory.mktemp("drawn"))


def test_second_stage_within_reach(drawn):
    assert second_stage_reach(drawn) <= 20


def test_far_substrate_tie_fault(tmp_path):
    reach = second_stage_reach(drawn_copy(tmp_path, FAULT))
    assert reach > 20
