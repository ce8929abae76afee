# ----------------------------------------------------------------------------
# test_linearity.py : DNL, mid-code error and shifter rails
# ----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from measure.data import MeasureError
from measure.linearity import dnl, main, midcode_error, read_sweep, shifter_off_rail
from measure.reference import LSB, VREFL

CODES = np.arange(256)


def ramp():
    return VREFL + CODES * LSB


def test_ideal_ramp_has_no_dnl():
    assert np.max(np.abs(dnl(CODES, ramp()))) == pytest.approx(0, abs=1e-9)


def test_wide_step_at_midscale():
    output = ramp()
    output[128:] += 0.6 * LSB
    steps = dnl(CODES, output)
    step = (output[-1] - output[0]) / 255
    assert steps[127] == pytest.approx((1.6 * LSB) / step - 1, rel=1e-9)
    assert steps[127] == pytest.approx(0.5962, abs=1e-3)
    assert int(np.argmax(np.abs(steps))) == 127


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_step_picked_in_either_order(first, second):
    output = ramp()
    output[10:] += first * LSB
    output[200:] += second * LSB
    steps = np.abs(dnl(CODES, output))
    worst = 9 if abs(first) > abs(second) else 199
    assert int(np.argmax(steps)) == worst


def test_midcode_error_in_both_signs():
    assert midcode_error(CODES, ramp() + 2 * LSB) == pytest.approx(2.0, abs=1e-9)
    assert midcode_error(CODES, ramp() - 2 * LSB) == pytest.approx(2.0, abs=1e-9)


def test_midcode_error_reads_code_128_only():
    output = ramp()
    output[127] += 5 * LSB
    output[129] += 5 * LSB
    assert midcode_error(CODES, output) == pytest.approx(0, abs=1e-9)
    output[128] += 1.5 * LSB
    assert midcode_error(CODES, output) == pytest.approx(1.5, abs=1e-9)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        dnl(CODES[:-1], ramp()[:-1])


def test_gray_order_gives_the_same_dnl():
    output = ramp()
    output[128:] += 0.6 * LSB
    gray = CODES ^ (CODES >> 1)
    assert np.allclose(dnl(gray, output[gray]), dnl(CODES, output))


def test_repeated_code_fails():
    code = CODES.copy()
    code[5] = 4
    with pytest.raises(MeasureError):
        dnl(code, ramp())


def test_falling_transfer_fails():
    with pytest.raises(MeasureError):
        dnl(CODES, ramp()[::-1])


# ------------------------------------------------------------ shifter rails --

AVDD = 3.0
DVDD = 1.08


def sweep_rows(code=None):
    """Columns of a quarter-step Gray sweep with every shifter on its rail."""
    index = np.arange(0, 255.25, 0.25)
    held = np.floor(index + 0.5).astype(int)
    gray = held ^ (held >> 1) if code is None else code
    rows = {"index": index, "code": gray.astype(float), "vout": VREFL + gray * LSB,
            "avdd": np.full(index.size, AVDD), "dvdd_pin": np.full(index.size, DVDD),
            "en": np.full(index.size, DVDD), "boost": np.zeros(index.size)}
    for bit in range(8):
        high = (gray >> bit) & 1
        rows[f"v(xdut.xcore.code{bit})"] = AVDD * high
        rows[f"v(xdut.xcore.code{bit}_n)"] = AVDD * (1 - high)
    rows["v(xdut.xcore.enable)"] = np.full(index.size, AVDD)
    rows["v(xdut.xcore.enable_n)"] = np.zeros(index.size)
    rows["v(xdut.xcore.boost_a)"] = np.zeros(index.size)
    rows["v(xdut.xcore.boost_a_n)"] = np.full(index.size, AVDD)
    return rows


def write_sweep(tmp_path, rows, leave_out=()):
    (tmp_path / "run.sp").write_text("* deck\n")
    names = [name for name in rows if name not in leave_out]
    lines = [" ".join(names)] + [" ".join(f"{rows[name][row]:.10e}" for name in names) for row in range(rows["index"].size)]
    path = tmp_path / "linearity.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shifters_on_their_rails_pass(tmp_path):
    codes = read_sweep(write_sweep(tmp_path, sweep_rows()))
    assert np.array_equal(codes["code"][np.argsort(codes["code"])], CODES)
    assert shifter_off_rail(codes).size == 0
    assert np.max(np.abs(dnl(codes["code"], codes["vout"]))) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("output, level", [("v(xdut.xcore.code3)", 0.5), ("v(xdut.xcore.code5_n)", 0.96),
                                           ("v(xdut.xcore.enable)", 0.9), ("v(xdut.xcore.boost_a_n)", 0.06)])
def test_shifter_off_its_rail_is_caught(tmp_path, output, level):
    rows = sweep_rows()
    row = 4 * 77
    rows[output][row] = level * AVDD
    codes = read_sweep(write_sweep(tmp_path, rows))
    gray = 77 ^ (77 >> 1)
    assert list(shifter_off_rail(codes)) == [gray]


def test_shifter_within_tolerance_passes(tmp_path):
    rows = sweep_rows()
    rows["v(xdut.xcore.code0)"][rows["v(xdut.xcore.code0)"] > 0] = 0.96 * AVDD
    rows["v(xdut.xcore.code0_n)"][rows["v(xdut.xcore.code0_n)"] == 0] = 0.04 * AVDD
    assert shifter_off_rail(read_sweep(write_sweep(tmp_path, rows))).size == 0


def test_off_rail_between_codes_is_not_reported(tmp_path):
    rows = sweep_rows()
    rows["v(xdut.xcore.code1)"][4 * 10 + 2] = 0.5 * AVDD
    assert shifter_off_rail(read_sweep(write_sweep(tmp_path, rows))).size == 0


def test_missing_probe_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column"):
        read_sweep(write_sweep(tmp_path, sweep_rows(), leave_out=["v(xdut.xcore.enable_n)"]))


@pytest.mark.parametrize("word", ["nan", "x"])
def test_garbled_sweep_fails(tmp_path, word):
    path = write_sweep(tmp_path, sweep_rows())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[5], word, 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_sweep(path)


def test_truncated_sweep_fails(tmp_path):
    rows = {name: values[:-8] for name, values in sweep_rows().items()}
    with pytest.raises(MeasureError, match="whole indices"):
        read_sweep(write_sweep(tmp_path, rows))


def test_table_older_than_the_deck_fails(tmp_path):
    path = write_sweep(tmp_path, sweep_rows())
    deck = tmp_path / "run.sp"
    os.utime(path, (deck.stat().st_mtime - 10,) * 2)
    with pytest.raises(MeasureError, match="older"):
        read_sweep(path)


def test_main_fails_on_an_off_rail_code(tmp_path, monkeypatch, capsys):
    rows = sweep_rows()
    rows["v(xdut.xcore.code7)"][4 * 200] = 0.5 * AVDD
    write_sweep(tmp_path, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="off its rail at 1 of 256 codes"):
        main()
    assert "shifter_off_rail = 1" in capsys.readouterr().out
