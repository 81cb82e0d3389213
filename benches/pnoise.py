import os
import re
from pathlib import Path

import numpy as np

from benches.model import SETTLED, cpu_seconds, printed, ring_point, write_deck
from model import ring_vco
from ringvco import measure, wave
from ringvco.bench import environment, run
from ringvco.measure import MeasurementError
from ringvco.ngspice import Session, SimulationError, solve

TARGET = 440e6
OFFSET = 1e6
TOP = 100e9                 # upper end of the cell's noise integral, far above its output pole
GUESSES = (70.0, 110.0)     # tail currents in uA that start the search for TARGET
NUDGE = 1.05                # second current for df/dI_tail
INNER = ("s2p", "s2n")      # stage 2 of the extracted core, loaded like the cell under test
DIODE_CURRENT = "@m.xv2i.xdiode.xm.msky130_fd_pr__nfet_01v8[id]"
TAIL = "@m.xt1.xm.msky130_fd_pr__nfet_01v8"
RATIO_LIMITS = (0.8, 1.25)
BIAS_MATCH = 0.05           # largest relative difference of a copied tail current from the ring's

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# MEASUREMENTS

def spice_number(word):
    """A SPICE number such as 1.2e-15, 3f or 2.5meg."""
    match = re.fullmatch(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word)
    if not match:
        raise MeasurementError(f"{word!r} is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def wire_load(text, nodes=INNER, cell="vco_core"):
    """(mean capacitance of the two nodes to everything but each other, capacitance between them) in F."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not match:
        raise MeasurementError(f"no .subckt {cell} in the netlist")
    first, second = (node.lower() for node in nodes)
    own = {first: 0.0, second: 0.0}
    between = 0.0
    for line in match[0].splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        ends = {words[1].lower(), words[2].lower()}
        if not ends & own.keys():
            continue
        value = spice_number(words[3])
        if ends == {first, second}:
            between += value
        else:
            for node in ends & own.keys():
                own[node] += value
    if min(own.values()) <= 0:
        raise MeasurementError(f"no wire capacitance at {first} or {second}; {cell} is not the extracted core")
    return (own[first] + own[second]) / 2, between


def crossing_slope(time, first, second, start):
    """Mean |d(first - second)/dt| at the zero crossings after start, and the mean common level there.

    Each slope is taken from the two samples around its crossing.
    """
    time, first, second = (np.asarray(values, dtype=float) for values in (time, first, second))
    if not time.shape == first.shape == second.shape:
        raise MeasurementError(f"the traces differ in shape: {time.shape}, {first.shape}, {second.shape}")
    difference = first - second
    swing = measure.peak_to_peak(time, difference, start=start)
    edges = measure.crossings(time, difference, 0.0, "both", 0.1 * swing)
    edges = edges[edges >= start]
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} crossings after {start:.3g} s where 4 are needed")
    after = np.searchsorted(time, edges)
    slopes = np.abs((difference[after] - difference[after - 1]) / (time[after] - time[after - 1]))
    level = np.interp(edges, time, (first + second) / 2)
    return float(np.mean(slopes)), float(np.mean(level))


def first_rise(inputs, outputs, target):
    """Input at which outputs first rises through target, interpolated between the two samples around it."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or inputs.size < 2 or not np.all(np.isfinite(outputs)):
        raise MeasurementError("the sweep is too short, uneven or holds nan")
    above = np.nonzero((outputs[:-1] < target) & (outputs[1:] >= target))[0]
    if above.size == 0:
        raise MeasurementError(f"the sweep runs from {outputs.min():.4g} to {outputs.max():.4g} and never rises through {target:.4g}")
    index = above[0]
    return float(inputs[index] + (target - outputs[index]) * (inputs[index + 1] - inputs[index]) / (outputs[index + 1] - outputs[index]))


def spectrum_at(columns, name, frequency):
    """A noise density at frequency, interpolated on log scales between the analysis points."""
    frequencies, density = wave.column(columns, "frequency"), wave.column(columns, name)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside the noise analysis, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if np.any(density <= 0):
        raise MeasurementError(f"{name} is not positive everywhere")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


def sparse_only(text):
    """KLU gives wrong .noise results, so a noise run that reports it fails."""
    if re.search(r"\bKLU\b", text):
        raise SimulationError("the noise analysis ran on KLU; it must use the default sparse solver")
    return text


def matched(current, reference, what):
    """Fail unless a copied bias current lies within BIAS_MATCH of the ring's."""
    if not abs(current / reference - 1) <= BIAS_MATCH:
        raise MeasurementError(f"{what} carries {current * 1e6:.2f} uA against the ring's {reference * 1e6:.2f} uA")


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_TEMP is not set to a number; run this bench through signoff") from None


# SIMULATIONS

def ring_at_target(settings):
    """The core's tail current for TARGET, its ring point there and df/dI_tail in Hz/A."""
    points = {}

    # the search runs in uA, because solve treats inputs closer than 1e-6 as equal
    def frequency(microamps):
        points[microamps] = ring_point(session, microamps * 1e-6, "search.txt")
        return points[microamps]["frequency"]

    with Session(write_deck(settings, "model_core"), settings["dir"], "core.log") as session:
        microamps, _ = solve(frequency, TARGET, list(GUESSES), 5.0, 400.0, 0.5e6, 8)
        current = microamps * 1e-6
        nudged = ring_point(session, NUDGE * current, "nudge.txt")
    point = points[microamps]
    slope = (nudged["frequency"] - point["frequency"]) / ((NUDGE - 1) * current)
    return current, point, slope


def cell_noise(settings, bias):
    """rms differential output noise of one cell, integrated from OFFSET to TOP, and its tail current."""
    with Session(write_deck(settings, "pnoise_cell", ["cells/vco_delay.spice"]), settings["dir"], "cell.log") as session:
        session.command(*[f"alterparam {key}={value:.6e}" for key, value in bias.items()], "reset")
        text = session.command("op", "let cell_tail = @m.xcell.xtail.xm.msky130_fd_pr__nfet_01v8[id]",
                               "let imbalance = v(outp) - v(outn)", "print cell_tail imbalance")
        tail, imbalance = printed(text, "cell_tail"), printed(text, "imbalance")
        if abs(imbalance) > 1e-3:
            raise MeasurementError(f"the cell's outputs differ by {imbalance * 1e3:.2f} mV at its crossing point")
        sparse_only(session.command(f"noise v(outp,outn) vinp dec 20 {OFFSET:g} {TOP:g}"))
        text = session.command("setplot noise2", "print onoise_total")
    return printed(text, "onoise_total"), tail


def bias_noise(settings, current, drain):
    """VTUNE for current in the VBN diode, VBN's noise density at OFFSET there, and the tail's Gm."""
    folder = Path(settings["dir"])
    with Session(write_deck(settings, "pnoise_bias"), folder, "bias.log") as session:
        session.command(f"alterparam vtail={drain:.6f}", "reset", f"save {DIODE_CURRENT}")
        (folder / "v2i.txt").unlink(missing_ok=True)
        session.command(f"dc vtune 0 {settings['vdd']:.4f} 0.01", f"wrdata v2i.txt {DIODE_CURRENT}")
        sweep = wave.read(folder / "v2i.txt")
        level = first_rise(sweep["v-sweep"], wave.column(sweep, DIODE_CURRENT), current)

        session.command(f"alterparam vtune={level:.6f}", "reset", "save all", f"save {TAIL}[gm] {TAIL}[gmbs] {TAIL}[gds] {TAIL}[id]")
        text = session.command("op", f"let tail_gm = {TAIL}[gm]", f"let tail_gmb = {TAIL}[gmbs]", f"let tail_gds = {TAIL}[gds]",
                               f"let tail_id = {TAIL}[id]", "let tail_source = v(xt1.s)",
                               "print tail_gm tail_gmb tail_gds tail_id tail_source")
        gm, gmb, gds, tail, source = (printed(text, name) for name in ("tail_gm", "tail_gmb", "tail_gds", "tail_id", "tail_source"))
        (folder / "vbn_noise.txt").unlink(missing_ok=True)
        sparse_only(session.command(f"noise v(vbn) vtune dec 10 {OFFSET / 10:g} {OFFSET * 10:g}"))
        session.command("setplot noise1", "wrdata vbn_noise.txt onoise_spectrum")
        density = spectrum_at(wave.read(folder / "vbn_noise.txt"), "onoise_spectrum", OFFSET) ** 2
    return level, density, ring_vco.tail_transconductance(gm, gmb, gds, source / tail), tail


def resistor_ratio(settings):
    """The lone poly resistor's noise density at OFFSET against 4kTR."""
    folder = Path(settings["dir"])
    with Session(write_deck(settings, "pnoise_resistor"), folder, "resistor.log") as session:
        text = session.command(f"ac lin 1 {OFFSET:g} {OFFSET:g}", "let resistance = mag(v(rn))", "print resistance")
        resistance = printed(text, "resistance")
        (folder / "resistor_noise.txt").unlink(missing_ok=True)
        sparse_only(session.command(f"noise v(rn) ir dec 1 {OFFSET:g} {OFFSET * 10:g}"))
        session.command("setplot noise1", "wrdata resistor_noise.txt onoise_spectrum")
        density = spectrum_at(wave.read(folder / "resistor_noise.txt"), "onoise_spectrum", OFFSET) ** 2
    return ring_vco.thermal_ratio(density, resistance, temperature()), resistance


# FIGURES

def main():
    settings = environment()
    ratio, resistance = resistor_ratio(settings)
    print(f"resistor_kohm = {resistance / 1e3:.4f}")
    print(f"resistor_noise_ratio = {ratio:.4f}")
    if not RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]:
        raise MeasurementError(f"the poly resistor's noise is {ratio:.3f} times 4kTR, outside {RATIO_LIMITS}")

    current, point, df_di = ring_at_target(settings)
    columns = point["columns"]
    slope, crossing = crossing_slope(columns["time"], columns[f"v(xdut.{INNER[0]})"], columns[f"v(xdut.{INNER[1]})"], SETTLED)
    wire, pair = wire_load(Path(settings["netlist"]).read_text())

    bias = {"vbn": point["vbn"], "vbp": point["vbp"], "vcross": crossing, "cwire": wire, "cpair": pair}
    noise, cell_tail = cell_noise(settings, bias)
    matched(cell_tail, current, "the delay cell's tail")
    jitter = ring_vco.transition_jitter(noise, slope)
    pn_cell = ring_vco.dbc(ring_vco.jitter_phase_noise(point["frequency"], jitter, OFFSET))

    vtune, density, transconductance, tail = bias_noise(settings, current, point["drain"])
    matched(tail, current, "the tail copies on VBN")
    pn_bias = ring_vco.dbc(ring_vco.fm_phase_noise(density, transconductance, df_di, OFFSET))

    print(f"f_mhz = {point['frequency'] / 1e6:.3f}")
    print(f"i_tail_ua = {current * 1e6:.3f}")
    print(f"df_di_mhz_per_ua = {df_di / 1e12:.4f}")
    print(f"vbn_v = {point['vbn']:.4f}")
    print(f"vbp_v = {point['vbp']:.4f}")
    print(f"crossing_v = {crossing:.4f}")
    print(f"tail_drain_v = {point['drain']:.4f}")
    print(f"slope_v_per_ns = {slope / 1e9:.4f}")
    print(f"wire_ff = {wire * 1e15:.3f}")
    print(f"pair_ff = {pair * 1e15:.3f}")
    print(f"cell_tail_ua = {cell_tail * 1e6:.3f}")
    print(f"cell_noise_mv = {noise * 1e3:.4f}")
    print(f"jitter_fs = {jitter * 1e15:.2f}")
    print(f"pn_cell_dbc = {pn_cell:.2f}")
    print(f"vtune_440_v = {vtune:.4f}")
    print(f"bias_tail_ua = {tail * 1e6:.3f}")
    print(f"vbn_noise_nv = {np.sqrt(density) * 1e9:.3f}")
    print(f"gm_tail_us = {transconductance * 1e6:.2f}")
    print(f"pn_bias_dbc = {pn_bias:.2f}")
    print(f"pn_1mhz_dbc = {ring_vco.power_sum_dbc(pn_cell, pn_bias):.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run(main)
