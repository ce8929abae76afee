# ----------------------------------------------------------------------------
# test_timing.py : band exits, settling, crossings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.data import MeasureError
from measure.reference import LSB
from measure.timing import crossings, first_crossing, last_exit, settling_time
from measure.wake import charge, overshoot, release, request_phase, wake_time

US = 1e-6


def exponential(tau, start=0.0, final=1.0, stop=20 * US, points=20001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))
    return t, v


def test_exponential_settling_matches_log_rule():
    t, v = exponential(0.2 * US, start=1 * US)
    band = 1e-3
    expected = 0.2 * US * np.log(1 / band)
    assert settling_time(t, v, 1 * US, 19 * US, band) == pytest.approx(expected, rel=2e-3)


def test_slower_waveform_settles_later_in_either_order():
    t, fast = exponential(0.1 * US)
    _, slow = exponential(0.2 * US)
    fast_time = settling_time(t, fast, 0, 19 * US, 1e-3)
    slow_time = settling_time(t, slow, 0, 19 * US, 1e-3)
    assert slow_time == pytest.approx(2 * fast_time, rel=5e-3)


def test_last_exit_not_first_entry():
    t = np.linspace(0, 10 * US, 10001)
    v = np.ones_like(t)
    v[t < 1 * US] = 0.0
    v[(t >= 2 * US) & (t < 3 * US)] = 1.1
    assert last_exit(t, v, 0, 1.0, 0.01) == pytest.approx(3 * US, abs=2e-9)


def test_falling_waveform_uses_lower_edge():
    t = np.linspace(0, 10 * US, 10001)
    v = 1 + np.exp(-t / US)
    assert last_exit(t, v, 0, 1.0, 0.01) == pytest.approx(US * np.log(100), rel=1e-3)


def test_never_leaving_the_band_gives_start():
    t = np.linspace(0, 1 * US, 101)
    assert last_exit(t, np.full_like(t, 0.5), 0.2 * US, 0.5, 0.01) == 0.2 * US


def test_ending_outside_band_fails():
    t = np.linspace(0, 1 * US, 101)
    with pytest.raises(MeasureError, match="ends outside"):
        last_exit(t, t / US, 0, 0.5, 0.01)


def test_end_beyond_data_fails():
    t, v = exponential(0.1 * US, stop=5 * US)
    with pytest.raises(MeasureError, match="no data"):
        settling_time(t, v, 0, 6 * US, 1e-3)


def test_time_not_increasing_fails():
    with pytest.raises(MeasureError):
        last_exit([0, 2, 1], [0, 1, 1], 0, 1, 0.1)


def test_crossings_sense_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(crossings(t, v, 0.25, rising=True)) == pytest.approx([0.25, 2.25])
    assert list(crossings(t, v, 0.25, rising=False)) == pytest.approx([1.75, 3.75])
    assert first_crossing(t, v, 0.25, 1.0) == pytest.approx(2.25)
    assert first_crossing(t, v, 0.25, 3.0) is None


def test_wake_band_is_half_an_lsb():
    t = np.linspace(0, 20 * US, 20001)
    v = np.full_like(t, 0.95)
    v[t < 8 * US] -= 0.4 * LSB
    v[t < 5 * US] -= 0.3 * LSB
    v[t < 2 * US] -= 2.3 * LSB
    assert wake_time(t, v, 0) == pytest.approx(5 * US, abs=2e-9)


def test_wake_reenters_band():
    t = np.linspace(0, 20 * US, 20001)
    v = np.full_like(t, 0.95)
    v[t < 1 * US] = 0.0
    v[(t >= 1.5 * US) & (t < 2.25 * US)] = 0.95 - 4 * LSB
    assert wake_time(t, v, 0) == pytest.approx(2.25 * US, abs=2e-9)


def test_request_phase_after_rising_edge():
    t = np.linspace(0, 2 * US, 20001)
    clock = ((t % 250e-9) < 125e-9).astype(float)
    request = (t > 1.01 * US).astype(float)
    rise, phase = request_phase(t, clock, request, 0.5)
    assert rise == pytest.approx(1.01 * US, abs=1e-10)
    assert phase == pytest.approx(10e-9, abs=2e-10)


def test_overshoot_in_lsb_above_the_settled_value():
    t = np.linspace(0, 20 * US, 20001)
    v = np.full_like(t, 0.95)
    v[t < 0.3 * US] = 0.0
    v[(t >= 0.3 * US) & (t < 0.4 * US)] = 0.95 + 7 * LSB
    v[(t >= 0.4 * US) & (t < 0.5 * US)] = 0.95 - 12 * LSB
    assert overshoot(t, v, 0) == pytest.approx(7, abs=1e-6)


def test_overshoot_is_zero_for_an_approach_from_below():
    t, v = exponential(0.1 * US, final=0.95)
    assert overshoot(t, v, 0) == 0.0


def test_overshoot_ignores_what_comes_before_the_request():
    t = np.linspace(0, 20 * US, 20001)
    v = np.full_like(t, 0.95)
    v[t < 1 * US] = 1.5
    assert overshoot(t, v, 1 * US) == 0.0
    assert overshoot(t, v, 0) == pytest.approx(0.55 / LSB, rel=1e-6)


# ------------------------------------------------------------------ release --

def test_release_move_and_current_after_the_fall():
    t = np.linspace(0, 20e-6, 20001)
    start, fall = 1e-6, 2e-6
    vout = 0.95 - 0.3 * LSB * np.exp(-np.maximum(t - fall, 0) / 1e-6) * (t >= fall)
    current = 90e-6 + 60e-6 * np.exp(-np.maximum(t - fall, 0) / 1e-6) * (t >= fall) + 60e-6 * (t < fall)
    move, excess = release(t, vout, current, fall, start, start + 0.4e-6)
    assert move == pytest.approx(0.3, rel=1e-3)
    assert excess == pytest.approx(100 * 60 / 90 * np.exp(-2), rel=1e-3)


def test_release_without_settled_current_fails():
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError, match="no settled supply current"):
        release(t, np.full(t.size, 0.95), np.zeros(t.size), 2e-6, 1e-6, 1.4e-6)


def test_release_move_starts_after_the_wake_when_boost_falls_first():
    t = np.linspace(0, 20e-6, 20001)
    start, fall, woken = 1e-6, 1.3e-6, 1.6e-6
    final = 1.69
    vout = np.where(t < woken, final - 100 * LSB * (woken - t) / (woken - start), final)
    vout = vout - 0.2 * LSB * ((t > 2e-6) & (t < 3e-6))
    current = np.full(t.size, 90e-6)
    move, _ = release(t, vout, current, fall, start, woken)
    assert move == pytest.approx(0.2, rel=1e-2)
    late, _ = release(t, vout, current, 2.5e-6, start, woken)
    assert late == pytest.approx(0.2, rel=1e-2)


def test_charge_is_the_current_integral():
    t = np.linspace(0, 4e-6, 4001)
    assert charge(t, np.full(t.size, 100e-6), 1e-6, 3.5e-6) == pytest.approx(250e-12, rel=1e-6)
    with pytest.raises(MeasureError, match="too few points"):
        charge(t, np.full(t.size, 100e-6), 1.00001e-6, 1.00002e-6)
