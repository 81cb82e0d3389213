from pathlib import Path

import numpy as np
import pytest

from benches import pnoise
from ringvco.measure import MeasurementError
from ringvco.ngspice import SimulationError

CORE = Path(__file__).parent / "cases" / "pnoise_core.spice"


# NETLIST

@pytest.mark.parametrize("word, value", [("1.13066e-15", 1.13066e-15), ("3f", 3e-15), ("2.5meg", 2.5e6),
                                         ("10fF", 1e-14), ("4.7K", 4.7e3), (".5p", 0.5e-12)])
def test_spice_number_known(word, value):
    assert pnoise.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["abc", "1.2.3", "", "e-15"])
def test_spice_number_refuses_garbage(word):
    with pytest.raises(MeasurementError):
        pnoise.spice_number(word)


def test_wire_load_known():
    # s2p: 10 + 2.5 fF, s2n: 12 + 1.5 fF, 3.75 fF between them; vco_tail's capacitor is not the core's
    wire, pair = pnoise.wire_load(CORE.read_text())
    assert wire == pytest.approx(13e-15)
    assert pair == pytest.approx(3.75e-15)


def test_wire_load_refuses_a_schematic_core():
    text = "\n".join(line for line in CORE.read_text().splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasurementError):
        pnoise.wire_load(text)


def test_wire_load_refuses_a_missing_core():
    with pytest.raises(MeasurementError):
        pnoise.wire_load(CORE.read_text().replace("vco_core", "vco_other"))


def test_wire_load_refuses_a_garbled_value():
    with pytest.raises(MeasurementError):
        pnoise.wire_load(CORE.read_text().replace("2.5f", "2.5x.f"))


# WAVEFORMS

TIME = np.linspace(0, 20e-9, 40001)


def stage(amplitude=0.4, level=1.4, frequency=440e6):
    difference = amplitude * np.sin(2 * np.pi * frequency * TIME)
    return level + difference / 2, level - difference / 2


def test_crossing_slope_known():
    first, second = stage()
    slope, level = pnoise.crossing_slope(TIME, first, second, 2e-9)
    assert slope == pytest.approx(2 * np.pi * 440e6 * 0.4, rel=1e-3)
    assert level == pytest.approx(1.4, abs=1e-6)


def test_crossing_slope_scales_and_ignores_order():
    first, second = stage(amplitude=0.8)
    slope, _ = pnoise.crossing_slope(TIME, second, first, 2e-9)
    assert slope == pytest.approx(2 * np.pi * 440e6 * 0.8, rel=1e-3)


def test_crossing_slope_refuses_a_stopped_ring():
    first, second = stage()
    with pytest.raises(MeasurementError):
        pnoise.crossing_slope(TIME, first, second, 19.5e-9)
    with pytest.raises(MeasurementError):
        pnoise.crossing_slope(TIME, first[:-1], second, 2e-9)
    first[100] = np.nan
    with pytest.raises(MeasurementError):
        pnoise.crossing_slope(TIME, first, second, 2e-9)


def test_spectrum_at_interpolates_on_log_scales():
    columns = {"frequency": np.array([1e5, 1e7]), "onoise_spectrum": np.array([1e-7, 1e-9])}
    assert pnoise.spectrum_at(columns, "onoise_spectrum", 1e6) == pytest.approx(1e-8, rel=1e-9)


def test_spectrum_at_refuses_bad_input():
    columns = {"frequency": np.array([1e5, 1e7]), "onoise_spectrum": np.array([1e-7, 0.0])}
    with pytest.raises(MeasurementError):
        pnoise.spectrum_at(columns, "onoise_spectrum", 1e6)
    columns["onoise_spectrum"] = np.array([1e-7, 1e-9])
    with pytest.raises(MeasurementError):
        pnoise.spectrum_at(columns, "onoise_spectrum", 1e8)
    with pytest.raises(MeasurementError):
        pnoise.spectrum_at(columns, "inoise_spectrum", 1e6)


def test_first_rise_known():
    assert pnoise.first_rise([0, 1, 2, 3], [1, 1, 2, 4], 3.0) == pytest.approx(2.5)
    assert pnoise.first_rise([0, 1, 2, 3], [1, 0.999, 2, 4], 1.5) == pytest.approx(1 + 0.501 / 1.001)


@pytest.mark.parametrize("outputs", [[1, 1, 2, 2.5], [4, 3, 2, 1], [1, np.nan, 2, 4]])
def test_first_rise_refuses_an_unreached_target(outputs):
    with pytest.raises(MeasurementError):
        pnoise.first_rise([0, 1, 2, 3], outputs, 3.0)


# CHECKS

def test_sparse_only():
    assert pnoise.sparse_only("Using SPARSE 1.3 as Direct Linear Solver")
    with pytest.raises(SimulationError):
        pnoise.sparse_only("Using KLU as Direct Linear Solver")


def test_matched_bias():
    pnoise.matched(96e-6, 100e-6, "tail")
    pnoise.matched(104e-6, 100e-6, "tail")
    with pytest.raises(MeasurementError):
        pnoise.matched(90e-6, 100e-6, "tail")
    with pytest.raises(MeasurementError):
        pnoise.matched(111e-6, 100e-6, "tail")


def test_temperature_in_kelvin(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert pnoise.temperature() == pytest.approx(358.15)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SimulationError):
        pnoise.temperature()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SimulationError):
        pnoise.temperature()
