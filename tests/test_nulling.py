# ----------------------------------------------------------------------------
# test_nulling.py : spread of Rz x gm5 from a recorded log
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.data import MeasureError
from measure.nulling_spread import POINTS, products, read_points, spread

ROOT = Path(__file__).resolve().parents[1]
LOG = ROOT / "tests" / "cases" / "nulling_spread_tt.log"


@pytest.fixture
def text():
    return LOG.read_text()


def without_point(text, scale, boost):
    """The log with one point's block of prints removed."""
    lines = text.splitlines()
    start = lines.index(f"nulling_point bias_scale={scale:g} boost={boost}")
    stop = next((k for k in range(start + 1, len(lines)) if lines[k].startswith("nulling_point")), len(lines))
    return "\n".join(lines[:start] + lines[stop:]) + "\n"


# ------------------------------------------------------------ recorded log --

def test_every_point_is_read(text):
    found = products(read_points(text))
    assert list(found) == [tag for tag, _, _ in POINTS]


def test_spread_is_largest_over_smallest(text):
    found = products(read_points(text))
    values = [figures["rz_gm5"] for figures in found.values()]
    assert spread(found) == pytest.approx(max(values) / min(values), rel=1e-12)


def test_spread_of_known_products():
    lines = []
    for (_, scale, boost), product in zip(POINTS, (2.0, 3.0, 8.0, 4.0, 5.0, 6.0)):
        lines += [f"nulling_point bias_scale={scale:g} boost={boost}", "vout_dc_v = 0.2",
                  f"rz_kohm = {product}", "gm5_us = 1000", f"rz_gm5 = {product}"]
    assert spread(products(read_points("\n".join(lines)))) == pytest.approx(4.0)


def test_product_is_rz_times_gm5(text):
    for figures in products(read_points(text)).values():
        assert figures["rz_gm5"] == pytest.approx(figures["rz_kohm"] * figures["gm5_us"] * 1e-3, rel=1e-6)


# ---------------------------------------------------------------- failures --

@pytest.mark.parametrize("scale, boost", [(0.2, 0), (1, 1)])
def test_missing_point_fails(text, scale, boost):
    with pytest.raises(MeasureError, match="no point"):
        products(read_points(without_point(text, scale, boost)))


def test_missing_figure_fails(text):
    cut = re.sub(r"^gm5_us = .*\n", "", text, count=1, flags=re.MULTILINE)
    with pytest.raises(MeasureError, match="no gm5_us"):
        products(read_points(cut))


def test_non_positive_product_fails(text):
    flipped = re.sub(r"^rz_gm5 = (\S+)$", r"rz_gm5 = -\1", text, count=1, flags=re.MULTILINE)
    with pytest.raises(MeasureError, match="not positive"):
        products(read_points(flipped))


@pytest.mark.parametrize("vout", ["0.2200", "0.1800"])
def test_output_off_its_code_fails(text, vout):
    moved = re.sub(r"^vout_dc_v = \S+$", f"vout_dc_v = {vout}", text, count=1, flags=re.MULTILINE)
    with pytest.raises(MeasureError, match="not code 0"):
        products(read_points(moved))


def test_repeated_point_fails(text):
    with pytest.raises(MeasureError, match="printed twice"):
        read_points(text + text)


# ------------------------------------------------------------------ script --

def test_script_exits_non_zero_on_a_missing_point(tmp_path, text):
    (tmp_path / "run.log").write_text(without_point(text, 0.5, 0))
    done = subprocess.run([sys.executable, "-m", "measure.nulling_spread"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode != 0
    assert "no point at bias_scale 0.5" in done.stderr


def test_script_prints_the_spread(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    done = subprocess.run([sys.executable, "-m", "measure.nulling_spread"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert done.returncode == 0, done.stderr
    assert re.search(r"^rz_gm5_spread = 1\.5\d*$", done.stdout, flags=re.MULTILINE)
    assert re.search(r"^rz_gm5_b100 = 8\.14\d*$", done.stdout, flags=re.MULTILINE)
