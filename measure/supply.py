# ----------------------------------------------------------------------------
# supply.py : active and power-down currents from a transient
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.data import MeasureError, figure, read_table, run_folder
from measure.timing import first_crossing

PINS = ("i_avdd", "i_dvdd", "i_ibias")
WINDOW = 4e-6


def average(t, value, start, end):
    """Mean of value over [start, end] by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if end <= start:
        raise MeasureError("the averaging window is empty")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the data")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(end, t, value)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start))


def windows(t, enable, level):
    """The last WINDOW before enable falls (active) and the last WINDOW of the run (power-down)."""
    rise = first_crossing(t, enable, level, t[0], rising=True)
    if rise is None:
        raise MeasureError("enable never rises")
    fall = first_crossing(t, enable, level, rise, rising=False)
    if fall is None:
        raise MeasureError("enable never falls")
    if fall - rise < 2 * WINDOW or t[-1] - fall < 2 * WINDOW:
        raise MeasureError("the active or power-down state is shorter than two windows")
    return (fall - WINDOW, fall), (t[-1] - WINDOW, t[-1])


def main():
    table = read_table(run_folder() / "supply.txt", ("time", "en", "i_reference") + PINS)
    t = table["time"]
    active, powerdown = windows(t, table["en"], 0.5 * np.max(table["en"]))
    totals = {}
    for state, (start, end), scale, unit in (("active", active, 1e6, "ua"), ("powerdown", powerdown, 1e9, "na")):
        currents = {pin: average(t, table[pin], start, end) for pin in PINS}
        for pin, current in currents.items():
            figure(f"{pin}_{state}_{unit}", current * scale, 4)
        totals[state] = sum(currents.values()) * scale
    figure("i_active_ua", totals["active"], 4)
    figure("i_powerdown_na", totals["powerdown"], 4)
    figure("i_reference_powerdown_na", average(t, table["i_reference"], *powerdown) * 1e9, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply: {error}")
