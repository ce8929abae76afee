# ----------------------------------------------------------------------------
# wake.py : wake time through the sequencer
# ----------------------------------------------------------------------------

import sys

import numpy as np

from measure.data import MeasureError, figure, read_table, run_folder
from measure.reference import LSB
from measure.timing import crossings, first_crossing, settling_time, value_at

SETTLED_AFTER = 15e-6
RELEASE_CHECK = 2e-6
HOLD          = 1e-6
SAMPLE_PERIOD = 10e-6


def request_phase(t, clock, request, level):
    """The request's rise, and its time after the last rising clock edge."""
    rise = first_crossing(t, request, level, t[0])
    if rise is None:
        raise MeasureError("en_req never rises")
    edges = crossings(t, clock, level)
    edges = edges[edges <= rise]
    if edges.size == 0:
        raise MeasureError("no rising clock edge before en_req")
    return rise, rise - edges[-1]


def wake_time(t, vout, start):
    """Last exit from the 0.5 LSB band around the output 15 us after start."""
    return settling_time(t, vout, start, start + SETTLED_AFTER, 0.5 * LSB)


def overshoot(t, vout, start):
    """Largest excursion above the output 15 us after start, in LSB; 0 when it never passes it."""
    final = value_at(t, vout, start + SETTLED_AFTER)
    after = np.asarray(t) >= start
    return max(float(np.max(np.asarray(vout)[after])) - final, 0.0) / LSB


def release(t, vout, current, fall, start, woken):
    """VOUT's largest move from its final value after BOOST falls, in LSB, and the
    supply current 2 us after the fall over the settled current, in percent.

    At short boost counts BOOST falls while the output still slews, so the
    move is taken from the later of the fall and the wake's end (woken).
    """
    final = value_at(t, vout, start + SETTLED_AFTER)
    after = np.asarray(t) >= max(fall, woken)
    move = float(np.max(np.abs(np.asarray(vout)[after] - final))) / LSB
    settled = value_at(t, current, start + SETTLED_AFTER)
    if settled <= 0:
        raise MeasureError("no settled supply current")
    excess = (value_at(t, current, fall + RELEASE_CHECK) / settled - 1.0) * 100.0
    return move, excess


def charge(t, current, start, end):
    """Charge drawn from start to end, by the trapezoid rule."""
    t = np.asarray(t)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points to integrate the supply current")
    time, value = t[inside], np.asarray(current)[inside]
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def main():
    table = read_table(run_folder() / "wake.txt",
                       ["time", "vout", "clk", "en_req", "boost", "ready", "i_avdd", "i_dvdd", "i_ibias"])
    t = table["time"]
    level = 0.5 * np.max(table["clk"])
    start, phase = request_phase(t, table["clk"], table["en_req"], level)
    woken = start + wake_time(t, table["vout"], start)
    figure("t_wake_us", (woken - start) * 1e6, 4)
    figure("overshoot_lsb", overshoot(t, table["vout"], start), 4)
    figure("en_req_phase_ns", phase * 1e9, 4)
    rises = {}
    for name in ("boost", "ready"):
        rises[name] = first_crossing(t, table[name], level, start)
        if rises[name] is None:
            raise MeasureError(f"{name} never rises")
        figure(f"t_{name}_rise_us", (rises[name] - start) * 1e6, 4)
    final = value_at(t, table["vout"], start + SETTLED_AFTER)
    figure("ready_error_lsb", abs(value_at(t, table["vout"], rises["ready"]) - final) / LSB, 4)
    fall = first_crossing(t, table["boost"], level, start, rising=False)
    if fall is None:
        raise MeasureError("boost never falls")
    figure("t_boost_fall_us", (fall - start) * 1e6, 4)

    # Release and charge per sample
    supply = table["i_avdd"] + table["i_dvdd"] + table["i_ibias"]
    move, excess = release(t, table["vout"], table["i_avdd"], fall, start, woken)
    figure("release_move_lsb", move, 4)
    figure("i_release_pct", excess, 4)
    sample = charge(t, supply, start, rises["ready"] + HOLD)
    figure("charge_per_sample_pc", sample * 1e12, 4)
    always_on = value_at(t, supply, start + SETTLED_AFTER) * SAMPLE_PERIOD
    figure("charge_over_always_on", sample / always_on, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"wake: {error}")
