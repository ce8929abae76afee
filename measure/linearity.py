# ----------------------------------------------------------------------------
# linearity.py : DNL, mid-code error and shifter rails over 256 codes
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.data import MeasureError, figure, read_table, run_folder
from measure.reference import LSB, ideal_output

# Rail window, as a fraction of AVDD
RAIL_TOLERANCE = 0.05

PINS    = ["index", "code", "vout", "avdd", "dvdd_pin", "en", "boost"]
OUTPUTS = [f"xdut.xcore.code{bit}" for bit in range(8)] + [f"xdut.xcore.code{bit}_n" for bit in range(8)] \
          + ["xdut.xcore.enable", "xdut.xcore.enable_n", "xdut.xcore.boost_a", "xdut.xcore.boost_a_n"]


def ordered_codes(code, output):
    """Outputs sorted by code; every code from 0 to 255 must appear once."""
    code = np.asarray(code, dtype=float)
    output = np.asarray(output, dtype=float)
    if code.size != 256 or output.size != 256:
        raise MeasureError(f"{code.size} codes, not 256")
    order = np.argsort(code, kind="stable")
    if not np.array_equal(code[order], np.arange(256)):
        raise MeasureError("codes are not each of 0 to 255 once")
    return output[order]


def dnl(code, output):
    """DNL of every step, in LSB measured between the end points."""
    output = ordered_codes(code, output)
    step = (output[-1] - output[0]) / 255
    if step <= 0:
        raise MeasureError("the output falls from code 0 to code 255")
    return np.diff(output) / step - 1


def midcode_error(code, output):
    """|output(128) - (VREFL + 128 LSB)| in ideal LSB."""
    output = ordered_codes(code, output)
    return abs(output[128] - ideal_output(128)) / LSB


def reported_codes(table):
    """The rows at whole values of the swept index, one for each code."""
    index = table["index"]
    whole = np.abs(index - np.round(index)) < 1e-6
    if not np.array_equal(np.round(index[whole]), np.arange(256)):
        raise MeasureError(f"the sweep holds {np.count_nonzero(whole)} whole indices, not 0 to 255 once each")
    return {name: values[whole] for name, values in table.items()}


def asked_rails(codes):
    """For every shifter output, True where its pin asks for AVDD."""
    code = np.round(codes["code"]).astype(int)
    asked = {}
    for bit in range(8):
        high = (code >> bit) & 1 == 1
        asked[f"xdut.xcore.code{bit}"] = high
        asked[f"xdut.xcore.code{bit}_n"] = ~high
    for pin, output in (("en", "xdut.xcore.enable"), ("boost", "xdut.xcore.boost_a")):
        high = codes[pin] > codes["dvdd_pin"] / 2
        asked[output] = high
        asked[output + "_n"] = ~high
    return asked


def shifter_off_rail(codes):
    """Codes at which a level shifter output lies off the rail that its pin asks for."""
    off = np.zeros(codes["code"].size, dtype=bool)
    for output, high in asked_rails(codes).items():
        rail = np.where(high, codes["avdd"], 0.0)
        off |= np.abs(codes[output] - rail) > RAIL_TOLERANCE * codes["avdd"]
    return np.round(codes["code"][off]).astype(int)


def read_sweep(path):
    """Whole-index rows of the sweep table, which must be newer than the deck beside it."""
    deck = path.parent / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: missing")
    if path.is_file() and path.stat().st_mtime < deck.stat().st_mtime:
        raise MeasureError(f"{path}: older than {deck.name}, so not written by this run")
    return reported_codes(read_table(path, PINS + OUTPUTS))


def main():
    codes = read_sweep(run_folder() / "linearity.txt")

    steps = dnl(codes["code"], codes["vout"])
    worst = int(np.argmax(np.abs(steps)))
    figure("dnl_max_lsb", float(np.abs(steps[worst])), 4)
    figure("dnl_worst_code", worst + 1)
    figure("midcode_error_lsb", midcode_error(codes["code"], codes["vout"]), 4)

    off = shifter_off_rail(codes)
    figure("shifter_off_rail", off.size)
    if off.size:
        raise MeasureError(f"a level shifter output is off its rail at {off.size} of 256 codes, first at code {off.min()}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"linearity: {error}")
