# ----------------------------------------------------------------------------
# test_stress.py : gate voltages and time above the rating
# ----------------------------------------------------------------------------

import pytest

from measure import stress as measure
from measure.data import MeasureError
from measure.stress import mos_devices, read_raw, stress, worst_first

LISTING = """\
     1 : stress case
   376 : n.xi.xp.nsg13_hv_pmos out in vdd vdd xi.xp:sg13g2_hv_pmos_psp w=2e-06 l=5e-07
   251 : n.xi.xn.nsg13_hv_nmos mid in 0 0 xi.xn:sg13g2_hv_nmos_psp w=1e-06 l=6e-07
   300 : r.xi.xr.r1 out 0 res_rppd
"""

PMOS = "xi.xp.nsg13_hv_pmos"
NMOS = "xi.xn.nsg13_hv_nmos"

# Four points 1 ns apart, EN low at the first and last. The PMOS sits on
# exactly 3.3 V at points 0 and 2 and is above it at point 1 only; the NMOS
# is above it at points 1 and 3.
NAMES = ("in", "out", "vdd", "mid", "en")
POINTS = (
    (0.0, (0.0, 3.3, 3.3, 2.0, 0.0)),
    (1e-9, (3.6, -0.1, 3.3, 1.0, 1.2)),
    (2e-9, (0.0, 2.5, 3.3, 0.5, 1.2)),
    (3e-9, (3.5, 3.3, 3.3, 0.0, 0.0)),
)


def raw_text(names=NAMES, points=POINTS):
    lines = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for index, (time, values) in enumerate(points):
        lines.append(f" {index}\t{time!r}")
        lines += [f"\t{value!r}" for value in values]
    return "\n".join(lines) + "\n"


def rows_by_name(listing=LISTING, text=None):
    t, nodes = read_raw(text or raw_text())
    return {row["name"]: row for row in stress(mos_devices(listing), t, nodes)}


# ==========================================================================
# Listing and raw file
# ==========================================================================

def test_finds_both_transistors_and_skips_resistor():
    devices = mos_devices(LISTING)
    assert [device[0] for device in devices] == [PMOS, NMOS]
    assert [device[4] for device in devices] == ["pmos", "nmos"]


def test_listing_without_transistors_fails():
    with pytest.raises(MeasureError):
        mos_devices("   1 : title\n")


def test_raw_file_gives_time_and_nodes():
    t, nodes = read_raw(raw_text())
    assert list(t) == [0.0, 1e-9, 2e-9, 3e-9]
    assert sorted(nodes) == sorted(NAMES)


def test_short_raw_file_fails():
    with pytest.raises(MeasureError, match="values"):
        read_raw(raw_text().rsplit("\t", 1)[0])


@pytest.mark.parametrize("value", ["nan", "inf", "3.3x"])
def test_garbled_or_infinite_value_fails(value):
    with pytest.raises(MeasureError):
        read_raw(raw_text().replace("\t2.5\n", f"\t{value}\n"))


def test_time_that_falls_fails():
    with pytest.raises(MeasureError, match="time"):
        read_raw(raw_text().replace(" 2\t2e-09", " 2\t5e-10"))


# ==========================================================================
# Stress
# ==========================================================================

def test_peaks_and_time_above_rating():
    rows = rows_by_name()
    assert rows[PMOS]["vgs"] == pytest.approx(3.3)
    assert rows[PMOS]["vgd"] == pytest.approx(3.7)
    assert rows[NMOS]["vgs"] == pytest.approx(3.6)
    assert rows[NMOS]["vgd"] == pytest.approx(3.5)
    assert rows[PMOS]["run"] == pytest.approx(0.25)
    assert rows[NMOS]["run"] == pytest.approx(0.5)


def test_power_down_share_follows_en():
    rows = rows_by_name()
    assert rows[PMOS]["powerdown"] == pytest.approx(0.0)
    assert rows[NMOS]["powerdown"] == pytest.approx(0.5)


