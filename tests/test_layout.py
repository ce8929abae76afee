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

# Second stage: two halves of 10 fingers of 16 um at 1 um, each 14.1 um by
# 16 um of active, with Mr2 between them
SECOND_STAGE_HALF_AREA = 225.6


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
    halves = sorted(nplus.each(), key=lambda polygon: polygon.area())[-2:]
    for polygon in halves:
        assert polygon.area() * layout.dbu ** 2 == pytest.approx(SECOND_STAGE_HALF_AREA, rel=1e-3)
    edges = segments(ties)
    return max(farthest(db.Region(polygon), ties, edges)[0] for polygon in halves) * layout.dbu


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawn_copy(tmp_path_factory.mktemp("drawn"))


def test_second_stage_within_reach(drawn):
    assert second_stage_reach(drawn) <= 20


def test_far_substrate_tie_fault(tmp_path):
    reach = second_stage_reach(drawn_copy(tmp_path, FAULT))
    assert reach > 20
