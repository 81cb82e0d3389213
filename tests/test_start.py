import math

import numpy as np
import pytest

from benches import start_post
from ringvco import wave
from ringvco.measure import MeasurementError

TIME = np.linspace(0, 100e-9, 100001)
VDD = 1.8


def columns(rise_time=20e-9, amplitude=0.4, lag_deg=45.0, en_at=1e-9, ramp=False, vbn_tau=5e-9, ok_at=None):
    """A ring at 400 MHz whose envelope grows linearly from EN over rise_time."""
    envelope = amplitude * np.clip((TIME - en_at) / rise_time, 0.0, 1.0)
    phase = 2 * np.pi * 400e6 * TIME
    stage4 = envelope * np.sin(phase)
    stage3 = envelope * np.sin(phase + math.radians(lag_deg))
    settle = 1.0 - np.exp(-np.clip(TIME - en_at, 0.0, None) / vbn_tau)
    if ramp:
        supply = VDD * np.clip(TIME / 10e-9, 0.0, 1.0)
        enable = supply.copy()
    else:
        supply = np.full(TIME.size, VDD)
        enable = np.where(TIME > en_at, VDD, 0.0)
    # BIAS_OK rises by default once VBN is 99 % settled, ln(100) time constants after EN
    ok_at = en_at + vbn_tau * math.log(100) if ok_at is None else ok_at
    return {"time": TIME, "v(xdut.outp)": 1.5 + stage4 / 2, "v(xdut.outn)": 1.5 - stage4 / 2,
            "v(xdut.xcore.s3p)": 1.5 + stage3 / 2, "v(xdut.xcore.s3n)": 1.5 - stage3 / 2,
            "v(xdut.vbn)": 0.7 * settle, "v(xdut.vbp)": VDD - (VDD - 1.3) * settle,
            "v(xdut.bias_ok)": np.where(TIME > ok_at, VDD, 0.0), "v(en)": enable, "v(vdd)": supply,
            "v(ready)": np.zeros(TIME.size)}


def test_case_known():
    found = start_post.case_figures(columns(), VDD, False)
    # 0.8 V settled against 2 (VDD - VBP) = 1.0 V; 90 % of the envelope's 20 ns, counted at the
    # closing peak of the first full half cycle
    assert found["swing_ratio"] == pytest.approx(0.8, rel=1e-3)
    assert found["t_swing"] == pytest.approx(19e-9, abs=1.5e-9)
    assert found["phase"] == pytest.approx(45.0, abs=0.5)
    assert found["started"] == 1.0
    # within 10 mV of 0.7 V after ln(70) time constants
    assert found["vbn_settle"] == pytest.approx(5e-9 * math.log(70), rel=0.02)


def test_slower_ring_and_mode():
    slow = start_post.case_figures(columns(rise_time=40e-9, lag_deg=135.0), VDD, False)
    assert slow["t_swing"] == pytest.approx(36e-9, abs=1.5e-9)
    assert slow["phase"] == pytest.approx(135.0, abs=0.5)


def test_ramp_timed_from_supply():
    # VDD reaches 95 % at 9.5 ns; the envelope starts at 10 ns
    found = start_post.case_figures(columns(en_at=10e-9, ramp=True), VDD, True)
    assert start_post.start_time(columns(en_at=10e-9, ramp=True), VDD, True) == pytest.approx(9.5e-9, abs=2e-12)
    assert found["t_swing"] == pytest.approx(18.5e-9, abs=1.5e-9)


def test_stopped_ring_fails_and_never_reads_zero():
    data = columns()
    data["v(xdut.outp)"] = np.full(TIME.size, 1.6)
    data["v(xdut.outn)"] = np.full(TIME.size, 1.4)
    found = start_post.case_figures(data, VDD, False)
    assert found["started"] == 0.0
    assert found["t_swing"] > 50e-9
    assert abs(found["phase"] - 45.0) > 10.0


def test_weak_ring_fails():
    found = start_post.case_figures(columns(amplitude=0.25), VDD, False)
    assert found["started"] == 0.0 and found["t_swing"] > 50e-9


@pytest.mark.parametrize("times", [[12e-9, 30e-9], [30e-9, 12e-9]])
def test_worst_time_either_order(times):
    assert start_post.worst_time(times) == 30e-9


@pytest.mark.parametrize("phases", [[44.0, 58.0], [58.0, 44.0], [40.0, 47.0], [47.0, 40.0]])
def test_worst_phase_either_order(phases):
    assert start_post.worst_phase(phases) == max(phases, key=lambda phase: abs(phase - 45.0))


