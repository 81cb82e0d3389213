import os
from pathlib import Path

import numpy as np

from ringvco import measure, wave
from ringvco.bench import run
from ringvco.measure import MeasurementError, NotStarted

CASES = ([f"{level}_{state}" for level in ("0", "0.2", "1.4") for state in ("down", "inverted")] + ["0_ramp"]
         + [f"0_pulse{width}n" for width in (2, 5, 10)])
FLOOR_LEVELS = ("0", "0.2")
TAIL = 20e-9
# ten crossings in 40 ns hold down to 125 MHz; the floor runs at about 225 MHz at ss_hot
CROSSING_WINDOW = 40e-9
PHASE_WINDOW = 40e-9
MODE_DEG = 45.0

# VBN and VBP count as settled once they stay this close to their mean over the tail
VBN_BAND = 0.01
VBP_BAND = 0.02

# a ring that never starts gets a phase outside any sensible limit
NO_PHASE = 180.0

# BIAS_OK may read high only once VBN is within this fraction of its settled value
VBN_READY = 0.9

# READY must be low once BIAS_OK has been low this long: two kit buffers and the bridges
READY_GRACE = 1e-9


def start_time(columns, vdd, ramp):
    """EN's last rise through VDD/2, or for the supply ramp VDD reaching 95 % of its final value.

    After a short EN low pulse the ring must start again, so the time runs from the last rise.
    """
    time = columns["time"]
    if ramp:
        trace, level, name = wave.column(columns, "v(vdd)"), 0.95 * vdd, "VDD"
    else:
        trace, level, name = wave.column(columns, "v(en)"), 0.5 * vdd, "EN"
    rises = np.nonzero((trace[:-1] < level) & (trace[1:] >= level))[0]
    if rises.size == 0:
        raise MeasurementError(f"{name} never rises through {level:.3f} V in the record")
    index = rises[-1]
    t0, t1, v0, v1 = time[index], time[index + 1], trace[index], trace[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bias_ok_early(time, bias_ok, vbn, vdd, tail=TAIL):
    """Seconds in the record during which BIAS_OK is high while VBN is below 90 % of its settled value."""
    settled = vbn[time >= time[-1] - tail].mean()
    if not settled > 0:
        raise MeasurementError(f"VBN settles at {settled:.3f} V; the bias never came up")
    wrong = (bias_ok > 0.5 * vdd) & (vbn < VBN_READY * settled)
    steps = np.diff(time)
    return float(np.sum(steps * (wrong[:-1] | wrong[1:])))


def ready_early(time, ready, bias_ok, vdd, grace=READY_GRACE):
    """Seconds during which READY is high although BIAS_OK has been low for more than grace."""
    low = bias_ok < 0.5 * vdd
    fell = np.where(low & ~np.r_[False, low[:-1]], time, np.nan)
    fell[0] = time[0] if low[0] else np.nan
    since = time - np.fmax.accumulate(np.where(np.isnan(fell), -np.inf, fell))
    wrong = (ready > 0.5 * vdd) & low & (since > grace)
    steps = np.diff(time)
    return float(np.sum(steps * (wrong[:-1] | wrong[1:])))


def settled_swing_ratio(time, difference, vdd, vbp, tail=TAIL):
    """Stage 4's differential peak-to-peak over the last tail against 2 (VDD - VBP)."""
    if not vdd > vbp:
        raise MeasurementError(f"VBP {vbp:.3f} V is not below VDD {vdd:.3f} V; the loads are off")
    late = difference[time >= time[-1] - tail]
    return float(late.max() - late.min()) / (2.0 * (vdd - vbp))


def settle_time(time, trace, start, band, tail=TAIL):
    """Seconds from start until trace stays within band of its mean over the last tail."""
    final = trace[time >= time[-1] - tail].mean()
    outside = np.nonzero(np.abs(trace - final) > band)[0]
    if outside.size == 0:
        return 0.0, final
    return max(time[outside[-1]] - start, 0.0), final


def case_figures(columns, vdd, ramp):
    """Settling of VBN and VBP, t_swing and the stage 3 to stage 4 phase of one case (seconds and degrees).

    A ring that has not started gets the simulated span as t_swing, which no limit passes, and
    NO_PHASE as its phase.
    """
    time = columns["time"]
    start = start_time(columns, vdd, ramp)
    difference = wave.column(columns, "v(xdut.outp)") - wave.column(columns, "v(xdut.outn)")
    previous = wave.column(columns, "v(xdut.xcore.s3p)") - wave.column(columns, "v(xdut.xcore.s3n)")
    vbn_time, _ = settle_time(time, wave.column(columns, "v(xdut.vbn)"), start, VBN_BAND)
    vbp_time, vbp = settle_time(time, wave.column(columns, "v(xdut.vbp)"), start, VBP_BAND)
    early = bias_ok_early(time, wave.column(columns, "v(xdut.bias_ok)"), wave.column(columns, "v(xdut.vbn)"), vdd)
    ready = ready_early(time, wave.column(columns, "v(ready)"), wave.column(columns, "v(xdut.bias_ok)"), vdd)

    found = {"vbn_settle": vbn_time, "vbp_settle": vbp_time, "bias_ok_early": early, "ready_early": ready, "started": 1.0,
             "swing_ratio": settled_swing_ratio(time, difference, vdd, vbp)}
    try:
        level = measure.full_swing_level(time, difference, vdd, vbp, start, TAIL, crossing_window=CROSSING_WINDOW)
        found["t_swing"] = measure.startup_time(time, difference, start, level, tail=CROSSING_WINDOW)
        found["phase"] = measure.phase_deg(time, previous, difference, start=time[-1] - PHASE_WINDOW)
    except NotStarted as error:
        found.update(t_swing=error.span, phase=NO_PHASE, started=0.0)
    return found


def worst_time(times):
    if not times:
        raise MeasurementError("no start-up time to judge")
    return max(times)


def worst_ratio(ratios):
    if not ratios:
        raise MeasurementError("no floor swing to judge")
    return min(ratios)


def worst_phase(phases):
    """The phase furthest from the fundamental mode's 45 degrees."""
    if not phases:
        raise MeasurementError("no phase to judge")
    return max(phases, key=lambda phase: abs(phase - MODE_DEG))


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    times, phases, ratios, early, ready = [], [], [], [], []
    for case in CASES:
        found = case_figures(wave.read(folder / f"start_{case}.txt"), vdd, case.endswith("ramp"))
        name = case.replace(".", "p")
        print(f"vbn_settle_ns_{name} = {found['vbn_settle'] * 1e9:.2f}")
        print(f"vbp_settle_ns_{name} = {found['vbp_settle'] * 1e9:.2f}")
        print(f"t_swing_ns_{name} = {found['t_swing'] * 1e9:.2f}")
        print(f"stage_phase_deg_{name} = {found['phase']:.2f}")
        print(f"swing_ratio_{name} = {found['swing_ratio']:.3f}")
        print(f"bias_ok_early_ns_{name} = {found['bias_ok_early'] * 1e9:.3f}")
        print(f"ready_early_ns_{name} = {found['ready_early'] * 1e9:.3f}")
        print(f"started_{name} = {found['started']:.0f}")
        times.append(found["t_swing"])
        phases.append(found["phase"])
        early.append(found["bias_ok_early"])
        ready.append(found["ready_early"])
        if case.split("_")[0] in FLOOR_LEVELS:
            ratios.append(found["swing_ratio"])
    print(f"t_swing_ns = {worst_time(times) * 1e9:.2f}")
    print(f"stage_phase_deg = {worst_phase(phases):.2f}")
    print(f"floor_swing_ratio = {worst_ratio(ratios):.3f}")
    print(f"bias_ok_early_ns = {worst_time(early) * 1e9:.3f}")
    print(f"ready_early_ns = {worst_time(ready) * 1e9:.3f}")


if __name__ == "__main__":
    run(main)
