from pathlib import Path

import numpy as np
import pytest

from ringvco import measure, wave
from ringvco.measure import MeasurementError

TIME = np.linspace(0, 60e-9, 120001)
PERIOD = 1 / 440e6
STEP = 20e-9


def ring(first_error=0.0, settled_error=0.0, stop=None):
    """A 440 MHz sine whose first period starting after STEP is longer by first_error, and every later one by settled_error."""
    edges = [0.0]
    while edges[-1] < TIME[-1] + PERIOD:
        if edges[-1] < STEP:
            error = 0.0
        elif edges[-2] < STEP:
            error = first_error
        else:
            error = settled_error
        edges.append(edges[-1] + PERIOD * (1 + error))
    edges = np.array(edges)
    index = np.searchsorted(edges, TIME, side="right") - 1
    phase = index + (TIME - edges[index]) / (edges[index + 1] - edges[index])
    value = 0.4 * np.sin(2 * np.pi * phase)
    if stop is not None:
        value[TIME > stop] = 0.0
    return value


# PERIODS

def test_periods_known():
    begins, lengths = measure.periods(TIME, ring(), start=10e-9, stop=30e-9)
    assert lengths == pytest.approx(np.full(lengths.size, PERIOD), rel=1e-5)
    assert lengths.size == 8
    assert begins[0] >= 10e-9


def test_first_period_after_step():
    error, when = measure.period_error(TIME, ring(0.02, 0.005), STEP, 30e-9, PERIOD * 1.005, 0.04)
    assert error == pytest.approx(100 * (1.02 / 1.005 - 1), abs=0.01)
    assert 0 <= when - STEP < PERIOD


def test_short_period_keeps_its_sign():
    error, _ = measure.period_error(TIME, ring(-0.02, -0.005), STEP, 30e-9, PERIOD * 0.995, 0.04)
    assert error == pytest.approx(100 * (0.98 / 0.995 - 1), abs=0.01)


def test_settled_ring_gives_no_error():
    error, _ = measure.period_error(TIME, ring(), STEP, 30e-9, PERIOD, 0.04)
    assert abs(error) < 0.01


def test_period_before_window_not_counted():
    error, _ = measure.period_error(TIME, ring(0.05, 0.0), STEP + 5e-9, 30e-9, PERIOD, 0.04)
    assert abs(error) < 0.01


# FAILURES

def test_ring_that_stops_fails():
    with pytest.raises(MeasurementError, match="stalls"):
        measure.period_error(TIME, ring(stop=35e-9), STEP, 30e-9, PERIOD, 0.04)


def test_flat_record_fails():
    with pytest.raises(MeasurementError, match="whole periods"):
        measure.period_error(TIME, np.zeros(TIME.size), STEP, 30e-9, PERIOD, 0.04)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="does not cover"):
        measure.period_error(TIME, ring(), STEP, 50e-9, PERIOD, 0.04)


@pytest.mark.parametrize("reference", [0.0, -PERIOD, float("nan")])
def test_bad_reference_fails(reference):
    with pytest.raises(MeasurementError):
        measure.period_error(TIME, ring(), STEP, 30e-9, reference, 0.04)


def test_nan_in_record_fails():
    value = ring()
    value[5000] = np.nan
    with pytest.raises(MeasurementError):
        measure.period_error(TIME, value, STEP, 30e-9, PERIOD, 0.04)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "no_such_file.txt"])
def test_bad_record_file_fails(name):
    with pytest.raises(MeasurementError):
        wave.read(Path(__file__).parent / "cases" / name)


# FIGURE

def test_dynamic_pushing_known():
    figure, shares = measure.dynamic_pushing([(0.1, 0.3), (-0.1, -0.1)])
    assert figure == pytest.approx(3.0)
    assert shares == pytest.approx([3.0, 1.0])


@pytest.mark.parametrize("steps", [[(0.1, -0.5), (-0.1, 0.2)], [(-0.1, 0.2), (0.1, -0.5)]])
def test_dynamic_pushing_picks_worst_in_both_orders(steps):
    assert measure.dynamic_pushing(steps)[0] == pytest.approx(5.0)


@pytest.mark.parametrize("steps", [[], [(0.0, 0.2)], [(0.1, float("nan"))], [(float("inf"), 0.2)]])
def test_dynamic_pushing_refuses_bad_steps(steps):
    with pytest.raises(MeasurementError):
        measure.dynamic_pushing(steps)
