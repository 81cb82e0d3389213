import numpy as np
import pytest

from benches import whole_post
from ringvco.measure import MeasurementError

TIME = np.linspace(0, 150e-9, 150001)


def columns(ring, clock, divided, vdd=1.8):
    def square(frequency):
        return np.where((TIME * frequency) % 1.0 < 0.5, vdd, 0.0)

    return {"time": TIME, "v(xdut.outp)": 0.25 * np.sin(2 * np.pi * ring * TIME),
            "v(xdut.outn)": -0.25 * np.sin(2 * np.pi * ring * TIME), "v(ckout)": square(clock), "v(div)": square(divided)}


def test_rates_known():
    ring, clock, divided, swing = whole_post.rates(columns(500e6, 500e6, 250e6), 1.8)
    assert ring == pytest.approx(500e6, rel=1e-3)
    assert clock == pytest.approx(500e6, rel=1e-3)
    assert divided == pytest.approx(250e6, rel=1e-3)
    assert swing == pytest.approx(1.0, rel=1e-3)


def test_dropped_pulses_move_the_ratio():
    ring, _, divided, _ = whole_post.rates(columns(1.1e9, 370e6, 185e6), 1.8)
    assert ring / divided == pytest.approx(5.95, rel=0.01)


@pytest.mark.parametrize("ratios", [[2.0, 2.9], [2.9, 2.0], [1.98, 2.005], [2.005, 1.98]])
def test_worst_ratio_either_order(ratios):
    assert whole_post.worst_ratio(ratios) == max(ratios, key=lambda ratio: abs(ratio - 2))
    assert whole_post.worst_ratio(ratios) != 2.0 and whole_post.worst_ratio(ratios) != 2.005


def test_worst_ratio_refuses_nothing():
    with pytest.raises(MeasurementError):
        whole_post.worst_ratio([])


def test_missing_divider_trace_fails():
    data = columns(500e6, 500e6, 250e6)
    del data["v(div)"]
    with pytest.raises(MeasurementError, match="v\\(div\\)"):
        whole_post.rates(data, 1.8)


def test_stopped_divider_fails():
    data = columns(500e6, 500e6, 250e6)
    data["v(div)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError):
        whole_post.rates(data, 1.8)


# READY

def ready_columns(clock=400e6, bias_ok_at=30e-9, edges=34, vdd=1.8):
    """bias_ok rising at bias_ok_at and READY rising `edges` CKOUT rising edges later."""
    clock_high = (TIME * clock) % 1.0 < 0.5
    rises = np.arange(1, 200) / clock
    after = rises[rises > bias_ok_at]
    ready_at = after[edges - 1] + 0.1e-9 if edges > 0 else bias_ok_at - 5e-9
    return {"time": TIME, "v(ckout)": np.where(clock_high, vdd, 0.0),
            "v(en)": np.where(TIME > 1.1e-9, vdd, 0.0),
            "v(xdut.bias_ok)": np.where(TIME > bias_ok_at, vdd, 0.0),
            "v(ready)": np.where(TIME > ready_at, vdd, 0.0)}


def test_ready_count_known():
    edges, delay = whole_post.ready_count(ready_columns(edges=34), 1.8)
    assert edges == 34
    assert delay == pytest.approx(30e-9 + 34 * 2.5e-9 - 1.1e-9, abs=3e-9)


def test_ready_count_follows_the_clock():
    assert whole_post.ready_count(ready_columns(clock=800e6, edges=34), 1.8)[0] == 34
    assert whole_post.ready_count(ready_columns(edges=17), 1.8)[0] == 17


def test_ready_before_bias_ok_counts_zero():
    assert whole_post.ready_count(ready_columns(edges=0), 1.8)[0] == 0


def test_ready_that_never_rises_fails():
    data = ready_columns()
    data["v(ready)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="READY"):
        whole_post.ready_count(data, 1.8)


def test_ready_that_falls_again_fails():
    data = ready_columns()
    data["v(ready)"] = np.where((TIME > 120e-9) & (TIME < 130e-9), 1.8, 0.0)
    with pytest.raises(MeasurementError, match="falls"):
        whole_post.ready_count(data, 1.8)


def test_missing_ready_trace_fails():
    data = ready_columns()
    del data["v(ready)"]
    with pytest.raises(MeasurementError, match="v\\(ready\\)"):
        whole_post.ready_count(data, 1.8)


@pytest.mark.parametrize("counts, worst", [([34, 40], 40), ([40, 34], 40), ([20, 33], 20), ([33, 20], 20), ([34, 35], 35), ([35, 34], 35)])
def test_worst_count_either_order(counts, worst):
    assert whole_post.worst_count(counts) == worst
