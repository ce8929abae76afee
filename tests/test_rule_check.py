# ----------------------------------------------------------------------------
# test_rule_check.py : LU.b and wide-metal spacing checks
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rule_check import RuleCheckError, check, lub_worst

ROOT = Path(__file__).resolve().parents[1]

ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)

# A passing corner far from every case keeps the needed layers drawn.
FRAME = [
    (ACTIV,  (300, 300, 302, 302)),
    (PSD,    (300, 300, 302, 302)),
    (ACTIV,  (303, 300, 305, 302)),
    (NWELL,  (300, 310, 310, 320)),
    (METAL1, (300, 330, 300.2, 331)),
]


def draw(tmp_path, shapes, frame=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("buffer")
    for layer, box in shapes + (FRAME if frame else []):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def tie(box):
    return [(ACTIV, box), (PSD, box)]


def rules(path, name):
    return [violation for violation in check(path) if violation.rule == name]


# -------------------------------------------------------------------- LU.b --

@pytest.mark.parametrize("far, fails", [(19.9, False), (20.1, True)])
def test_lub_on_an_axis(tmp_path, far, fails):
    path = draw(tmp_path, tie((-2, 0, 0, 10)) + [(ACTIV, (5, 0, far, 10))])
    distance, point = lub_worst(path)
    assert distance == pytest.approx(far, abs=0.003)
    assert point[0] == pytest.approx(far, abs=0.003)
    assert bool(rules(path, "LU.b")) == fails


@pytest.mark.parametrize("far, fails", [(14.0, False), (14.2, True)])
def test_lub_on_a_diagonal(tmp_path, far, fails):
    path = draw(tmp_path, tie((-2, -2, 0, 0)) + [(ACTIV, (10, 10, far, far))])
    distance, point = lub_worst(path)
    assert distance == pytest.approx(math.hypot(far, far), abs=0.003)
    assert point == pytest.approx((far, far), abs=0.003)
    assert bool(rules(path, "LU.b")) == fails


def test_lub_skips_n_plus_in_an_n_well(tmp_path):
    well = [(ACTIV, (40, 0, 45, 10)), (NWELL, (38, -2, 47, 12))]
    path = draw(tmp_path, tie((-2, 0, 0, 10)) + [(ACTIV, (2, 0, 5, 10))] + well)
    assert lub_worst(path)[0] == pytest.approx(5, abs=0.003)
    assert rules(path, "LU.b") == []


@pytest.mark.parametrize("well, fails", [(False, False), (True, True)])
def test_p_plus_in_an_n_well_is_no_tie(tmp_path, well, fails):
    shapes = tie((-32, 0, -30, 10)) + tie((6, 0, 8, 10)) + [(ACTIV, (0, 0, 5, 10))]
    if well:
        shapes.append((NWELL, (5.5, -2, 10, 12)))
    assert bool(rules(draw(tmp_path, shapes), "LU.b")) == fails


# ----------------------------------------------------------------- spacing --

@pytest.mark.parametrize("layer, rule, width, space, fails", [
    (METAL1, "M1.e", 0.40, 0.21, True),
    (METAL1, "M1.e", 0.40, 0.23, False),
    (METAL1, "M1.e", 0.20, 0.21, False),
    (METAL2, "M2.e", 0.50, 0.23, True),
    (METAL2, "M2.e", 0.50, 0.25, False),
])
def test_wide_line_space(tmp_path, layer, rule, width, space, fails):
    shapes = [(layer, (0, 0, width, 5)), (layer, (width + space, 0, width + space + 0.2, 5))]
    found = rules(draw(tmp_path, shapes), rule)
    assert bool(found) == fails
    if fails:
        assert len(found) == 1 and found[0].value == pytest.approx(space, abs=1e-6)


def test_short_run_beside_a_wide_line_passes(tmp_path):
    shapes = [(METAL1, (0, 0, 0.4, 5)), (METAL1, (0.61, 4.1, 0.81, 8))]
    assert rules(draw(tmp_path, shapes), "M1.e") == []


@pytest.mark.parametrize("space, fails", [(0.5, True), (0.61, False)])
def test_very_wide_line_space(tmp_path, space, fails):
    shapes = [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + space, 0, 24 + space, 12))]
    path = draw(tmp_path, shapes)
    assert len(rules(path, "M1.f")) == (1 if fails else 0)
    assert rules(path, "M1.e") == []


# ---------------------------------------------------------------- failures --

def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleCheckError, match="missing"):
        check(tmp_path / "absent.gds")
    command = [sys.executable, "-m", "layout.rule_check", str(tmp_path / "absent.gds")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "violations" not in done.stdout


def test_layout_without_activ_fails(tmp_path):
    path = draw(tmp_path, [(PSD, (0, 0, 1, 1)), (NWELL, (0, 0, 5, 5)), (METAL1, (0, 0, 1, 1))], frame=False)
    with pytest.raises(RuleCheckError, match="unread layer Activ"):
        check(path)


def test_command_prints_and_fails_on_a_violation(tmp_path):
    path = draw(tmp_path, tie((-2, 0, 0, 10)) + [(ACTIV, (5, 0, 20.1, 10))])
    command = [sys.executable, "-m", "layout.rule_check", str(path), "--top", "buffer"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert any(line.startswith("LU.b violation") for line in done.stdout.splitlines())
    assert "Metal3 absent" in done.stdout
