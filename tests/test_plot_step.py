import numpy as np
import pytest

from benches.plot_step import period_errors, printed, supply
from ringvco.measure import MeasurementError

FAST, SLOW = 1 / 440e6, 1 / 436e6
STEP = 9 * FAST
TIME = np.linspace(0, 40e-9, 80001)


def ring():
    """A sine at FAST up to STEP and at SLOW after it; a period starts exactly at STEP."""
    cycles = np.where(TIME < STEP, TIME / FAST, STEP / FAST + (TIME - STEP) / SLOW)
    return 0.4 * np.sin(2 * np.pi * cycles)


def test_each_period_against_its_own_supply():
    begins, errors = period_errors(TIME, ring(), [(0.0, FAST), (STEP - FAST / 2, SLOW)], 0.04)
    assert np.abs(errors).max() < 0.01
    assert begins.size > 15


def test_wrong_reference_shows_with_its_sign():
    begins, errors = period_errors(TIME, ring(), [(0.0, FAST)], 0.04)
    assert errors[begins > STEP] == pytest.approx(100 * (SLOW / FAST - 1), abs=0.01)
    assert errors[begins > STEP].min() > 0.8


def test_pieces_out_of_order_fail():
    with pytest.raises(MeasurementError):
        period_errors(TIME, ring(), [(STEP, SLOW), (0.0, FAST)], 0.04)
    with pytest.raises(MeasurementError):
        period_errors(TIME, ring(), [(STEP, SLOW)], 0.04)


def test_flat_record_fails():
    with pytest.raises(MeasurementError):
        period_errors(TIME, np.zeros_like(TIME), [(0.0, FAST)], 0.04)


def test_step_up_at_typical_and_down_at_the_top():
    time = np.array([0.0, 30e-9, 70e-9])
    level, size = supply(time, 1.80)
    assert size == pytest.approx(0.1) and level == pytest.approx([1.80, 1.90, 1.80])
    level, size = supply(time, 1.98)
    assert size == pytest.approx(-0.1) and level == pytest.approx([1.98, 1.88, 1.98])


def test_printed_figure():
    assert printed("f_static_mhz = 439.9977\nf_stepped_mhz = 440.8499\n", "f_stepped_mhz") == 440.8499
    with pytest.raises(MeasurementError):
        printed("f_static_mhz = 439.9977\n", "f_stepped_mhz")
