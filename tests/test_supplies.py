# ----------------------------------------------------------------------------
# test_supplies.py : supply sequencing figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.data import MeasureError
from measure.supplies import CORE, SHIFTED, end_failures, quiet_time, supply_current

US = 1e-6


def table(case, avdd=3.6, dvdd=1.2, inputs=None, outputs=None, vdac=0.2):
    """A one-point end state; inputs and outputs as {pin: level} fractions of their rails."""
    inputs = inputs or {}
    outputs = outputs or {}
    data = {"case_id": np.array([case]), "avdd": np.array([avdd]), "dvdd": np.array([dvdd]),
            f"{CORE}vdac": np.array([vdac])}
    for pin, output in SHIFTED:
        data[pin] = np.array([inputs.get(pin, 0.0) * dvdd])
        data[output] = np.array([outputs.get(pin, 0.0) * avdd])
    return data


# Quiet time

def test_quiet_time_is_the_last_loud_sample_after_the_event():
    t = np.arange(0, 20.5, 0.5) * US
    current = np.where(t < 7.2 * US, 1e-6, 50e-9)
    assert quiet_time(t, current, 5 * US) == pytest.approx(2.5 * US)


def test_a_late_spike_moves_the_quiet_time():
    t = np.arange(0, 20.5, 0.5) * US
    current = np.full(t.size, 10e-9)
    current[t == 12 * US] = 200e-9
    assert quiet_time(t, current, 5 * US) == pytest.approx(7.5 * US)


def test_quiet_from_the_event_is_zero_and_never_quiet_is_none():
    t = np.arange(0, 10.5, 0.5) * US
    assert quiet_time(t, np.full(t.size, 10e-9), 2 * US) == 0.0
    assert quiet_time(t, np.full(t.size, 1e-6), 2 * US) is None


def test_event_after_the_data_fails():
    t = np.arange(0, 10.5, 0.5) * US
    with pytest.raises(MeasureError, match="event"):
        quiet_time(t, np.zeros(t.size), 11 * US)


def test_supply_current_adds_magnitudes():
    data = {"i_avdd": np.array([24e-9]), "i_dvdd": np.array([-20e-9]), "i_ibias": np.array([1e-9])}
    assert supply_current(data)[0] == pytest.approx(45e-9)


# End state

def test_dvdd_absent_with_everything_low_passes():
    assert end_failures(table(1, dvdd=0.0), 1) == []


def test_enable_left_high_without_dvdd_is_a_miss():
    missed = end_failures(table(2, dvdd=0.0, outputs={"en": 1.0}), 2)
    assert missed == ["enable at 3.6 V"]


def test_ladder_off_code_zero_without_dvdd_is_a_miss():
    missed = end_failures(table(1, dvdd=0.0, vdac=0.2 + 1.5 / 256), 1)
    assert len(missed) == 1 and "ladder" in missed[0]


def test_ladder_may_hold_the_code_while_dvdd_is_up():
    pattern = {"d7": 1.0}
    assert end_failures(table(3, inputs=pattern, outputs=pattern, vdac=0.95), 3) == []


def test_shifters_must_follow_their_inputs_in_both_orders():
    pattern = {"d0": 1.0, "d2": 1.0, "d5": 1.0, "d7": 1.0}
    for case in (3, 4):
        assert end_failures(table(case, inputs=pattern, outputs=pattern), case) == []
        swapped = {**pattern, "d1": 1.0}
        missed = end_failures(table(case, inputs=pattern, outputs=swapped), case)
        assert missed == ["code1 at 3.6 V"]
        stuck = {pin: level for pin, level in pattern.items() if pin != "d5"}
        missed = end_failures(table(case, inputs=pattern, outputs=stuck), case)
        assert missed == ["code5 at 0 V"]


def test_an_input_between_the_rails_fails():
    with pytest.raises(MeasureError, match="between the rails"):
        end_failures(table(3, inputs={"d3": 0.5}), 3)


def test_avdd_not_up_at_the_end_fails():
    with pytest.raises(MeasureError, match="AVDD"):
        end_failures(table(1, avdd=1.0), 1)