def test_uneven_steps_are_weighted_by_time():
    points = list(POINTS)
    points[2] = (3e-9, points[2][1])
    points[3] = (4e-9, points[3][1])
    rows = rows_by_name(text=raw_text(points=points))
    # The samples stand for 1, 1.5, 1.5 and 1 ns
    assert rows[PMOS]["run"] == pytest.approx(1.5 / 5)
    assert rows[NMOS]["run"] == pytest.approx(2.5 / 5)


def test_repeated_time_stamp_counts_for_half_steps():
    points = list(POINTS)
    points[2] = (1e-9, points[2][1])
    points[3] = (2e-9, points[3][1])
    rows = rows_by_name(text=raw_text(points=points))
    # The samples stand for 1, 0.5, 0.5 and 1 ns
    assert rows[PMOS]["run"] == pytest.approx(0.5 / 3)


def test_worst_device_comes_first():
    assert [row["name"] for row in worst_first(rows_by_name().values())] == [PMOS, NMOS]


def test_device_order_and_swapped_terminals_keep_the_worst():
    swapped = LISTING.replace("out in vdd vdd", "vdd in out vdd")
    devices = mos_devices(swapped)[::-1]
    t, nodes = read_raw(raw_text())
    rows = {row["name"]: row for row in stress(devices, t, nodes)}
    assert (rows[PMOS]["vgs"], rows[PMOS]["vgd"]) == (pytest.approx(3.7), pytest.approx(3.3))
    assert rows[PMOS]["run"] == pytest.approx(0.25)
    assert [row["name"] for row in worst_first(rows.values())] == [PMOS, NMOS]


def test_device_at_rating_is_not_over():
    # The NMOS gate is at 3.6 V over 0.3 V, so 3.3 V within rounding
    listing = LISTING.replace("mid in 0 0", "mid out vdd 0")
    points = [(time, (3.3, 3.3, 3.3, 3.3, values[4])) for time, values in POINTS]
    points[1] = (1e-9, (3.3, 3.6, 0.3, 0.3, 1.2))
    rows = rows_by_name(listing, raw_text(points=points))
    assert rows[NMOS]["vgs"] == pytest.approx(3.3)
    assert rows[NMOS]["run"] == pytest.approx(0.0)
    assert worst_first(rows.values()) == []


def test_unknown_node_fails():
    with pytest.raises(MeasureError, match="node"):
        rows_by_name(LISTING.replace("out in vdd", "out gate vdd"))


def test_raw_file_without_en_fails():
    names = ("in", "out", "vdd", "mid", "enable")
    with pytest.raises(MeasureError, match=r"v\(en\)"):
        rows_by_name(text=raw_text(names=names))


def test_en_that_never_switches_fails():
    points = [(time, values[:4] + (1.2,)) for time, values in POINTS]
    with pytest.raises(MeasureError, match="EN"):
        rows_by_name(text=raw_text(points=points))


# ==========================================================================
# Run folder
# ==========================================================================

def test_run_prints_figures_and_one_note_per_device(tmp_path, monkeypatch, capsys):
    (tmp_path / "listing.txt").write_text(LISTING.replace("xi.", "xdut.xcore.xi."))
    (tmp_path / "stress.raw").write_text(raw_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    measure.main()
    lines = capsys.readouterr().out.splitlines()
    assert "vgs_max_v = 3.6" in lines
    assert "vgd_max_v = 3.7" in lines
    assert "gate_stress_max_v = 3.7" in lines
    assert "stress_devices_over = 2" in lines
    notes = [line for line in lines if line.startswith("note: xi.")]
    assert len(notes) == 2
    assert notes[0].startswith("note: xi.xp pmos (d out, g in, s vdd)")
    assert "25.0% of the run and 0.0% of power-down" in notes[0]
    assert "50.0% of the run and 50.0% of power-down" in notes[1]


@pytest.mark.parametrize("missing", ["listing.txt", "stress.raw"])
def test_missing_file_fails(tmp_path, monkeypatch, missing):
    (tmp_path / "listing.txt").write_text(LISTING)
    (tmp_path / "stress.raw").write_text(raw_text())
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match=missing):
        measure.main()
