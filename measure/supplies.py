# ----------------------------------------------------------------------------
# supplies.py : supply sequencing, end state and quiet time
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.data import MeasureError, figure, read_table, run_folder
from measure.supply import average

CASES = {1: "DVDD absent", 2: "DVDD falls while awake", 3: "AVDD then DVDD", 4: "DVDD then AVDD"}
PINS = ("i_avdd", "i_dvdd", "i_ibias")
QUIET = 100e-9
WINDOW = 1e-6
LSB = 1.5 / 256
VREFL = 0.2
CORE = "xdut.xcore."
SHIFTED = [(f"d{bit}", f"{CORE}code{bit}") for bit in range(8)] + [("en", f"{CORE}enable"), ("boost", f"{CORE}boost_a")]
COLUMNS = ("time", "case_id", "event", "avdd", "dvdd", "i_reference", f"{CORE}vdac") + PINS + tuple(
    name for pair in SHIFTED for name in pair)


def supply_current(table):
    """Sum of the magnitudes of the pin currents, so that no pin's current hides another's."""
    return sum(np.abs(table[pin]) for pin in PINS)


def quiet_time(t, current, event, limit=QUIET):
    """Time after event from which current stays at or below limit; None if it never does."""
    after = t >= event
    if not np.any(after):
        raise MeasureError(f"the event at {event:g} s lies after the data")
    loud = np.nonzero(after & (current > limit))[0]
    if loud.size == 0:
        return 0.0
    last = loud[-1]
    if last == t.size - 1:
        return None
    return float(t[last + 1] - event)


def input_levels(table, dvdd):
    """Logic level of every core input at the end; a level between the rails is a broken stimulus."""
    levels = {}
    for pin, _ in SHIFTED:
        level = float(table[pin][-1])
        if dvdd <= 0:
            if abs(level) > 0.1:
                raise MeasureError(f"input {pin} ends at {level:.3g} V with DVDD absent")
            levels[pin] = False
            continue
        if 0.1 < level / dvdd < 0.9:
            raise MeasureError(f"input {pin} ends at {level:.3g} V, between the rails")
        levels[pin] = level / dvdd >= 0.9
    return levels


def end_failures(table, case):
    """Shifter outputs against their inputs, and the ladder at code 0 with DVDD absent."""
    avdd = table["avdd"][-1]
    dvdd = table["dvdd"][-1]
    if avdd < 2.5:
        raise MeasureError(f"AVDD ends at {avdd:.3g} V")
    levels = input_levels(table, dvdd)
    failures = []
    for pin, output in SHIFTED:
        expected = levels[pin] if case in (3, 4) else False
        value = table[output][-1] / avdd
        if expected and value < 0.9 or not expected and value > 0.1:
            failures.append(f"{output[len(CORE):]} at {table[output][-1]:.3g} V")
    if dvdd <= 0:
        error = abs(table[f"{CORE}vdac"][-1] - VREFL) / LSB
        if error > 0.5:
            failures.append(f"ladder {error:.2f} LSB from code 0")
    return failures


def main():
    table = read_table(run_folder() / "supplies.txt", COLUMNS)
    t = table["time"]
    case = int(round(table["case_id"][0]))
    if case not in CASES:
        raise MeasureError(f"unknown case {table['case_id'][0]:g}")
    event = float(table["event"][0])
    current = supply_current(table)

    end = (t[-1] - WINDOW, t[-1])
    figure("i_end_na", average(t, current, *end) * 1e9, 4)
    figure("i_avdd_end_na", average(t, table["i_avdd"], *end) * 1e9, 4)
    figure("i_reference_end_na", average(t, table["i_reference"], *end) * 1e9, 4)
    figure("i_peak_ua", float(np.max(current)) * 1e6, 4)

    quiet = quiet_time(t, current, event)
    if quiet is None:
        quiet = float(t[-1] - event)
        print(f"note: the current never returns to {QUIET * 1e9:.0f} nA; t_quiet_us is the time left in the run")
    figure("t_quiet_us", quiet * 1e6, 4)

    failures = end_failures(table, case)
    figure("failures", len(failures))
    print(f"note: case {case}, {CASES[case]}, judged from {event * 1e6:.1f} us")
    for failure in failures:
        print(f"note: miss: {failure}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supplies: {error}")