def test_nothing_to_judge_fails():
    with pytest.raises(MeasurementError):
        start_post.worst_time([])
    with pytest.raises(MeasurementError):
        start_post.worst_phase([])


def test_missing_trace_named():
    data = columns()
    del data["v(xdut.xcore.s3n)"]
    with pytest.raises(MeasurementError, match="s3n"):
        start_post.case_figures(data, VDD, False)


def test_enable_that_never_rises_fails():
    data = columns()
    data["v(en)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="EN"):
        start_post.case_figures(data, VDD, False)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "start_0_down.txt"
    path.write_text("time v(xdut.outp)\n0 1.5\n1e-12 abc\n")
    with pytest.raises(MeasurementError):
        wave.read(path)


def test_bias_ok_after_bias_is_clean():
    assert start_post.case_figures(columns(), VDD, False)["bias_ok_early"] == 0.0


def test_bias_ok_early_known():
    # VBN reaches 90 % ln(10) time constants after EN; BIAS_OK 2 ns after EN is high too early
    # for 5 ns * ln(10) - 2 ns = 9.51 ns
    found = start_post.case_figures(columns(ok_at=3e-9), VDD, False)
    assert found["bias_ok_early"] == pytest.approx(5e-9 * math.log(10) - 2e-9, abs=5e-12)


def test_bias_ok_high_in_power_down_counts():
    data = columns(en_at=30e-9)
    data["v(xdut.bias_ok)"] = np.where(TIME < 10e-9, VDD, data["v(xdut.bias_ok)"])
    assert start_post.case_figures(data, VDD, False)["bias_ok_early"] == pytest.approx(10e-9, abs=5e-12)


def test_bias_that_never_comes_up_fails():
    data = columns()
    data["v(xdut.vbn)"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="VBN"):
        start_post.case_figures(data, VDD, False)


def test_timed_from_last_en_rise():
    # EN high from the start, low from 30 to 40 ns; the ring restarts from the rise at 40 ns
    data = columns(en_at=40e-9)
    data["v(en)"] = np.where((TIME > 30e-9) & (TIME <= 40e-9), 0.0, VDD)
    assert start_post.start_time(data, VDD, False) == pytest.approx(40e-9, abs=1e-12)
    assert start_post.case_figures(data, VDD, False)["t_swing"] == pytest.approx(19e-9, abs=1.5e-9)


def test_floor_ratio_known():
    # 0.4 V peak-to-peak per side, 0.8 V differential, against 2 (1.8 - 1.3) V
    found = start_post.case_figures(columns(), VDD, False)
    assert found["swing_ratio"] == pytest.approx(0.8, rel=1e-3)
    weak = start_post.case_figures(columns(amplitude=0.25), VDD, False)
    assert weak["swing_ratio"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("ratios", [[0.7, 0.55], [0.55, 0.7]])
def test_worst_ratio_either_order(ratios):
    assert start_post.worst_ratio(ratios) == 0.55


def test_no_floor_ratio_fails():
    with pytest.raises(MeasurementError):
        start_post.worst_ratio([])


# READY AGAINST BIAS_OK

def test_ready_low_while_bias_is_down_is_clean():
    bias_ok = np.where((TIME > 30e-9) & (TIME < 60e-9), VDD, 0.0)
    ready = np.where((TIME > 50e-9) & (TIME < 60.5e-9), VDD, 0.0)
    assert start_post.ready_early(TIME, ready, bias_ok, VDD) == 0.0


def test_ready_early_known():
    bias_ok = np.where((TIME > 30e-9) & (TIME < 60e-9), VDD, 0.0)
    ready = np.where((TIME > 50e-9) & (TIME < 65e-9), VDD, 0.0)
    assert start_post.ready_early(TIME, ready, bias_ok, VDD) == pytest.approx(4e-9, abs=2e-12)


def test_ready_high_from_the_start_counts():
    ready = np.where(TIME < 20e-9, VDD, 0.0)
    assert start_post.ready_early(TIME, ready, np.zeros(TIME.size), VDD) == pytest.approx(19e-9, abs=2e-12)


def test_ready_early_reaches_the_figure():
    data = columns()
    data["v(ready)"] = np.where(TIME < 10e-9, VDD, 0.0)
    found = start_post.case_figures(data, VDD, False)
    assert found["ready_early"] == pytest.approx(9e-9, abs=2e-12)


def test_missing_ready_trace_fails():
    data = columns()
    del data["v(ready)"]
    with pytest.raises(MeasurementError, match="v\\(ready\\)"):
        start_post.case_figures(data, VDD, False)
