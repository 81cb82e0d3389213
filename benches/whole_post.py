import os
from pathlib import Path

import numpy as np

from ringvco import measure, wave
from ringvco.bench import ring_and_clock, run
from ringvco.measure import MeasurementError

STOP = 150e-9
WINDOW = 50e-9    # from 100 ns: the bias settles with a time constant of 20 to 30 ns after EN


def rates(columns, vdd):
    """Frequencies of stage 4, CKOUT and the divider over the window, and stage 4's swing."""
    start = STOP - WINDOW
    ring, clock, swing = ring_and_clock(columns, vdd, start)
    divided = measure.frequency(columns["time"], wave.column(columns, "v(div)"), vdd / 2, start=start, min_cycles=3, hysteresis=0.1 * vdd)
    return ring, clock, divided, swing


def ready_count(columns, vdd):
    """CKOUT rising edges from bias_ok's last rise to READY's rise, and READY's delay after EN in s.

    READY high before bias_ok has risen counts as zero edges, so the row fails. READY that never
    rises, or falls again, fails the measurement.
    """
    time = columns["time"]
    level = vdd / 2
    enable = measure.crossings(time, wave.column(columns, "v(en)"), level, "rise", 0.1 * vdd)
    bias_ok = measure.crossings(time, wave.column(columns, "v(xdut.bias_ok)"), level, "rise", 0.1 * vdd)
    ready = wave.column(columns, "v(ready)")
    if enable.size == 0 or bias_ok.size == 0:
        raise MeasurementError("EN or bias_ok never rises")
    if np.any(ready[time < bias_ok[-1]] > level):
        return 0, float(time[np.argmax(ready > level)] - enable[0])
    rises = measure.crossings(time, ready, level, "rise", 0.1 * vdd)
    rises = rises[rises > bias_ok[-1]]
    if rises.size == 0:
        raise MeasurementError(f"READY does not rise within {time[-1] * 1e9:.0f} ns")
    falls = measure.crossings(time, ready, level, "fall", 0.1 * vdd)
    if np.any(falls > rises[0]):
        raise MeasurementError("READY falls again after it rose")
    clock = measure.crossings(time, wave.column(columns, "v(ckout)"), level, "rise", 0.1 * vdd)
    edges = np.count_nonzero((clock > bias_ok[-1]) & (clock < rises[0]))
    return edges, float(rises[0] - enable[0])


def worst_count(counts, low=33, high=35):
    """The count furthest outside low to high, or the one nearest an edge when all are inside."""
    if not counts:
        raise MeasurementError("no READY count to judge")
    return max(counts, key=lambda count: max(low - count, count - high, -min(count - low, high - count)))


def worst_ratio(ratios):
    """The divide ratio furthest from 2, so either rail can fail the row."""
    if not ratios:
        raise MeasurementError("no divide ratio to judge")
    return max(ratios, key=lambda ratio: abs(ratio - 2.0))


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])

    mid = wave.read(folder / "whole_mid.txt")
    ring, clock, _, swing = rates(mid, vdd)
    time = mid["time"]
    keep = time >= STOP - WINDOW
    supply = -np.trapezoid(wave.column(mid, "i(vdd)")[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    print(f"f_ring_mid_mhz = {ring / 1e6:.3f}")
    print(f"swing_diff_pp_v = {swing:.4f}")
    print(f"power_mid_mw = {supply * vdd * 1e3:.4f}")
    print(f"f_mid_mhz = {clock / 1e6:.3f}")

    counts = []
    edges, delay = ready_count(mid, vdd)
    counts.append(edges)
    print(f"ready_cycles_mid = {edges}")
    print(f"ready_ns_mid = {delay * 1e9:.2f}")

    ratios = []
    for rail in ("low", "high"):
        columns = wave.read(folder / f"whole_{rail}.txt")
        ring, clock, divided, _ = rates(columns, vdd)
        if rail == "high":
            edges, delay = ready_count(columns, vdd)
            counts.append(edges)
            print(f"ready_cycles_high = {edges}")
            print(f"ready_ns_high = {delay * 1e9:.2f}")
        ratios.append(ring / divided)
        print(f"f_ring_{rail}_mhz = {ring / 1e6:.3f}")
        print(f"f_ckout_{rail}_mhz = {clock / 1e6:.3f}")
        print(f"div_ratio_{rail} = {ratios[-1]:.4f}")
        if rail == "high":
            print(f"f_top_mhz = {clock / 1e6:.3f}")
    print(f"div_ratio = {worst_ratio(ratios):.4f}")
    print(f"ready_cycles = {worst_count(counts)}")


if __name__ == "__main__":
    run(main)
