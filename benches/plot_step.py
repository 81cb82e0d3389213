import re
import sys
from pathlib import Path

import numpy as np

from benches.plot_curves import NUMBER, save
from benches.step import EDGE, FIRST, HIGHEST, SECOND, SIZE
from ringvco import measure, wave
from ringvco.measure import MeasurementError

SHOWN = 10e-9       # the ring starts from an unbalanced operating point and has settled by here
LIMIT = 3.0         # %/V, the project's dynamic pushing row


def printed(text, name):
    match = re.search(rf"(?m)^{re.escape(name)} = {NUMBER}\s*$", text)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise MeasurementError(f"no number for {name}") from None


def period_errors(time, difference, pieces, hysteresis=0.0):
    """Start times of the whole periods of difference and each one's error in percent.

    pieces is a list of (from, period): a period that begins at or after `from` is compared with
    that piece's period, so the settled period at each supply applies from its step on.
    """
    begins, lengths = measure.periods(time, difference, hysteresis=hysteresis)
    if lengths.size == 0:
        raise MeasurementError("no whole period in the record")
    starts = [start for start, _ in pieces]
    if starts != sorted(starts) or begins[0] < starts[0]:
        raise MeasurementError(f"the pieces {starts} do not cover the record from {begins[0]:.4g} s in order")
    index = np.searchsorted(starts, begins, side="right") - 1
    reference = np.array([period for _, period in pieces])[index]
    return begins, 100.0 * (lengths / reference - 1.0)


def supply(time, vdd):
    """VDD of the step bench: up by SIZE at FIRST and back at SECOND, or down where up leaves the range."""
    size = SIZE if vdd + SIZE <= HIGHEST + 1e-9 else -SIZE
    corners = [0.0, FIRST, FIRST + EDGE, SECOND, SECOND + EDGE, max(time[-1], SECOND + EDGE)]
    return np.interp(time, corners, [vdd, vdd, vdd + size, vdd + size, vdd, vdd]), size


def main(folder, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    try:
        log = (folder / "command.log").read_text()
        static, stepped = (1e6 * printed(log, name) for name in ("f_static_mhz", "f_stepped_mhz"))
        vdd = printed((folder / "header.spice").read_text().replace(".param vdd=", "vdd = "), "vdd")
        columns = wave.read(folder / "step.txt")
        time = columns["time"]
        difference = wave.column(columns, "v(xdut.outp)") - wave.column(columns, "v(xdut.outn)")
        swing = measure.peak_to_peak(time, difference, start=FIRST - 10e-9, stop=FIRST)
        pieces = [(0.0, 1 / static), (FIRST, 1 / stepped), (SECOND, 1 / static)]
        begins, errors = period_errors(time, difference, pieces, 0.1 * swing)
    except (OSError, MeasurementError) as error:
        sys.exit(f"plot_step: {error}")
    level, size = supply(time, vdd)
    shown = begins >= SHOWN

    figure, (rail, period) = plt.subplots(2, 1, figsize=(5, 3.6), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": (1, 2)})
    rail.plot(time * 1e9, level, color="C0", linewidth=1)
    rail.set_ylabel("VDD (V)")
    rail.set_title("Periods through a 100 mV supply step at tt, 440 MHz, extracted core", fontsize=9)
    period.plot(begins[shown] * 1e9, errors[shown], marker="o", markersize=2, linewidth=0.6, color="C1")
    bound = LIMIT * abs(size)
    for sign in (1, -1):
        period.axhline(sign * bound, color="0.5", linestyle=":", linewidth=1, label=f"{LIMIT:g} %/V of the step" if sign > 0 else None)
    period.set_ylabel("Period error (%)")
    period.set_xlabel("Time (ns)")
    period.set_xlim(SHOWN * 1e9, time[-1] * 1e9)
    for axes in (rail, period):
        axes.grid(True, linewidth=0.3)
    period.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m benches.plot_step STEP_RUN_FOLDER OUTPUT")
    main(*sys.argv[1:])
